ikatrimadc datasheet
====================

ikatrimadc is a 10-bit, 250 kS/s differential ADC hard macro for IHP SG13G2, built for the
housekeeping channel of a transceiver (laser bias, received power, temperature). It converts a
1 V peak-to-peak differential input against an external 0.5 V reference from one 4 MHz clock,
16 cycles a conversion, on sg13_lv devices, cap_cmim and rppd. A 1.5-bit flip-around MDAC with
commutated feedback capacitor switching (CFCS) is followed by a 9-bit charge-redistribution
SAR. The MDAC's capacitor mismatch Delta = C1/C2 - 1 is measured once on the tester from the
code difference between the CFCS modes, and the logic removes it with a first-order correction
from a 10-bit trim word. Offsets are not trimmed: an over-range of 15.5 codes at each end
absorbs up to 16.1 mV of input offset.

Block diagram
-------------

.. code-block:: text

    VINP/VINN ──┬──► mdac (C1, C2, CFCS switches, ota + cmfb) ──► residue ──► sardac ──► sarcomp ──┐
                │      ▲ steer ◄── phi2, dp, dn, modeb                         ▲ dac[8:0]          │ cmpo
                └──► subadc (rppd ladder, 2 StrongARM) ──► cmph, cmpl          │                   │
    CLK, RST_N, TRIM_MODE, MODE_B, DELTA_TRIM[9:0] ──► logic: phases, D, mode, SAR, LFSR, correction
                                                          └──► DOUT[11:0], DVALID, TEST_OUT
    bias (constant gm, start-up) ──► vbn, vbp, vbcm, vcmi

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDDA, VSSA
     - supply
     - analog supply, 1.08 V to 1.32 V
   * - VDDD, VSSD
     - supply
     - logic supply, same range
   * - VREFP, VREFN, VCM
     - input
     - 0.85 V, 0.35 V and 0.6 V from the board or a reference buffer, ramped together with
       VDDA, never applied before it; about 2 pF of on-chip decoupling each
   * - VINP, VINN
     - input
     - 1 V peak-to-peak differential about VCM, driven through at most 1 kohm a side (the
       source of the whole-macro bench); 100 kohm a side was seen to fail at fast_hot, in a
       run outside the project's benches
   * - CLK
     - input
     - 4 MHz, 50 % duty cycle
   * - RST_N
     - input
     - asynchronous reset, active low, held low for at least 9 clock periods once VDDA and
       the references are up (the whole-macro bench ramps the supplies and references together
       over 1 us and releases it 8.75 periods after the ramp)
   * - TRIM_MODE
     - input
     - 1: a 14-bit LFSR picks the CFCS mode of every conversion
   * - MODE_B
     - input
     - with TRIM_MODE = 0, 1 selects mode B and 0 mode A
   * - DELTA_TRIM[9:0]
     - input
     - Delta for the correction, two's complement, LSB 2^-15 (0.0031 %), range -1.5625 % to
       +1.5594 %
   * - DOUT[11:0]
     - output
     - corrected code in quarter LSB', offset binary; DOUT[11:2] is the 10-bit code
   * - DVALID
     - output
     - high for one clock period when DOUT is new
   * - TEST_OUT
     - output
     - CFCS mode of the conversion on DOUT (1 = mode B)

Transfer
--------

VIN = VINP - VINN spans -VREF to +VREF with VREF = VREFP - VREFN. The sub-ADC decides D = +1
above +VREF/4, -1 below -VREF/4, else 0. In mode A (C2 in feedback, C1 switched to D VREF) the
residue is

.. code-block:: text

    VRES = (1 + C1/C2) VIN - (C1/C2) D VREF = 2 VIN - D VREF + Delta (VIN - D VREF)

and mode B swaps C1 and C2, so the two modes differ by 2 Delta (VIN - D VREF). The SAR samples
the residue on 240 of its 256 units, so its 9-bit code S spans +-256/240 VREF of residue. The
logic forms

.. code-block:: text

    X = 240 D + S - 255.5                                (LSB' = VREF / 480 = 1.042 mV at VIN)
    X_corrected = X - m (Delta / 2) (S - 255.5 - 240 D)  (m = +1 in mode A, -1 in mode B)
    DOUT = 4 X_corrected + 2048, rounded                 (12 bits, two of them fractional)

with Delta = DELTA_TRIM x 2^-15. A full-scale input gives DOUT[11:2] = 512 +- 480. The two
fractional bits carry the correction, which is smaller than one LSB at every code for
|Delta| under 0.26 %, so SNDR and linearity are specified on DOUT[11:0].

Timing
------

A conversion takes one frame of 16 clock periods (T = 250 ns). Events at half periods take the
falling clock edge. Every phase is made by the logic.

.. list-table::
   :header-rows: 1

   * - time in the frame
     - event
   * - 0.0
     - D and the CFCS mode of the conversion sampled in the frame before are registered
   * - 0.5 to 7.0
     - amplify (phi2): the residue settles for 6 periods while the SAR bottom plates track it
   * - 6.5
     - the SAR top plates open and hold the residue
   * - 7.5 to 15.5
     - nine SAR decisions, one a period on the falling edge
   * - 7.5 to 15.5
     - sampling (phi1e) of the next input on C1 and C2; VIN is sampled at 15.5
   * - 15.0
     - sub-ADC decision on the next input
   * - 16.0
     - phi1 falls and the input switches open; VIN must be held from 15.5 until here
   * - 1.0 of the next frame
     - DOUT, TEST_OUT and DVALID (high for one period)

A full-scale step of VIN between 15.5 and 16.0 was seen to corrupt the conversion at fast_hot,
in a run outside the project's benches.

The latency from the sampling instant to the rise of DVALID is 17.5 periods (4.375 us). While
RST_N is low the logic alternates phi1 and phi2 every period, which charges the
switched-capacitor CMFB. The first conversion after reset gives no DVALID. With the references
applied before VDDA, the first conversion with DVALID after a reset of 9.75 periods was seen to
fail at slow_cold, in a run outside the project's benches.

Production trim
---------------

Delta is trimmed once on the tester; offsets are not trimmed.

1. Hold DELTA_TRIM = 0 and TRIM_MODE = 1. The LFSR (x^14 + x^13 + x^12 + x^2 + 1) then picks
   the CFCS mode of every conversion and TEST_OUT shows it.
2. Apply the 16 DC levels of `ikatrim.trim.level_plan()`: eight on each side at 0.55 VREF to
   0.70 VREF from zero in steps of 1.125 LSB', away from the SAR's major carries. Hold each for
   at least 16383 conversions (one LFSR period) and record DOUT and TEST_OUT of every
   conversion after the first two.
3. Write the capture as a text file, one `level VIN` line before each level's conversions and
   one `DOUT TEST_OUT` line a conversion, and run `python -m ikatrim.trim CAPTURE`. It prints
   delta_pct and delta_trim.
4. Program delta_trim into DELTA_TRIM, and return TRIM_MODE to 0.

The procedure refuses the capture, and the part must be retested, if a level holds fewer than
16383 conversions, a level is missing or not one of the plan's, a level's mean code lies outside
its side's window (for example a level pulled near a sub-ADC threshold), a level lacks one of
the modes, the two sides' estimates disagree by more than offsets and noise allow, or the
estimate lies outside the range of DELTA_TRIM. It never drops a single level, because each
level's quantization bias cancels only over the whole set.

Performance
-----------

The table gives every row of the sign-off at each corner, with its limit and the source of its
figure, from the clean-clone CI run of f974ba3 on 2026-12-21 (doc/results.rst, generated from
that run's values by ikatrim/results.py). Where a row runs mismatch samples the range covers
them; SNDR rows give one value for Delta = +0.4 % and one for -0.4 %. The corners are typical
(tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors at their high
extreme) and fast_hot (ff, 1.32 V, 85 C, low extreme). The core and the SAR DAC are simulated
from their extraction wherever a bench holds them.

.. include:: results.rst

Every binding row is met. The stretch row of 59 dB on SNDR is met at typical and slow_cold and
missed at fast_hot (58.87 dB to 59.01 dB without mismatch).

Simulating the macro
--------------------

A transient of the macro in ngspice with the kit's PSP models can stop on 'timestep too small'
where a regenerating loop is crossed in a time step longer than its time constant: the SAR
comparator's latch deciding from near balance, or the SAR DAC's break-before-make interlocks as
the reference switches turn on. ngspice 45 raises every Newton iteration limit below 100 to 100
and retries a failed step from its last iterate, and PSP103 has no voltage limiting, so one
diverged iterate (NaN) ends the run; the design notes give the trace. The whole-macro deck runs
at reltol 1e-4, which the floating top plates of the SAR DAC need for correct decisions within
0.8 mV of the trip point, with a largest step of 15 ns. With those settings the sign-off's own
eight inputs convert at every corner; a largest step of 20, 10 or 5 ns stopped one of the
twelve runs. Of the nine runs of the project's further input sets (`make adc-inputs`,
doc/adc_inputs.rst), two stopped: set 1 at fast_hot 47 ns after a SAR strobe and set 2 at
typical in the reset phase. The other seven converted within 0.641 LSB'.

Supply current, area and figure of merit
----------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - analog supply current (VDDA, reference excluded), typical
     - 19.1 uA (22.9 uW at 1.2 V)
     - whole-macro bench, extracted core and SAR DAC, CI run of f974ba3
   * - the same at slow_cold and fast_hot
     - 14.4 uA and 25.5 uA
     - whole-macro bench, extracted core and SAR DAC, CI run of f974ba3
   * - drawn core (mdac with ota and cmfb), bounding box
     - 20442 um2 (180.8 um x 113.1 um)
     - layout
   * - drawn SAR DAC (both arrays, switches and drivers), bounding box
     - 25448 um2 (162.0 um x 157.1 um)
     - layout
   * - logic, standard cells after the stock flow
     - 19741 um2 at 37 % utilization
     - flow bench, CI run of 68d55b5
   * - Walden figure of merit, P / (2^ENOB fs), analog supply only
     - 121 fJ a conversion step
     - 22.9 uW, 59.3 dB of post-trim SNDR at typical from the model without mismatch (ENOB
       9.56), CI run of f974ba3

The sub-ADC, the comparators, the bias and the steering decode are not drawn yet, so the
macro's total area is not known. The logic draws 45.4 uW at 4 MHz (below), about twice the
analog supply's power, which the figure of merit leaves out.

Loads
-----

The reference, the common-mode source and the input driver are sized by the loads below, from
the whole-macro bench (mean over whole conversions, the extracted core and SAR DAC) and the flow
bench of the CI run of f974ba3. Each input's charge is that of a conversion following a 350 mV
step of VIN; for a step of 30 mV the net charge is 3 fC to 5 fC.

.. list-table::
   :header-rows: 1

   * - load
     - typical
     - slow_cold
     - fast_hot
   * - VREFP, mean current into the pin
     - 3.29 uA
     - 3.04 uA
     - 3.58 uA
   * - VREFN, mean current out of the pin
     - 3.29 uA
     - 3.05 uA
     - 3.57 uA
   * - VCM, mean current
     - 0.008 uA
     - -0.001 uA
     - 0.017 uA
   * - each input, net charge a conversion
     - 133 fC
     - 145 fC
     - 120 fC
   * - each input, charge moved a conversion
     - 224 fC
     - 211 fC
     - 236 fC
   * - logic at 4 MHz (routed, typical Liberty)
     - 45.4 uW, of it 0.28 uW leakage
     -
     -

The logic's power assumes the clock at 4 MHz, 0.28 transitions a period on the comparator's
output and 0.03 on each sub-ADC output, with the trim word, the modes and reset held.

Plots
-----

.. figure:: spectrum_trimmed.png

   Spectrum of DOUT[11:0] after trim at Delta = +0.4 % and -0.4 %, model at typical,
   2^14 samples of a full-scale sine at fs/sqrt(101), Kaiser window with beta 20
   (`make plots` on the model bench's characterisation at typical with the cells of
   f974ba3, the extracted core and SAR DAC, 2026-12-21: 59.34 dB and 59.27 dB).

.. figure:: dnl_inl.png

   DNL and INL of DOUT[11:2] from a code-density test of 2^17 samples after trim, model at
   typical with its own Delta (`make plots`, same characterisation: 0.165 LSB and 0.169 LSB).

.. figure:: residue_transfer.png

   Residue against VIN in both CFCS modes and their difference, model at typical without
   noise (`make plots`, same characterisation).

.. figure:: mdac_layout.png

   The drawn core: C1 and C2 arrays in common centroid with dummy rings at the sides, ota and
   cmfb on the axis, switches below (`make layout-png`).

.. figure:: sardac_layout.png

   The drawn SAR DAC: each side's 256 units of 1.15 um cmim on a 3.2 um pitch in a 16 x 16
   array inside a ring of dummy units, every bit in common centroid about the array's centre,
   bottom-plate tracks on Metal3 under the plates, a vssa shield on Metal4 under every gap
   between the plates and the top plates joined on TopMetal1; the two arrays mirrored about
   the bit slices, with the shared and top-plate slices above (`make layout-png`).
