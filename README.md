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
             └─► subadc (rppd ladder, 2 subcomp) ─► cmph, cmpl                ▲ dp dn modeb      ▲ dac[8:0]     │ cmpo
                              │                                               │                  │              │
 CLK, RST_N, TRIM_MODE, MODE_B, DELTA_TRIM[9:0] ─► ikatrimadc_logic: phases, D, mode, SAR register, correction ◄┘
                                                        └─► DOUT[11:0], DVALID, TEST_OUT
 bias (constant gm, start-up) ─► vbn, vbp, vbcm, vcmi
```

## Results

Every analog block is on transistors (the kit's sg13_lv devices, cap_cmim and rppd) and the
whole macro converts with its RTL in ngspice. Nothing is drawn yet, so every figure below is from
the schematic. The figures were printed by `signoff run signoff/ikatrimadc.toml` in `make test`
on a clean clone on 2026-12-20. Noise is an estimate from .noise.

| row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion_typical, conversion_corners: largest code error, eight DC inputs, modes A and B | 1 LSB (typical), 1.5 LSB | 0.318 LSB | 0.332 LSB | 0.316 LSB |
| supply_current: VDDA, mean over whole conversions | 40 uA (typical) | 18.9 uA | 14.2 uA | 25.2 uA |
| ota_dc_gain: differential DC gain at the quiescent point | 66 dB | 82.9 dB | 85.5 dB | 74.8 dB |
| residue_settling: error after 6 periods of amplify, full-scale step | 0.25 mV | 0.0017 mV | 0.0108 mV | 0.0020 mV |
| stability_differential: phase margin | 60 deg | 70.0 deg | 72.3 deg | 68.9 deg |
| stability_common_mode: phase margin through the SC CMFB | 45 deg | 82.3 deg | 84.1 deg | 83.3 deg |
| bias_startup: time to 90 % of the bias current | 10 us | 0.055 us | 0.049 us | 1.50 us |
| sar_comparator_noise: input-referred, at 85 C | 0.6 mV | 0.165 mV | 0.236 mV | 0.163 mV |
| output common mode before the first amplify (adc bench) | | 0.595 V | 0.622 V | 0.571 V |

The rows of the real-number model, the trim, the logic bench and the flow are not built yet and
stand in signoff/pending with the layouts, the datasheet and the planted faults. Until the ota
and the mdac are drawn, the rows that the specification sets on the extracted core are met on
the schematic only. The whole-macro bench took 8 min 42 s of one core at typical when run alone
with `make adc`. In two runs of `make test`, where every bench and corner runs at once, its three
corners took 10.3 min to 11.3 min each, over the 10-minute aim for one bench run (see the design
notes).

## Use

Set up and run the main job, the whole macro on transistors with its RTL converting eight DC
inputs at the typical corner, alternating between CFCS modes A and B:

    make setup && make adc

Set up and pass the tests (pytest, then `signoff run` on each configuration in signoff/):

    make setup && make test

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
Icarus Verilog 13 and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on the rows listed in
signoff/pending, which `make test` prints.

## Transfer

VIN = VINP - VINN spans -VREF to +VREF with VREF = VREFP - VREFN. The sub-ADC decides D = +1
above +VREF/4, -1 below -VREF/4, else 0. In mode A (C2 in feedback) the residue is
2 VIN - D VREF + Delta (VIN - D VREF), and mode B swaps C1 and C2. The SAR samples the residue
on 240 of its 256 units (the 16-unit capacitor holds VCM while the others track), so its 9-bit
code S spans +-256/240 VREF of residue. The logic forms

    X = 240 D + S - 255.5                    (LSB' = VREF / 480 = 1.042 mV at VIN)
    X_corrected = X - m (Delta / 2) (S - 255.5 - 240 D),   m = +1 in mode A, -1 in mode B
    DOUT = 4 X_corrected + 2048              (12 bits, offset binary, two fractional bits)

with Delta = DELTA_TRIM x 2^-15. A full-scale input gives DOUT[11:2] = 512 +- 480, so 15.5 codes
at each end are over-range and absorb up to 16 mV of untrimmed input offset.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.08 V to 1.32 V |
| VDDD, VSSD | supply | logic, same range |
| VREFP, VREFN, VCM | input | 0.85 V, 0.35 V and 0.6 V |
| VINP, VINN | input | 1 V peak-to-peak differential about VCM |
| CLK | input | 4 MHz |
| RST_N | input | asynchronous reset, active low |
| TRIM_MODE | input | 1: the LFSR picks the CFCS mode of each conversion |
| MODE_B | input | with TRIM_MODE = 0, 1 selects mode B, else mode A |
| DELTA_TRIM[9:0] | input | Delta for the correction, two's complement, LSB 2^-15 |
| DOUT[11:0] | output | corrected code in quarter LSB', offset binary |
| DVALID | output | high for one period when DOUT is new |
| TEST_OUT | output | CFCS mode of the conversion on DOUT (1 = mode B), the LFSR bit in trim mode |

## Repository

| folder | contents |
|---|---|
| spice/ | one cell a file: bias, ota, cmfb, mdac, subcomp, subadc, sarcomp, sardac and the top ikatrimadc |
| benches/ | ngspice decks of the transistor rows and their scripts |
| rtl/ | logic in SystemVerilog |
| tb/ | the co-simulation wrapper of the logic for ngspice's d_cosim |
| ikatrim/ | Python measurement code |
| signoff/ | the sign-off configuration, the locked limits' copy and the pending list |
| tests/ | pytest cases (cases/ holds the inputs written here) |
| doc/ | design review table and design notes |
