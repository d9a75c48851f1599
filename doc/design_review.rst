Design review
=============

The plan was reviewed before design work by reading and arithmetic, again on a second reading
of the plan and the specification, and once the specification stood built (the built macro
and the plan's next parts, the rest of the macro drawn and background calibration). Each
finding below was shown with a failing case. The table gives the fix and the test or run that covers it. Where that test comes with a
part that is not built, the entry says so, and the part stands in signoff/pending.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Delta = +0.4 %, VIN = +0.30 V, mode A: the correction is +0.41 LSB, so a 10-bit
       rounded output never changes for abs(Delta) < 0.26 % and the SNDR row falls to about
       56 dB with the comparator at its limit.
     - binding row (SNDR)
     - DOUT carries two fractional bits (12 bits, quarter LSB') and SNDR is computed on all
       twelve.
     - cfcs_correct forms the 12-bit DOUT. tests/test_spectrum.py
       (test_fraction_bits_beat_ten_bit_rounding: 1.6 dB to 1.7 dB better on an ideal
       converter at Delta = 0.4 %) and the logic bench's fractional case (DOUT 3203 and 3201
       at DELTA_TRIM = +-100).
   * - R2
     - At full scale the residue reaches the SAR's full range, so any input-referred offset
       clips a full-scale sine (2 mV gives 57.1 dB).
     - binding row (SNDR)
     - The SAR samples on fewer units than it converts with, which leaves over-range codes at
       both ends (now K = 240, see R11). The SNDR row runs three mismatch samples a corner.
     - The adc bench converts +-0.49 V in both modes. sndr_post_trim runs three mismatch
       samples a corner through the model, and `make model-margins` converts with +-10 mV of
       injected offset (doc/model_margins.rst).
   * - R3
     - A full-scale input drives each OTA output to 0.35 V and 0.85 V. The OTA gain falls at
       the swing ends, the finite-gain error is 0.28 LSB, and the worst settling step is the
       full 0.5 V differential residue.
     - margin, binding rows
     - The OTA is held to 60 dB at 0.25 V a side at slow_cold. The settling bench steps from
       shorted outputs to a full-scale residue with the SAR load holding the opposite
       pattern.
     - ota_gain (gain_swing_db) and settling benches. The model solves the OTA's static
       transfer over the swing in closed loop (see R20).
   * - R4
     - A trim level at 0.15 V with a sub-ADC threshold 1.2 sigma away splits D, and the
       estimate becomes 0.29 Delta.
     - binding row (trim)
     - Levels at 0.55 VREF to 0.70 VREF from zero. The procedure refuses a level outside its
       segment's window and outliers.
     - ikatrim/trim.py and tests/test_trim.py
       (test_level_near_a_moved_threshold_is_refused).
   * - R5
     - Trim levels whose codes straddle the SAR's major carries keep the carry's mismatch in
       the estimate, and 75 % of samples miss 0.02 %.
     - binding row (trim)
     - At least eight levels a side in steps of 1.125 LSB', away from S = 128, 256 and 384,
       with the SAR weights of each mismatch sample in the model.
     - The model takes each sample's SAR bit capacitances from the characterisation. The
       trim bench (trim_accuracy, own Delta of three samples a corner) and the model bench
       (trim_error_forced, +-0.4 % on the same samples) judge the estimate. No run at
       +-0.25 % was made.
   * - R6
     - The flat extraction of mdac has no OTA input port, so the OTA gain cannot be measured
       on the extracted core.
     - binding row cannot run
     - ota is its own cell inside mdac and is extracted on its own. The gain and stability
       benches hold the ota cell with its mdac loads.
     - ota_gain and stb hold the ota cell, extracted from its own layout.
   * - R7
     - The SAR's top-plate parasitic attenuates the residue by k = 0.9 at the comparator, so
       0.6 mV there is 0.33 mV at VIN, and the margin at the limit disappears.
     - margin (SNDR)
     - The budget divides by k, and the comparator's target is 0.3 mV.
     - comp_noise bench (an estimate from .noise). The model carries k from the SAR's
       characterised capacitances, and `make model-margins` converts with the comparator at
       0.6 mV (doc/model_margins.rst).
   * - R8
     - At 1.08 V a short transmission gate is nearly off near mid-rail (14 to 96 kohm), and
       tracking a full-scale sine through it gives 53.8 dB.
     - binding row (SNDR)
     - Switches that pass VIN or the residue are sized for on-resistance flat within 2 kohm
       over 0.35 V to 0.85 V at slow_cold and 1.08 V, with longer channels.
     - The measured on-resistance is written beside the switches in mdac and sardac. The
       model carries a linear tracking time constant from a step transient of the mdac
       (benches/char/tracking.sp), so it shows the tracking delay and loss but not the
       switches' distortion.
   * - R9
     - After the supply ramp the switched-capacitor CMFB needs 17 conversions to settle when
       it refreshes once a conversion.
     - check rows, run time
     - While RST_N is low the logic alternates phi1 and phi2 every period. The whole-macro
       bench holds reset for 8.75 periods.
     - The adc bench prints cm_reset_v at every corner.
   * - R10
     - A code-density test shows DNL of +1 and -1 near codes 250 and 774 at Delta = +-0.4 %,
       because the raw code has one-LSB resolution at the segment edges.
     - stretch
     - None within a 9-bit backend. The row is a stretch row and is reported as measured.
     - The model bench prints dnl_lsb at the sample's own Delta (row dnl_stretch), and
       `make model-margins` records dnl_forced_lsb at +-0.4 % (doc/model_margins.rst).
   * - R11
     - With K = 248 the largest X is 503.5 against a full scale of 496, so only 8 mV of
       input-referred offset fits before a full-scale sine clips. A part with 12 mV of offset
       loses 4 LSB' at one peak and falls to about 54 dB, while three fixed-seed samples can
       all pass.
     - binding row (SNDR)
     - The 16-unit capacitor holds VCM during tracking instead of the 8-unit one, so K = 240.
       The margin becomes 15.5 codes (16.1 mV at VIN), LSB' = VREF/480 = 1.042 mV, and the
       quantization noise rises from 291 uV to 301 uV. The trim steps stay at 1.125 LSB'.
     - sardac, cfcs_correct and the adc bench use K = 240. `make model-margins` converts
       with +-10 mV of injected offset (doc/model_margins.rst).
   * - R12
     - Nine DAC bits drive eight binary capacitors and a dummy. Switched in opposite senses on
       both sides, the dummy has the weight of dac[1], so the ninth trial repeats a decided
       boundary, S is always even and quantization noise doubles.
     - binding row (SNDR)
     - dac0 switches only the positive side's dummy, and the negative side's dummy stays at
       VREFP during conversion, so the last step is half of dac1's.
     - sardac. In the adc bench's typical run of 2026-12-20 the codes of VIN = -0.49 V and
       VIN = 0.0123 V have odd S (25 and 267).
   * - R13
     - Under any mismatch sample the comparator-noise deck stopped with "the latch settled
       off balance", because it linearised at VIN = 0 and the sample's offset unbalanced the
       latch.
     - check cannot run
     - The deck searches the input difference that balances the latch in the operating point
       itself (a secant search with alterparam and reset, which keep the sample's mismatch)
       and runs .noise there.
     - comp_noise, with the rows sar_comparator_noise_mismatch (8 samples at typical) and
       sar_comparator_noise_mismatch_corners (3 a corner), at 85 C.
   * - R14
     - The stability deck held the ota with lumped capacitors, so the drawn core's
       summing-node parasitic and output wiring never reached a phase margin.
     - binding rows judged without the layout
     - The differential loop is measured on an mdac instance in its amplify phase, broken at
       C2's bottom plates (the feedback switch held open, the loop closed through the probe).
       With the mdac's layout key the deck holds its extraction. The common-mode loop stays
       on the drawn ota and cmfb, because its break point (cmc) is one net inside mdac. The
       settling bench prints the overshoot of the full-scale step.
     - stb (pm_dm_deg) and settling (overshoot_mv) at every corner, on the extracted core.
   * - R15, R22
     - The whole-macro bench took 651 s a corner in a clean-clone CI, and 17.5 to 17.9 min
       with another set of inputs.
     - run time
     - ngspice had lowered the truncation tolerance to 1 because of the XSPICE devices;
       xtrtol = 7 restores it and the largest step is 20 ns. The sub-ADC's delay line, whose
       weakly driven node stopped the run at fast_hot, is replaced by a reset timed by the
       logic.
     - The adc bench's run times in the README, and `make adc-inputs` with a second set of
       inputs, which takes the same time as the bench's own. A profile placed the time in the
       device evaluation of 555 PSP instances at the circuit's own edges; looser numerics
       moved codes and were dropped, and the reset was cut from 20.75 to 8.75 periods. The
       bench took 8.7 to 9.5 min a corner under CI's load in the clean-clone CI of 0939c2c,
       9.5 to 10.4 min in that of 31bf392, 6.9 to 7.6 min in that of f84e141, 9.6 to 10.1
       min in that of 8ae3edb (the flow then on two threads) and 8.1 to 9.3 min in that of
       68d55b5, so the margin to the 10-minute aim depends on the load and is thin.
   * - R16
     - gp = NAND(refon, dac) and gn = NOR(refoff, dac) switch on the same edge, so the VREFP
       and VREFN switches of one bottom plate overlap.
     - margin
     - Each bit's NAND and NOR take the other side's inverted gate as a third input, so a
       switch closes only after the other has opened.
     - sardac_bbm (row sardac_break_before_make, at most 0.3 V of overlapping gate drive)
       and its planted fault, which ties the interlock of the MSB off.
   * - R17
     - The residue carried 40 fF in mdac and 20 fF in the top cell.
     - margin
     - The mdac has no estimated loads (it is drawn and simulated from its extraction). The
       top cell keeps 20 fF for the route to the SAR, and sardac its own 20 fF fan-out to
       its nine tracking switches.
     - spice/mdac.spice, spice/ikatrimadc.spice.
   * - R18
     - The mode difference measures the mean of both sides' Delta, and the trim row's
       reference was one side's.
     - binding row (trim)
     - The caps bench measures C1 and C2 of each side through the mdac's own switches and
       prints Delta = (C1p/C2p + C1n/C2n)/2 - 1 as its figure, with each side's as a note.
     - caps, with the rows capacitor_delta_nominal, capacitor_delta_mismatch and
       capacitor_delta_mismatch_corners. tests/test_trim.py (test_delta_from_caps_mean_of_sides,
       +0.3 % and -0.1 % a side give 0.1 %), and the trim bench takes its reference the same
       way.
   * - R19
     - An outlier test per trim level breaks the averaging over code positions.
     - binding row (trim)
     - Outliers are judged per whole set of levels.
     - tests/test_trim.py (test_noisy_set_within_tolerance, within 0.005 % at 0.2 LSB' of
       noise; test_set_with_a_level_missing_is_refused).
   * - R20
     - Small-signal gain at three points cannot give 0.5 mV of agreement between model and
       transistors.
     - locked row (agreement)
     - The ota_gain deck prints the static input against the output at eleven points over
       +-0.5 V differential (transfer_vod0..10, transfer_vid_uv0..10) on the extracted ota.
     - ota_gain, and the model, which solves the transfer in closed loop with the measured
       feedback factor (tests/test_model.py, test_finite_gain_in_closed_loop); the agree
       bench (model_agreement).
   * - R21
     - The model, trim and agree benches and three analog configurations do not fit a
       30-minute CI run one after another.
     - run time
     - The analog configurations run beside the models configuration in `make test`. The
       trim bench skips the settling and tracking characterisation, the model bench prints
       its own trim error at +-0.4 %, and captures run in Verilator. One characterisation
       took 4.3 min at slow_cold on the extracted core (2.1 min without settling and
       tracking) with four other simulations on the machine. The agreement bench skips the
       settling and tracking characterisation too, pytest runs beside the sign-off, and the
       planted circuit fault aims at a short model row on the SAR backend. The clean-clone
       CI runs of 31bf392, 0939c2c, f84e141 and 68d55b5 took 28 min 16 s, 25 min 9 s, 20 min
       8 s and 24 min 47 s.
     - The CI run time in the README.

Findings on the built specification
-----------------------------------

R23, R24, R27, R28 and R33 are mended. R25 is traced to the simulator and stands open. R26's
savings are in, but CI and the whole-macro bench remain over their time aims. R29 to R32 wait
for their parts. Each open one stands in signoff/pending under the key named in
the last column. Figures marked CI come from the clean-clone CI run of f974ba3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - The corner offset and threshold rows run samples 1 to 3, whose spread is eight times
       smaller than that of eight samples at typical.
     - own rows, offset budget
     - Eight samples at every corner for mdac_offset, sarcomp_offset and subadc_thresholds,
       and offset_budget_corners_mv on them. The threshold deck stopped once in 24 runs and
       runs at reltol 5e-5 (design notes).
     - The *_corners rows and offset_budget_corners_mv (CI).
   * - R24
     - At fast_hot the residue is 0.15 % short of the capacitor ratio and the model carries a
       third of it.
     - margin (agreement, conversion)
     - Traced with hold decks of 48 periods to a charge that the reset switches leave on the
       floating summing nodes as phi1e falls, which grows with the sampled input (design
       notes, "Residue short of the capacitor ratio at fast_hot"). It is physics of the
       sampling network, so the model carries it (sampling_slope, from benches/char/
       sampling.sp). The agree deck samples for 8.5 periods, and the settling bench prints the
       residue after 40 periods beside its 10-period value.
     - model_agreement (CI). The SAR decisions at fast_hot's code edges came from the whole-
       macro deck's reltol (R26 and design notes, "SAR decisions at reltol 5e-4"), and
       conversion_corners reads 0.316 LSB at fast_hot (CI).
   * - R25
     - The whole-macro bench stopped on 'timestep too small' with the deck's second set of
       inputs at typical, 25 ns into a SAR strobe.
     - main function cannot run
     - Traced to the simulator: ngspice 45 raises every iteration limit below 100 to 100 and
       retries a failed step from its last iterate, and the kit's PSP103 has no voltage
       limiting, so a latch regenerating across a long step drives Newton to NaN for good
       (design notes, "Near-balance stop traced to the simulator"). The
       SAR comparator's tail no longer takes the clock, which ends its kick above the supply
       and thins the stops, and the SAR DAC's delay edge is squared. The whole-macro deck runs
       at reltol 1e-4 with a largest step of 15 ns, with which the bench's own inputs convert
       at every corner; 20, 10 and 5 ns each stopped one of its twelve runs.
     - Open (adc-inputs, with a reason starting 'tool:'). `make adc-inputs` records three
       further sets at every corner, stops included, in doc/adc_inputs.rst.
   * - R26
     - The whole-macro bench and CI sit at their time limits before more is drawn.
     - run time
     - The model chain: mdac_offset's reset periods, the tracking deck's step, the density
       sine only in the run without mismatch, every characterisation step run once for the
       benches of a corner and sample, and the settling deck once a corner on the circuit
       without mismatch, as do the other steps whose sample spread moves no figure (design
       notes, "CI over 30 minutes with the drawn SAR DAC"). The whole-macro bench runs as four
       parts side by side, two inputs each ("Whole-macro run time"), which pays for its reltol
       of 1e-4.
     - Open. CI took 32 min 10 s and the whole-macro bench 11.6 to 13.3 min a corner (CI);
       the README gives the run times.
   * - R27
     - The datasheet lacks the reference and input loads and the logic's power.
     - integration
     - The adc bench prints the mean currents of VREFP, VREFN and VCM and each input's
       charge a conversion, the flow bench the logic's power at 4 MHz with its activity.
     - The datasheet's table of loads (CI).
   * - R28
     - Faults that patch a drawn cell's schematic stop reaching the decks.
     - check cannot fail
     - The SAR DAC's interlock and MSB faults patch layout/sardac.py. A unit on the wrong bit
       line is a third fault, caught by sardac's LVS.
     - The faults groups of ikatrimadc and sardac (CI).
   * - R29, R30, R31
     - The planned dither bit is the next conversion's mode, a loop on the rounded output
       parks up to 0.2 % from Delta, and 2^16 conversions cannot reach 0.02 %.
     - own rows (background)
     - Dither from state[11] or below, the loop on the unrounded value, 2^17 conversions.
     - Open (background-calibration).
   * - R32
     - The top's extraction does not fit the whole-macro bench's time.
     - run time
     - The top in a configuration of its own with a short deck.
     - Open (layout-top).
   * - R33
     - The stability deck's SAR load is one lumped capacitor a side, half the real load.
     - binding row (stability)
     - The deck holds the sardac itself in tracking, and its tracking switches scale with
       their bit's weight. The drawn array added some 150 fF a side, which took fast_hot to
       59.6 deg, and the OTA's nulling resistors went from 13 to 26 kohm. The array's gap
       shield later added about 200 fF a side of bottom-plate load, and the margin reads
       65.8 deg at fast_hot (CI).
     - stability_differential and residue_settling on the extracted core and SAR DAC (CI).
   * - R34
     - References up before VDDA, VIN stepping between 15.5 and 16.0, or 100 kohm sources fail
       conversions.
     - datasheet
     - The datasheet asks for reference sequencing, VIN held until 16.0 and at most 1 kohm a
       side.
     - No bench runs these cases.

Budgets after R11
-----------------

Input-referred noise at 85 C: sampling kT/C 141 uV, OTA during amplify 130 uV, SAR DAC kT/C
70 uV, SAR comparator at its 0.3 mV target 167 uV (with k = 0.9), quantization 301 uV. The
total is 400 uV, 58.9 dB for a full-scale sine before distortion, and 57.1 dB with the
comparator at its 0.6 mV limit. These are hand figures from the plan's budget, not from a run.
