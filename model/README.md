# Real-number model

ikatrimadc_model is an event-driven model of the analog part of ikatrimadc with the ports of the
top cell in spice/ikatrimadc.spice. Analog pins are `real` inputs and logic pins are `logic`.
It runs with the unchanged logic in Verilator and in Icarus (`-g2012`). Every figure that it
uses comes from a parameter file, which ikatrim/characterise.py writes from simulations of the
blocks at one corner and mismatch sample. model/ideal.params is an ideal set for logic benches
and tests, not a characterisation.

## Blocks

| block | event | behaviour |
|---|---|---|
| input network | every input change | first-order tracking with track_tau, exact for a stepped input |
| mdac sampling | fall of phi1e | tracked inputs plus kT/C on C1 + C2 of each side |
| mdac amplify | rise of phi2 | charge of each summing node with C1, C2 and its parasitic, CFCS mode from modeb, D from dp and dn, and the charge that the reset switches leave in proportion to the sampled input (sampling_slope); the ota's static transfer (offset removed) closes the loop with the output common mode at vcm; then the mode's offset and the settling remainder |
| sar sampling | fall of trke | ota noise on the residue, top-plate charges of the tracking banks and the parasitic, kT/C of each whole top plate |
| sar comparator | rise of sarclk | charge redistribution from the bank capacitances and the top-plate parasitic, comparator noise, trip point sar_offset |
| sub-adc | rise of subclk | cmph and cmpl against subadc_high and subadc_low |

Bit 5's bank is the one that holds VCM while the others track. Its tracking-state capacitance
(sar_chold_p, sar_chold_n) enters the kT/C of the top plate, and sar_cp_5 and sar_cn_5 its
conversion. The negative side's dummy unit (sar_dummy_n), which tracks with the others and then
stays on VREFP, is characterised on its own like the banks. The tracking error is linear,
so it carries a delay and a loss of (omega track_tau)^2 / 2 but no distortion.

## Plusargs

| plusarg | meaning |
|---|---|
| `+model_params=FILE` | parameter file, required |
| `+model_seed=N` | seed of every noise draw |
| `+model_nonoise` | no noise at all, kT/C included; then no seed is needed |

The parameter file holds one `name value` pair a line in SI units, with `#` comments. Every
name must be present exactly once. A missing, repeated, unknown or unparsable entry stops the
model with `$fatal`, as does a missing file. ikatrim/params.py reads and writes the same format
with the same rules.

## Long captures

`make model-sim` builds build/model/ikatrimadc_run in Verilator from the logic in rtl/ and
model/ikatrimadc_run.sv. That testbench drives CLK at 4 MHz, holds RST_N low for 20 periods and
writes one line a conversion. ikatrim/model_run.py writes its inputs, runs it and reads its
output, and raises on any failure.

| plusarg | meaning |
|---|---|
| `+out=FILE` | output, required |
| `+levels=FILE` | DC inputs (VIN in volts, one a line), each held for skip + hold conversions |
| `+sine +amplitude=V +frequency=HZ +conversions=N` | a sine of differential peak V, stepped every `+step_ns` (25 ns) |
| `+hold=N`, `+skip=N` | conversions written and discarded at each level (16383, 2) |
| `+format=trim` | the trim capture: `level V` lines, then `DOUT TEST_OUT` a conversion |
| `+format=records` | the default: `DOUT TEST_OUT D S RESIDUE` a conversion, `level V` lines for DC inputs |
| `+delta_trim=N`, `+trim_mode=0/1`, `+mode_b=0/1` | logic inputs (0) |
| `+vrefp`, `+vrefn`, `+vcm`, `+vdda` | pin voltages (0.85, 0.35, 0.6, 1.2 V) |

D, S and RESIDUE are the model's own: the D and the 9-bit SAR word of the conversion whose DOUT
is on the line, and the differential residue that the SAR sampled. A trim capture of 16 levels
of 16383 conversions takes about 13 s and a 2^14-sample sine about 5 s.
