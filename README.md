# ikatrimadc

ikatrimadc is a 10-bit, 250 kS/s housekeeping ADC hard macro for IHP SG13G2 (sg13_lv devices,
cap_cmim, rppd). It digitizes a 1 V peak-to-peak differential input against a 0.5 V reference
from a 4 MHz clock, 16 cycles a conversion. A 1.5-bit flip-around MDAC with commutated feedback
capacitor switching (CFCS) is followed by a 9-bit charge-redistribution SAR. The MDAC's
capacitor mismatch Delta = C1/C2 - 1 is measured in production from the code difference between
CFCS modes A and B, and removed in logic by a first-order correction from a signed trim word
(N. Sun, H.-S. Lee, D. Ham, "Digital Background Calibration in Pipelined ADCs Using Commutated
Feedback Capacitor Switching", IEEE TCAS-II, 2008, Sections II to IV).

```
 VINP/VINN ──┬──────────────► mdac (C1, C2, CFCS switches, ota + cmfb) ──► resp/resn ──► sardac ──► sarcomp ──┐
             │                  ▲ fb1_n fb2_n r1*_n r2*_n                           ▲ dac[8:0]     │ cmpo
             │                steer ◄── phi2, dp, dn, modeb                         │              │
             └─► subadc (rppd ladder, 2 subcomp) ─► cmph, cmpl                      │              │
 CLK, RST_N, TRIM_MODE, MODE_B, DELTA_TRIM[9:0] ─► ikatrimadc_logic: phases, D, mode, SAR register, correction ◄┘
                                                        └─► DOUT[11:0], DVALID, TEST_OUT
 bias (constant gm, start-up) ─► vbn, vbp, vbcm, vcmi
```

## Results

Every analog block is on transistors (the kit's sg13_lv devices, cap_cmim and rppd) and the
whole macro converts with its RTL in ngspice. The core (mdac with its ota and cmfb) is drawn
from the kit's PCells, passes DRC and LVS in its own configurations, and every bench that holds
it simulates its capacitance extraction. The other cells (bias, steer, subadc, sarcomp, sardac)
are simulated from their schematics with estimated wire loads. The real-number model takes every
parameter from block simulations at the same corner and mismatch sample. The figures below were
printed by `signoff run` in `make test` (`.ci/run` on a clean clone of 68d55b5 on 2026-12-20, 24
min 47 s in all), where every configuration ends SIGNOFF PASS. The clean-clone CI runs of
ca4d6d4 and 474cd2a on 2026-12-21 (25 min 4 s and 24 min 54 s) ended SIGNOFF PASS on every
configuration with every figure equal. The schematic column of a row on the drawn core comes from `signoff sim ... --schematic`
on the same cells on 2026-12-20. Noise
of the clocked circuits is an estimate from .noise. doc/datasheet.rst has every row with its
samples.

| row | limit | source | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| sndr_post_trim: model, Delta = +-0.4 % trimmed, 3 mismatch samples a corner | 56 dB | model | 58.92 to 59.47 dB | 59.27 to 59.88 dB | 58.55 to 59.00 dB |
| sndr_post_trim_stretch: the same without mismatch | 59 dB (stretch) | model | 59.30 to 59.33 dB | 59.66 to 59.71 dB | **58.99** to 59.02 dB |
| trim_accuracy: trim estimate against the capacitor bench's Delta, 3 samples | 0.02 % | model | 0.0037 % | 0.0063 % | 0.0025 % |
| dnl_stretch: code density at the sample's own Delta, trimmed | 0.5 LSB (stretch) | model | 0.170 LSB | 0.165 LSB | 0.195 LSB |
| model_agreement: residue, eight DC inputs, modes A and B | 0.5 mV | model against extracted core | 0.301 mV | 0.439 mV | 0.407 mV |
| conversion_typical, conversion_corners: largest code error, eight DC inputs, modes A and B | 1 LSB (typical), 1.5 LSB | extracted core | 0.833 LSB | 0.332 LSB | 1.224 LSB |
| supply_current: VDDA, mean over whole conversions | 40 uA (typical) | extracted core | 19.3 uA | 14.5 uA | 25.7 uA |
| ota_dc_gain: differential DC gain at the quiescent point | 66 dB | schematic | 82.9 dB | 85.5 dB | 74.8 dB |
| | | extracted ota | 82.9 dB | 85.5 dB | 74.9 dB |
| residue_settling: error after 6 periods of amplify, full-scale step | 0.25 mV | schematic | 0.0004 mV | 0.0099 mV | 0.0016 mV |
| | | extracted core | 0.0039 mV | 0.0138 mV | 0.0206 mV |
| stability_differential: phase margin | 60 deg | schematic | 69.3 deg | 72.8 deg | 67.9 deg |
| | | extracted core | 67.2 deg | 70.8 deg | 65.6 deg |
| stability_common_mode: phase margin through the SC CMFB | 45 deg | schematic | 82.3 deg | 84.1 deg | 83.3 deg |
| | | extracted ota and cmfb | 81.5 deg | 83.3 deg | 82.6 deg |
| bias_startup: time to 90 % of the bias current | 10 us | extracted ota as load | 0.109 us | 0.052 us | 1.45 us |
| sar_comparator_noise: input-referred, at 85 C | 0.6 mV | schematic | 0.134 mV | 0.166 mV | 0.134 mV |
| logic_bench, logic_reset: failed checks, unknown outputs after reset | 0, 0 | RTL with the model | 0, 0 | | |
| flow_violations, flow_slack_slow, flow_slack_fast: routed logic, 5 % derate | 0, 0 ns, 0 ns | routed logic | 0, 0.743 ns, 0.218 ns | | |
| core_area: bounding box of the drawn mdac | reported | layout | 20442 um2 (180.8 um x 113.1 um) | | |

Every binding row is met. signoff/pending holds no row of the sign-off; it lists the parts of
the plan not built yet (the rest of the macro drawn, background calibration and their planted
faults), the open findings of the design review on the built macro, a kick of the SAR
comparator's tail above the supply, and the whole-macro bench's stops on other inputs (below).
The stretch row on SNDR is missed at fast_hot by 0.01 dB at one sign of Delta. The supply
current at slow_cold and fast_hot is the whole-macro bench's figure at those corners in the
same run (the row judges typical). The SAR comparator's latch was widened to 12/0.5 um after
its noise estimate at -40 C came out at 0.50 mV to 0.85 mV, with the input pair in triode at
the latch's static balance; see "SAR comparator noise at -40 C in the model" in
doc/design_notes.rst.

![The drawn mdac core: C1 and C2 arrays with dummy rings at the sides, ota and cmfb on the axis, switches below](doc/mdac_layout.png)

Rows of the project's own, in the same run (schematic cells, extracted core where a bench holds
it; mismatch rows give mean +- 3 sigma over 8 samples at typical and 3 a corner):

| row | limit | result |
|---|---|---|
| sardac_break_before_make: overlap of one bottom plate's gate drives | 0.3 V | 0.149 V, 0.065 V, 0.223 V |
| capacitor_delta_nominal: Delta of the drawn core without mismatch | +-0.1 % | +0.014 %, +0.013 %, +0.016 % |
| capacitor_delta_mismatch: Delta with mismatch | within DELTA_TRIM | -0.184 % to +0.156 % (typical), -0.275 % to +0.196 % (corners) |
| mdac_offset_mismatch: MDAC offset at VIN | +-16.1 mV | -8.14 mV to +6.78 mV (typical) |
| sarcomp_offset_mismatch: SAR comparator offset at VIN | +-16.1 mV | -4.74 mV to +4.51 mV (typical), up to 6.88 mV (typical, 3 samples) |
| goal offset_budget_mv: both offsets, means added, sigmas in quadrature | 16.1 mV | 9.58 mV (typical), 8.42 mV (corners) |
| subadc_threshold_high, _low: thresholds less +-VREF/4 | +-60 mV | -32.5 mV to +34.5 mV |
| sar_comparator_noise_mismatch: noise at each sample's own balance, 85 C | 0.6 mV | up to 0.166 mV |
| trim_error_forced: the model bench's trim error at Delta = +-0.4 % | 0.02 % | 0.0002 % to 0.0110 % |
| sar_dnl_model: the model's SAR backend alone, characterised sardac, code density | 0.5 LSB | 0.080 LSB (typical) |

The four planted faults (the SAR DAC's interlock tied off, C1's unit moved onto C2 in the
layout, the trim-mode LFSR's tap moved, the SAR DAC's msb eight units short) are each caught by
their rows. The model with +-10 mV of MDAC offset and with the comparator at its 0.6 mV limit is
recorded in doc/model_margins.rst (`make model-margins`: 59.4 dB to 59.5 dB, and 56.8 dB, at
typical). The crossings of process, supply and temperature beyond the three corners
are recorded in doc/crossed_corners.rst (`make crossed`, schematic), and the whole macro at
three mismatch samples in doc/adc_mismatch.rst (`make adc-mismatch`); all three were made
again on 2026-12-20 with the cells of f84e141.

Run times in the CI run of 474cd2a, where every configuration ran at once: the whole-macro bench
took 9 min 45 s, 9 min 20 s and 8 min 51 s at typical, slow_cold and fast_hot, under the
10-minute aim for one bench run, a model run up to 7.0 min, a trim run up to 2.4 min, an
agreement run up to 7.7 min, the flow 6.7 min, the logic bench 1.1 min and the SAR model row
0.6 min. In that of ca4d6d4 the whole-macro bench took 9 min 13 s, 9 min 12 s and 9 min 7 s,
and in that of 68d55b5 9 min 15 s, 8 min 56 s and 8 min 3 s.
The margin depends on the machine's load: with the same cells it took 7 min 34 s, 7 min 18 s
and 6 min 53 s in the CI run of f84e141, and 10 min 3 s, 9 min 33 s and 9 min 34 s in that of
8ae3edb, where the flow bench still ran on two threads; with the earlier
comparator the same bench took 9 min 32 s, 9 min 9 s and 8 min 45 s in the CI run of 0939c2c, 9
min 31 s, 10 min 24 s and 9 min 52 s in that of 31bf392, and 11 min 2 s, 11 min 10 s and 10 min
16 s in that of fb28b6a, and with the cells of f84e141 it took 9 min 13 s at slow_cold under
`signoff sim` beside five other simulations (see the design notes). In the run of 68d55b5 a
model run took up to 7.3 min, most of it the characterisation of the blocks (the trim captures
and sines in Verilator take about a minute), a trim run up to 2.4 min, an agreement run up to
7.1 min, the flow 5.5 min on one thread, the logic bench 1.0 min and the SAR model row 0.5 min.

The whole-macro bench does not yet convert every input. `make adc-inputs` runs the deck's
second set of inputs (four within 3.5 mV of the sub-ADC thresholds) and a third (inputs beside
the thresholds and on the SAR's major carries) at every corner, and in its run of 2026-12-21
(doc/adc_inputs.rst, extracted core) three of the six runs stopped on 'timestep too small' 23
ns to 31 ns after a SAR strobe: the second set at typical and the third at slow_cold and
fast_hot. The other three converted within 0.829 LSB in 9.7 to 10.5 min each, six runs side
by side. Traced on a deck of the SAR comparator alone, the stop is a divergence of Newton's
iteration to NaN in the regenerating latch, from which ngspice retries every smaller step and
cannot recover. No solver setting or cell change that was tried removes it, and signoff counts
a second transient after a stop as a run without figures. The findings are in the design notes
("Whole-macro run stopped in a near-balance decision"), and the item stands in signoff/pending.

## Use

Set up and run the main job, the whole macro on transistors with its RTL converting eight DC
inputs at the typical corner, alternating between CFCS modes A and B:

    make setup && make adc

Set up and pass the tests (pytest, then `signoff run` on each configuration in signoff/):

    make setup && make test

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
Icarus Verilog 13, Verilator 5, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS
is signed off. A run that ends SIGNOFF OPEN has failed only on the rows listed in
signoff/pending, which `make test` prints.

Other targets, whose results are recorded in doc/ (failures too):

| target | does |
|---|---|
| `make layout` | draws ota, cmfb and mdac into build/gds/ |
| `make layout-png` | writes doc/mdac_layout.png |
| `make crossed` | runs the short benches at the crossed corners into doc/crossed_corners.rst |
| `make adc-mismatch` | converts at three mismatch samples into doc/adc_mismatch.rst |
| `make adc-inputs` | converts the deck's second and third sets of eight inputs at every corner into doc/adc_inputs.rst |
| `make model-sim` | builds the real-number model with the RTL in Verilator (build/model/) |
| `make logic` | the logic's self-checking bench around the model and its reset test, in Icarus |
| `make flow` | the logic through the kit's stock OpenROAD flow, with slack at the slow and fast corners |
| `make model-margins` | the model with +-10 mV of MDAC offset and with the comparator at its noise limit, into doc/model_margins.rst |
| `make plots` | the datasheet's plots of the model (doc/spectrum_trimmed.png, doc/dnl_inl.png, doc/residue_transfer.png) |

## Datasheet

doc/datasheet.rst gives the pins, the transfer, the timing, the production trim procedure and
every row at each corner with its source, with the plots of the model and the drawn core.

## Repository

| folder | contents |
|---|---|
| spice/ | one cell a file: bias, ota, cmfb, steer, mdac, subcomp, subadc, sarcomp, sardac and the top ikatrimadc |
| layout/ | the KLayout script that draws ota, cmfb and mdac from the kit's PCells |
| benches/ | ngspice decks of the transistor rows, the model's characterisation decks (char/), and the logic and flow bench scripts |
| crossed/ | the crossed-corner configuration and its run script |
| rtl/ | logic in SystemVerilog |
| tb/ | the co-simulation wrapper of the logic for ngspice's d_cosim, the logic's self-checking bench and its reset test |
| model/ | the real-number SystemVerilog model of the analog part and its Verilator run bench |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and run script of the logic |
| ikatrim/ | Python: characterisation, model runs, spectrum, code density, trim procedure, the model's command benches |
| signoff/ | the sign-off configurations (ikatrimadc, and ota, cmfb and mdac for the drawn cells), the locked limits' copy and the pending list |
| tests/ | pytest cases (cases/ holds the inputs written here, faults/ the planted faults) |
| doc/ | datasheet, design review table, design notes, crossed corners, mismatch runs, further input sets, model margins and plots |
