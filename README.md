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
whole macro converts with its RTL in ngspice. The core (mdac with its ota and cmfb) and the SAR
DAC are drawn from the kit's PCells, pass DRC and LVS in their own configurations, and every
bench that holds them simulates their capacitance extraction. The other cells (bias, steer,
subadc, sarcomp) are simulated from their schematics with estimated wire loads. The
real-number model takes its parameters from block simulations at the same corner and mismatch
sample, the SAR weights and top-plate attenuation from the extracted SAR DAC. Settling,
sampling slope, summing-node parasitics, tracking and the two noise estimates are simulated
once a corner without mismatch, since their spread over the samples moves no figure by 0.01
LSB (design notes, "CI over 30 minutes with the drawn SAR DAC"). The figures below
were printed by `signoff run` in `make test` (`.ci/run` on a clean clone of f974ba3 on
2026-12-21, 32 min 10 s in all), where every configuration ends SIGNOFF PASS. The schematic rows of
the drawn cells come from `signoff sim ... --schematic` on the same cells on 2026-12-21 (not
run where a cell is empty). Noise of the clocked circuits is an estimate from .noise.
doc/datasheet.rst has every row with its samples.

| row | limit | source | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| sndr_post_trim: model, Delta = +-0.4 % trimmed, 3 mismatch samples a corner | 56 dB | model | 59.03 to 59.34 dB | 59.38 to 59.71 dB | 58.69 to 58.99 dB |
| sndr_post_trim_stretch: the same without mismatch | 59 dB (stretch) | model | 59.31 to 59.33 dB | 59.67 to 59.69 dB | **58.87** to 59.01 dB |
| trim_accuracy: trim estimate against the capacitor bench's Delta, 3 samples | 0.02 % | model | 0.0011 to 0.0018 % | 0.0011 to 0.0047 % | 0.0005 to 0.0016 % |
| dnl_stretch: code density at the sample's own Delta, trimmed | 0.5 LSB (stretch) | model | 0.154 LSB | 0.171 LSB | 0.173 LSB |
| model_agreement: residue, eight DC inputs, modes A and B | 0.5 mV | model against extracted core and SAR DAC | 0.160 mV | 0.181 mV | 0.152 mV |
| conversion_typical, conversion_corners: largest code error, eight DC inputs, modes A and B | 1 LSB (typical), 1.5 LSB | extracted core and SAR DAC | 0.316 LSB | 0.675 LSB | 0.316 LSB |
| supply_current: VDDA, mean over whole conversions | 40 uA (typical) | extracted core and SAR DAC | 19.1 uA | 14.4 uA | 25.5 uA |
| ota_dc_gain: differential DC gain at the quiescent point | 66 dB | schematic | | | 74.8 dB |
| | | extracted ota | 82.9 dB | 85.5 dB | 74.9 dB |
| residue_settling: error after 6 periods of amplify, full-scale step | 0.25 mV | schematic | | | 0.0018 mV |
| | | extracted core and SAR DAC | 0.0007 mV | 0.0009 mV | 0.0138 mV |
| stability_differential: phase margin, SAR DAC in tracking as load | 60 deg | schematic | 76.0 deg | 81.6 deg | 73.4 deg |
| | | extracted core and SAR DAC | 68.6 deg | 74.6 deg | 65.8 deg |
| stability_common_mode: phase margin through the SC CMFB | 45 deg | schematic | 84.7 deg | 86.6 deg | 84.6 deg |
| | | extracted ota, cmfb and SAR DAC | 81.3 deg | 84.0 deg | 81.9 deg |
| bias_startup: time to 90 % of the bias current | 10 us | extracted ota as load | 0.108 us | 0.052 us | 1.45 us |
| sar_comparator_noise: input-referred, at 85 C | 0.6 mV | schematic | 0.140 mV | 0.167 mV | 0.134 mV |
| logic_bench, logic_reset: failed checks, unknown outputs after reset | 0, 0 | RTL with the model | 0, 0 | | |
| flow_violations, flow_slack_slow, flow_slack_fast: routed logic, 5 % derate | 0, 0 ns, 0 ns | routed logic | 0, 0.743 ns, 0.218 ns | | |
| core_area: bounding box of the drawn mdac | reported | layout | 20442 um2 (180.8 um x 113.1 um) | | |
| sardac_area: bounding box of the drawn SAR DAC | reported | layout | 25448 um2 (162.0 um x 157.1 um) | | |

Every binding row is met. signoff/pending holds no row of the sign-off; it lists the parts of
the plan not built yet (the other cells and the top drawn, background calibration and their
planted faults) and the simulator's stops on other inputs (below). The SNDR stretch row is
met at typical and slow_cold and missed at fast_hot (58.87 dB to 59.01 dB), and dnl_stretch
reads 0.15 to 0.17 LSB. The supply current at slow_cold and fast_hot is the whole-macro
bench's figure at those corners in the same run (the row judges typical).

With the drawn SAR DAC three changes were needed. Its array loads the residue with about 150 fF
a side more than its schematic, which took the phase margin at fast_hot to 59.6 deg, so the
OTA's nulling resistors went from 13 kohm to 26 kohm (rppd folded once). Its first drawing
gave the units of bits 4 and 5 more capacitance to the top plate than those of bits 6 to 8,
from bottom-plate tracks near the gaps between the plates and a top-plate sheet that overhung
the outer units, which left the SAR a DNL of 0.33 LSB at every 64th code and the trim estimate
0.034 % off. A vssa shield on Metal4 under every gap and a sheet that overhangs by one gap now
make every unit alike within 1.5 aF (design notes, "SAR DAC units coupled unequally to the top
plate"), at the cost of about 200 fF a side more bottom-plate load on the residue. Finally the
whole-macro deck runs at reltol 1e-4, because at 5e-4 the floating top plates converged only
to about 0.3 mV and SAR decisions within 0.8 mV of the trip point came out either way ("SAR
decisions at reltol 5e-4"). The SAR weights moved as below (p side, from the sar bench's
characterisation at typical):

| | bit 8 | bit 7 | bit 6 | bit 5 | bit 1 | hold bank | top plate to ground | total |
|---|---|---|---|---|---|---|---|---|
| schematic | 277.47 fF | 138.74 fF | 69.37 fF | 34.68 fF | 2.17 fF | 34.68 fF | 23.6 fF | 578.5 fF |
| extracted | 318.33 fF | 159.16 fF | 79.58 fF | 39.77 fF | 2.49 fF | 40.54 fF | 73.7 fF | 710.3 fF |

The array's share of the top plate's capacitance, the attenuation that the model applies, went
from 0.959 to 0.896. The tracking switches scale with their bit's weight down to the kit's
minimum width, and the SAR comparator's long tail no longer takes the clock on its gate, which
had kicked its tail node to 1.93 V at each strobe.

![The drawn mdac core: C1 and C2 arrays with dummy rings at the sides, ota and cmfb on the axis, switches below](doc/mdac_layout.png)

![The drawn SAR DAC: both arrays in their dummy rings, the bit slices between them, the shared and top-plate slices above](doc/sardac_layout.png)

Rows of the project's own, in the same run (schematic cells, extracted core and SAR DAC where a
bench holds them; mismatch rows give mean +- 3 sigma over 8 samples at every corner):

| row | limit | result |
|---|---|---|
| sardac_break_before_make: overlap of one bottom plate's gate drives, extracted SAR DAC | 0.3 V | 0.098 V, 0.044 V, 0.159 V |
| capacitor_delta_nominal: Delta of the drawn core without mismatch | +-0.1 % | +0.014 %, +0.013 %, +0.016 % |
| capacitor_delta_mismatch: Delta with mismatch | within DELTA_TRIM | -0.184 % to +0.156 % (typical), -0.275 % to +0.196 % (corners) |
| mdac_offset_mismatch: MDAC offset at VIN | +-16.1 mV | -8.26 to +6.89 mV (typical), -8.54 to +6.97 mV (corners) |
| sarcomp_offset_mismatch: SAR comparator offset at VIN | +-16.1 mV | -3.24 to +2.21 mV (typical), -3.50 to +2.49 mV (corners) |
| goal offset_budget_mv: both offsets, means added, sigmas in quadrature | 16.1 mV | 9.25 mV (typical), 9.66 mV (corners) |
| subadc_threshold_high, _low: thresholds less +-VREF/4 | +-60 mV | -38.8 to +35.3 mV over both thresholds and every corner |
| sar_comparator_noise_mismatch: noise at each sample's own balance, 85 C | 0.6 mV | up to 0.168 mV |
| trim_error_forced: the model bench's trim error at Delta = +-0.4 % | 0.02 % | up to 0.0088 %, 0.0137 % and 0.0059 % at typical, slow_cold and fast_hot |
| sar_dnl_model: the model's SAR backend alone, extracted SAR DAC, code density | 0.5 LSB | 0.076 LSB (typical) |

The planted faults are each caught by their rows: the SAR DAC's interlock tied off and eight of
its MSB units left out (both in layout/sardac.py, so that the decks and the characterisation
simulate them), C1's unit moved onto C2 in the core's layout, the trim-mode LFSR's tap moved,
and a SAR DAC unit on the wrong bit line, caught by the SAR DAC's LVS. The model with +-10 mV
of MDAC offset and with the comparator at its 0.6 mV limit is recorded in doc/model_margins.rst
(`make model-margins`: 59.4 dB to 59.5 dB, and 56.8 dB, at typical), the crossings of
process, supply and temperature beyond the three corners in doc/crossed_corners.rst (`make
crossed`, schematic), and the whole macro at three mismatch samples in doc/adc_mismatch.rst
(`make adc-mismatch`); those three were made on 2026-12-20 with the cells of f84e141, before
the SAR DAC was drawn.

Loads for the integrator, from the same run's whole-macro bench (mean over whole conversions)
and flow bench:

| load | typical | slow_cold | fast_hot |
|---|---|---|---|
| VREFP, mean current into the pin | 3.29 uA | 3.04 uA | 3.58 uA |
| VREFN, mean current out of the pin | 3.29 uA | 3.05 uA | 3.57 uA |
| VCM, mean current | 0.008 uA | -0.001 uA | 0.017 uA |
| each input, net charge a conversion after a 350 mV step | 133 fC | 145 fC | 120 fC |
| each input, charge moved a conversion | 224 fC | 211 fC | 236 fC |
| logic at 4 MHz, routed, typical Liberty | 45.4 uW (0.28 uW leakage) | | |

The logic's figure assumes the clock at 4 MHz, 0.28 transitions a period on the comparator's
output and 0.03 on the sub-ADC's, with the trim word, the modes and reset held.

The run took 32 min 10 s on 8 cores (230 CPU-minutes of user time), over its 30-minute aim, and the
whole-macro bench took 12.6, 13.3 and 11.6 min at typical, slow_cold and fast_hot, over its
10-minute aim; the agreement bench took 10.4 to 10.8 min. The run is bound by CPU. Every
characterisation step now runs once for the benches of a corner and sample, so the model, trim
and agreement benches took 63, 5 and 32 run-minutes against 95, 20 and 30 in the CI run of
77483d8. The whole-macro deck at reltol 1e-4, which its SAR decisions need, costs about twice
its CPU at 5e-4, and its four parts then share the cores with every other bench of the corner
phase. A second clean-clone CI run, of 16bfadd (the same circuits and benches, with the
documents), ended SIGNOFF PASS on all five configurations after 30 min 4 s, with the
whole-macro bench at 12.8, 13.0 and 11.1 min. Both run-time aims remain open (design notes,
"CI over 30 minutes with the drawn SAR DAC").

The whole-macro bench does not yet convert every input. `make adc-inputs` runs three further
sets of eight inputs at every corner (doc/adc_inputs.rst). In its run of 2026-12-21 on the
cells of f974ba3, set 1 at fast_hot stopped on 'timestep too small' 47 ns after a SAR strobe
and set 2 at typical in the reset phase before its first conversion, and the other seven
converted within 0.641 LSB' in 8.0 to 9.7 min each (three runs of four parts side by side).
The stop is the simulator's: ngspice 45 raises every Newton iteration limit below 100 to 100
and retries a failed time step from its last iterate, and the kit's PSP103 has no voltage
limiting, so a latch that regenerates across a step longer than its time constant
drives Newton to NaN, from which no smaller step recovers. `make sarcomp-stop` showed it on the
SAR comparator alone in about 1.5 s before the comparator's tail was changed, and now runs
through its 300 us (2026-12-21). The same hazard stopped the whole-macro bench with the
drawn SAR DAC at the turn-on of its reference switches, whose interlocks are regenerative
loops too, and two of the mismatch decks near their trip points; the changes that avoided
those stops are in the design notes, and the item stands in signoff/pending with a reason
that starts 'tool:'.

## Use

Set up and run the main job, the whole macro on transistors with its RTL converting eight DC
inputs at the typical corner, alternating between CFCS modes A and B (benches/adc_run.py runs
benches/adc.sp as four ngspice runs side by side, two inputs each, on four cores):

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
| `make layout` | draws ota, cmfb, mdac and sardac into build/gds/ |
| `make layout-png` | writes doc/mdac_layout.png and doc/sardac_layout.png |
| `make crossed` | runs the short benches at the crossed corners into doc/crossed_corners.rst |
| `make adc-mismatch` | converts at three mismatch samples into doc/adc_mismatch.rst |
| `make adc-inputs` | converts the deck's three further sets of eight inputs at every corner into doc/adc_inputs.rst |
| `make sarcomp-stop` | strobes the SAR comparator alone near balance for 300 us and prints where ngspice stopped, if it did (design notes) |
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
| layout/ | the KLayout scripts that draw ota, cmfb, mdac and sardac from the kit's PCells |
| benches/ | ngspice decks of the transistor rows, the whole-macro bench's runner, the model's characterisation decks (char/), and the logic and flow bench scripts |
| crossed/ | the crossed-corner configuration and its run script |
| rtl/ | logic in SystemVerilog |
| tb/ | the co-simulation wrapper of the logic for ngspice's d_cosim, the logic's self-checking bench and its reset test |
| model/ | the real-number SystemVerilog model of the analog part and its Verilator run bench |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and run script of the logic |
| ikatrim/ | Python: characterisation, model runs, spectrum, code density, trim procedure, the model's command benches |
| signoff/ | the sign-off configurations (ikatrimadc, and ota, cmfb, mdac and sardac for the drawn cells), the locked limits' copy and the pending list |
| tests/ | pytest cases (cases/ holds the inputs written here, faults/ the planted faults) |
| doc/ | datasheet, design review table, design notes, crossed corners, mismatch runs, further input sets, model margins and plots |
