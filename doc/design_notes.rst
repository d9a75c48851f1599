Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic at the corner named, from hand runs of the block's bench or of scratch decks.

OTA and bias
------------

OTA gain of 62.8 dB on the first cut
   A plain two-stage OTA missed the 72 dB target at typical, because a short sg13_lv NMOS has
   an Early voltage near 1 V. The first stage became a telescopic NMOS-input stage, and the
   second stage's sinks were made 8 um long.

Bias that never started
   The constant-gm core stayed off. The drain of the wide core device sat on a floating net,
   and the start-up pull-up drew 0.54 uA. The wiring was corrected and the pull-up became a
   0.15/40 um PMOS.

Outputs collapsed to ground at fast_hot
   The first common-mode control took current from the input pair's tail, so a floating
   summing node fed back positively through C2. A single loop break at cmc also misread that
   loop. The common-mode pair now has its own tail and feeds the cascode sources, and the
   common-mode loop is measured with a Tian break at the outputs.

Common-mode pair out of its range
   The common-mode pair was in triode at slow_cold and its tail in triode at fast_hot (tail
   drain at 0.116 V). Denser pair devices, narrower tail-replica diodes and a cascode on the
   pair's control side fixed both, and took the systematic common-mode offset at typical from
   -37 mV to about zero.

Common mode not settled after a short reset at slow_cold
   With six reset periods the first conversion started at 0.737 V of output common mode and
   its residue was 0.15 mV from its final value. The common-mode pair's tail was raised to 2.5
   bias units (common-mode unity gain 1.05 MHz to 1.44 MHz), and reset lasts 20 periods.

stb bench operating point at slow_cold
   The operating point of the stability deck failed after the common-mode pair changed. A
   .nodeset of the outputs to VCM fixed it.

A false crossing in the common-mode loop at fast_hot
   Leakage on cmc made the common-mode loop gain rise through 0 dB near 3 kHz, and the first
   crossing was taken. The deck takes the last falling crossing.

Settling bench run time
   With the real sardac as load, one full-scale step a run took 3 min 44 s for four runs. The
   four steps now share one transient.

Comparators and SAR DAC
-----------------------

SAR comparator noise of 0.71 mV
   The tail was a short switch (190 uA peak, 1 ns of integration) and the minimum latch
   devices added flicker noise. A 0.5/10 um tail, 75 fF integration capacitors and larger
   latch devices brought it to 0.165 mV at typical and 85 C.

Noise estimate taken in triode
   At the balanced point the input pair sat in triode (Vds of 20 mV to 40 mV), which gave
   0.58 mV at slow_cold and 85 C, and one sizing latched instead of balancing. The latch
   devices moved to L = 0.5 um, whose lower threshold keeps the pair saturated. The bench got a
   .nodeset and refuses an unbalanced operating point.

SAR comparator current
   8/1 um latch devices drew 3 uA a strobe through their gate capacitance. They are 4/0.5 um.

Sub-ADC thresholds at +-90 mV
   The strobe's kickback pulled the 39 kohm ladder taps down by about 17 mV, while VIN behind
   1 kohm recovered almost at once, and the two-pair comparator turned that common-mode
   difference into a threshold shift. Each tap now has 1 pF of cmim (97 fF left 35 mV and
   390 fF left 6 mV).

Sub-ADC reset kick at the sampling instant
   The comparators' reset at 15.5 T put 12 mV to 15 mV of common mode and 3.5 mV of
   difference on VIN just as it was sampled. The reset now follows the clock's fall by about
   10 ns (a NOR of the clock and a delayed copy).

Tracking switches of the SAR DAC
   Minimum-length transmission gates measured 1.9 kohm to 18 kohm over 0.35 V to 0.85 V at
   slow_cold and 1.08 V. With L = 0.4 um (NMOS 5 um, PMOS 15 um) they measure 0.61 kohm to
   2.40 kohm.

SR latches at a balanced start
   Started from a DC operating point, the comparators' output latches sat at mid-rail and drew
   about 30 uA until the first strobe. With the dummy load on qb removed, a latch powers up
   with outp low from a supply ramp. The whole-macro bench starts from a supply ramp.

Common mode during the reset phases
   In the whole-macro bench at typical the output common mode cycles between about 0.68 V in
   phi2 and 0.98 V in phi1 while RST_N is low, because each reset phase lasts half a period and
   the common-mode loop needs about 1.5 periods, and the OTA runs open loop in the half-period
   gaps. The refresh capacitors still charge during reset, so the first sampling phase after it
   brings the common mode to 0.595 V within about two periods. The bench prints cm_reset_v as
   that phase ends, before the first amplify. Longer reset phases remain open.

Whole-macro run time
   The whole-macro bench takes 8 min 42 s alone at typical and 10.3 min to 11.3 min a corner
   in two runs of `make test`, which runs every bench at once, over the 10-minute aim. rusage
   shows that the device evaluation of about 480 PSP transistors takes 88 % of the time, and
   the KLU solver gained nothing. A faster bench needs fewer steps or fewer devices, which remains open.

Logic and co-simulation
-----------------------

Output wider than 32 bits
   A 33-bit output port of the co-simulation wrapper gave no output, because ivlng passes at
   most 32 bits a port. The outputs are split into two vectors, controls[18:0] and
   results[13:0], with one input vector.

Bit order of the wrapper
   d_cosim lists each port's bits from the most significant down. The first wrapper was wired
   least significant first.

Reset toggle frozen or unknown
   A register held by RST_N cannot toggle during reset, and one with no reset stays unknown in
   Icarus. The toggle is reset by the internal precharge flag instead, written in the if form
   so that an unknown start settles.

Sign of D in the correction
   An unsigned part-select zero-extended D = -1. The correction uses signed 14-bit
   intermediates.

Whole-macro run stopped in a comparator's regeneration
   The transient stopped with 'timestep too small' at typical, and at fast_hot, with the
   trapezoidal method. The deck uses the gear method and rshunt = 1e12 (1 pA a volt).
