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

Figures from the schematic (every analog block on transistors, no layout yet), simulated by
`make adc` (the whole macro with its RTL) at the typical corner on 2026-12-20.

| row | figure | limit | typical |
|---|---|---|---|
| conversion_typical | largest code error over eight DC inputs, modes A and B alternating | 1 LSB | 0.318 LSB |
| supply_current | VDDA current, mean over whole conversions | 40 uA | 18.9 uA |
| (R9) | output common mode before the first amplify | | 0.595 V |

The whole-macro run takes 8 min 42 s of one core at typical (ngspice 45, one thread).

## Use

Set up and run the main job, the whole macro converting eight DC inputs in both CFCS modes at
the typical corner on transistors with its RTL:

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
