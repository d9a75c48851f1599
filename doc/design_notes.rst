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
   bias units (common-mode unity gain 1.05 MHz to 1.44 MHz), and reset lasted 20 periods. The
   whole-macro bench now holds reset for 8.75 periods (see Whole-macro run time), which leaves
   0.658 V at slow_cold with the stronger common-mode pair.

stb bench operating point at slow_cold
   The operating point of the stability deck failed after the common-mode pair changed. A
   .nodeset of the outputs to VCM fixed it.

stb bench operating point with the drawn cells
   With the extracted ota and cmfb the operating point failed again at slow_cold (gmin
   stepping, source stepping and the transient start all failed), and once the differential
   loop moved onto an mdac instance typical fell back to the transient start, which left the
   servos unsettled. Nodesets on the summing nodes (VCM - 0.05 V) and on cmc (VCM) let the
   operating point converge by dynamic gmin stepping at every corner. A nodeset on a net that
   a 0 V probe ties to another left 1.2 uV across the probe, so no probed net carries one.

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
   difference on VIN just as it was sampled. The reset was moved about 10 ns past the clock's
   fall by a NOR of the clock and a copy delayed by two slow inverters.

Sub-ADC delay line kicked above the supply
   With the extracted mdac the whole-macro run stopped at fast_hot with 'timestep too small'
   12 ns after the sub-ADC strobe fell. The delayed clock, a node driven by a 0.3/4 um
   inverter, had been kicked to 1.44 V (0.12 V above VDDA) through the NOR's gate and then
   fell 0.65 V within a few steps. The delay line is gone. The logic holds the sub-ADC clock
   high until 16.0 T, when phi1 falls half a period after the input is sampled, and each
   comparator has a plain two-inverter clock buffer.

SAR comparator tail kicked above the supply
   In the whole-macro run at typical the sarcomp's tail node rises from 0.54 V to 1.93 V within
   1 ns of each strobe, the integration and latch nodes to 1.21 V and 1.22 V, and the top
   plates move by about 20 mV in common mode. The tail is a 0.5/10 um device whose gate is the
   clock and whose drain floats a threshold below the input common mode during reset, so the
   charge of its long channel lands on the small tail node. That puts 1.93 V across a device whose supply range ends at
   1.32 V. A tail with the long device's gate on VDDA above a short clocked switch kept the
   peak at 0.77 V in the same run. Fix: the long device's gate is on VDDA and a 1/0.13 um switch
   under it takes the clock. At typical the noise estimate at 85 C went from 0.134 mV to
   0.140 mV and the offset's sigma over eight samples from 1.54 mV to 0.89 mV (`signoff sim
   signoff/ikatrimadc.toml comp_noise sarcomp_offset --corner typical`, before and after). In
   300 us runs of `make sarcomp-stop` at three input offsets the comparator stopped in two
   against three, and the whole-macro bench with the drawn SAR DAC converted at every corner
   with it (see below).

Tracking switches of the SAR DAC
   Minimum-length transmission gates measured 1.9 kohm to 18 kohm over 0.35 V to 0.85 V at
   slow_cold and 1.08 V. With L = 0.4 um (NMOS 5 um, PMOS 15 um) they measure 0.61 kohm to
   2.40 kohm.

Comparator noise off balance under mismatch
   Each mismatch sample's offset unbalanced the latch at VIN = 0, so the noise deck refused
   every sample. A secant search in the operating point (alterparam and reset keep the
   sample's mismatch) finds the balancing input, and .noise runs there. The nominal figures
   did not move.

Comparator noise deck at ff, 1.32 V and 85 C
   With the trapezoidal method the transient stopped on 'timestep too small' 0.2 ns after its
   start. The deck uses gear and starts from its own operating point with clk low.

Sub-ADC thresholds that followed the time step
   With the trapezoidal method the measured threshold moved by up to 8 mV between 1 ns and
   5 ns steps. gear with reltol = 1e-4 matches a 0.2 ns trapezoidal run.

SAR comparator strobed at its trip point
   One strobe close to the trip point stopped on 'timestep too small' (offset deck, sample
   7). 1 Tohm node shunts fixed it and give the same trip point from 0.1 ns to 2 ns steps.

A bounds check that read nothing
   A .meas result from an earlier transient is gone after the next one, so a check in the
   offset deck read an empty value and passed. Such values are kept in set variables.

Capacitor bench reaching the summing node through the OTA
   Driving C2 from the OTA outputs also reached the summing node through the OTA (0.77 fF),
   which gave a false Delta of 0.31 %. Each capacitor is driven from a reference instead, C1
   in mode A and C2 in mode B.

MDAC offset deck run time
   With the whole SAR DAC as load a run took about 3 min. A cap_cmim load of the same value
   and 10 reset periods take 30 s at slow_cold and move the offset by under 3 uV.

Start-up time without its prefix
   A start-up time of 0.5 ns after the ramp was refused by the sign-off command as a figure
   that seems to lack its unit prefix. The figure's resolution is one print step.

Settling deck at ff, -40 C and 1.32 V
   The crossed-corner run stopped on 'timestep too small' at vbn at 14.1 us. The same deck to
   another stop time passed that point, so it was numerical. With 1 Tohm node shunts it
   passes with an error of 0.0032 mV.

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
   The whole-macro bench took 8 min 42 s alone at typical and 10.3 min to 11.3 min a corner
   in two runs of `make test`, which runs every bench at once, over the 10-minute aim. Another
   set of eight inputs took about twice as long. rusage shows that the device evaluation of
   the PSP transistors takes 88 % of the time, and the KLU solver gained nothing. ngspice
   lowers the truncation tolerance trtol from 7 to 1 as soon as XSPICE devices are present,
   which makes the local truncation error test seven times stricter around every comparator
   decision, and the cost then depends on how close the decisions are. With xtrtol = 7 and a
   largest step of 20 ns (it was 5 ns) the bench's own inputs took 82,505 Newton iterations
   and a second set with four inputs within 3.5 mV of the sub-ADC thresholds took 81,761,
   in hand runs at typical with the same netlist. Against a run with the 5 ns step the
   residues moved by less than 5 uV, and the codes of two inputs moved by one LSB', which
   leaves every code error under 0.75 LSB'. A largest step of 50 ns stopped on 'timestep
   too small' and was dropped. The drawn core's extraction then added its parasitics, and the
   bench took 705 s to 790 s a corner in four clean-clone CI runs and 10 min 18 s alone at
   typical, still over the 10-minute aim. The two input sets take the same time (597 s each
   in runs side by side), so the input dependence is gone. 88 % of the time remains device
   evaluation at about 5 Newton iterations a timepoint, more than half of the timepoints fall
   within 5 ns of a clock edge, and this remains open. Giving the configurations of
   `make test` fixed shares of the eight cores (five for the macro, two for the mdac) did not
   help: the bench took 683 s to 754 s a corner and the whole run 17 min 23 s.

   A later profile of the typical run deck by hand (ngspice rusage, wrdata of the timepoints)
   placed the time as follows. The circuit has 2,587 equations and 555 PSP instances (sardac
   242, the drawn mdac with ota, cmfb and their dummies 153, subadc 66, steer 49, sarcomp 27,
   bias 14), and the kit's subcircuits give every instance a model card of its own. Device
   evaluation took 87 % of the time at about 4 Newton iterations a timepoint, and a fifth of
   the timepoints were rejected. Of 15,348 accepted timepoints the 20.75 reset periods took
   2,161 and each frame about 1,420, of which the SAR half took 1,000: about 45 at each DAC
   update, where the interlocked gates of break-before-make switch four in series in 20 ps
   steps, and about 60 at each strobe, where the low-noise comparator integrates and
   regenerates over 110 ns. An amplify half period took about 17. The count follows the
   circuit's own edges, so loosening the numerics was tried on the first 13.5 us (conversion 0
   included) and on whole runs, against gear at reltol 2e-4, which agreed with the bench's
   setting within 2 uV of residue:

   * trapezoidal with xmu = 0.45: 28 % fewer iterations, but the residues moved by 0.06 mV
     to 0.15 mV, one code moved by one LSB', and the typical code error rose to 1.015 LSB.
   * chgtol of 4e-14 to 1e-13: 21 % to 33 % fewer timepoints, residue moved by 0.13 mV; 2e-14
     stopped on 'timestep too small'.
   * xtrtol of 9 and 10: 5 % and 9 % fewer iterations, and four codes moved by one LSB'.
   * vntol 1e-5, 1 ps bridge delays, 2 ns bridge edges, no reference decoupling, a 5 ohm
     reference source: under 2 % each.

   None was kept. What was kept is a shorter reset: 8.75 periods of toggling instead of 20.75,
   which saves 12 periods of the most expensive kind (about 104 timepoints a period). The
   output common mode at the end of the first sampling phase is then 0.614 V at typical, 0.658
   V at slow_cold and 0.584 V at fast_hot, and the code errors are 0.685, 1.022 and 1.007 LSB
   (runs by hand and `signoff sim` on the extracted core). The bench took 8 min 43 s at
   fast_hot and 9 min 22 s at slow_cold with `signoff sim` while four other simulations ran.
   In the two clean-clone CI runs that followed, which also carry the model, trim and
   agreement benches, it took 11.0, 11.2 and 10.3 min (fb28b6a) and 9.5, 10.4 and 9.9 min
   (31bf392) at typical, slow_cold and fast_hot, and 9.5, 9.2 and 8.7 min in the last one
   (0939c2c). The aim is met in that run, but the run-to-run spread under CI's load is
   larger than the margin, so a busier run can still pass 10 minutes at slow_cold. With the
   SAR comparator's wider latch (below) it took 7.6, 7.3 and 6.9 min in the clean-clone CI
   run of f84e141, which took 20 min in all against 25 min for 0939c2c, so that run's load
   was lighter; by hand at slow_cold beside five other simulations it took 9 min 13 s.

   With the SAR DAC's extraction in place of its schematic the bench took 11 min 1 s and 11 min
   13 s at typical and slow_cold in the clean-clone CI run of 77483d8, and 9 min 22 s alone at
   typical on 2026-12-21 (`signoff sim signoff/ikatrimadc.toml adc --corner typical`, 13,739
   timepoints). Its cost is still device evaluation at the circuit's own edges, so the bench
   now runs as parts side by side (benches/adc_run.py), each from its own supply ramp and
   reset. Part 0 follows the single run exactly up to its end, and a later part starts its
   first input from reset: with two parts, input 4's code moved by one LSB' (618.5 against
   617.5, 0.17 LSB' from its ideal code), and the corner took 6 min 32 s with the same largest
   code error of 0.831 LSB' and 12 min 17 s of CPU against 9 min 20 s. The decks then needed
   a tighter reltol (SAR decisions at reltol 5e-4, below), which costs about 1.4 times the
   time, so the bench runs as four parts of two inputs each at reltol 1e-4.

Reference kick at the first SAR setting
   In one of three mismatch samples at typical (`make adc-mismatch`) the whole-macro run
   stopped with 'timestep too small, trouble with node vrefp' 12.5 ns after 7.0 T, when the
   SAR bottom plates take their first reference setting. The reference pins had only their
   wire loads behind the bench's 50 ohm, so the switching of up to 128 units moved them
   fast and far. The top cell carries about 2 pF of cap_cmim on VREFP, VREFN and VCM each,
   and the same sample runs through.

Whole-macro run stopped at the sub-ADC reset
   After the SAR DAC bits got their interlock, the bench stopped at 12.886 us at typical with
   'timestep too small', 11 ns after the sub-ADC strobe fell, where the comparators' delayed
   reset starts. The same netlist with the old SAR DAC ran through. With xtrtol = 7 (see
   above) both ran through at typical, and the delay line was later removed (see Sub-ADC
   delay line kicked above the supply).

SAR load on the amplifier half its real size
   The stability deck held the SAR DAC as one 511 fF cmim and a 33 fF hold capacitor a side.
   With the sardac itself in its place, held in tracking (`signoff sim ... stb`, schematic sardac,
   extracted core), the differential phase margin at fast_hot fell from 65.6 deg to 53.9 deg,
   below the 60 deg of stability_differential. Every tracking switch was a transmission gate of
   the MSB's size (5/0.4 um and 15/0.4 um), so the eighteen gates added their channels and
   junctions to resp and resn. Fix: each tracking switch is scaled with its bit's weight down to
   the kit's minimum width, which keeps every bit's time constant. The margin is then 63.9, 68.5
   and 61.9 deg at typical, slow_cold and fast_hot, and residue_settling reads 0.013 mV at
   fast_hot.

Drawn core
----------

Rows too close
   In the first ota the gate poly and contacts of one row came within 0.06 um of the next
   row's substrate tie (Gat.d, Cnt.e, M1.b, M1.e). Rows are spaced by the widest device plus
   3 um.

Via pads notching Metal2
   Via pads wider than the 0.2 um tracks broke M2.b. Vias on tracks and spines are bare cuts,
   with the wire as their enclosure.

Minimum metal area
   Single-finger gate bars, short segments, a 0.3 um device's contact and isolated via pads
   were under the minimum area (M1.d to M4.d). Minimum lengths are enforced and pads grow to
   the minimum area.

Narrow TopMetal1 joint
   A 0.45 um overlap between a capacitor's top-plate arm and its plate left a joint narrower
   than TM1.a allows. The overlap is at least 1.64 um both ways.

Dummy transistors not dropped by LVS
   Dummies with the gate on a rail failed LVS. They tie gate, source and drain together, so
   the LVS drops them as shorted devices and the schematic does not carry them. The 32 dummy
   capacitors of the mdac have both plates on vssa and are dropped the same way.

Gate line beside the summing node
   The first summing-node route of the mdac ran 0.3 um beside a pmos gate line (rbzb) for
   34 um, 4.3 fF to sp against 1.4 fF to sn, which would have kicked a mode- and D-dependent
   offset of several mV into the residue. Both summing nodes now run on one level over a vssa
   shield and cross only in their last 2 um.

Residue line beside the summing node
   4.5 fF from the residue line to the sp drop acted as extra feedback capacitance, and the
   extracted full-scale residue was 0.4925 V against 0.49975 V on the schematic at typical
   (-1.5 %). The channels beside the ota were reordered with the drop outermost, and vcm,
   vssa and vdda got mirrored stubs on the n side so that both summing nodes see the same
   wiring.

Residue error of the drawn core in the whole macro
   With the mdac's extraction in the whole-macro bench the residue moved from the
   schematic's by about 0.1 mV + 1.1e-3 VIN + 0.4 mV D, and the code error at typical rose to
   1.015 LSB against the 1 LSB limit. Three couplings added up, found by removing groups of
   extracted capacitors. The phi1e lines ran beside the phi1 lines (21 fF), so the phi1e edge
   kicked the input switches' gates just as the summing nodes were released, about
   3.1e-3 VIN. The residue level ran 2.4 um below the summing-node jog (0.23 fF, a gain error
   of -0.09 %). phi1 crossed sp but not sn (0.032 fF, +0.15 mV). The phi1e lines are now
   outermost behind a vssa track (0.3 fF left), the residue level lies between vcm and vrefn
   (0.061 fF left) and phi1 has a matching stub on the n side. Every residue of the bench is
   now within 0.14 mV of the schematic's and the code error at typical is 0.685 LSB.

Capacitor bench counting vcmi's wiring
   The first capacitor bench tied both summing nodes to vcmi through the reset switches and
   read vcmi's current, which gave Delta = -0.177 % on the drawn core: the reference-driven
   bottom plates also reach vcmi's own wiring, 0.45 fF more through C2's route. The bench
   holds each summing node with a probe joined to the mdac's inner net and the reset
   switches open, and reads Delta = +0.014 % at typical, which matches the difference of the
   bottom plates' couplings to the summing node (4.542 fF against 4.506 fF).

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

Model, trim and flow
--------------------

Summing-node parasitic read at a rail
   The capacitor bench's circuit, reused to read the summing-node parasitic, forces the OTA's
   outputs and leaves its first stage at a rail (0.05 V at slow_cold), where the input
   devices' capacitance reads 120 fF. The parasitic is read in a servoed amplify setup
   (benches/char/summing_node.sp): 65.6 fF at typical and 63.4 fF at slow_cold, a feedback
   factor of about 0.445.

Model noise repeated in Verilator
   Every noise draw of the model gave the same value in Verilator 5.046, which restarted the
   seed at every draw of a seed variable that only the model wrote. The seed is a public
   variable, and tests/test_model.py checks the sampling and OTA noise levels.

Mismatch draws of one sample differ between decks
   The same sample gave C1p = 254.695 fF in the capacitor bench and 254.823 fF in the
   summing-node deck, because each deck draws its own mismatch. C1 and C2 come from the
   capacitor bench alone, so the model's Delta is the trim row's reference.

Trim estimate without noise
   On a noiseless ideal converter each level gives one code a mode, and eight steps of
   1.125 LSB' cover eight fractional positions, so a set resolves the mode difference to
   1/8 LSB'. At Delta = +-0.4 % the estimate is 0.016 % to 0.0175 % off (word 137 against
   131). Input noise spreads the codes and the bias cancels over the set: at 0.2 LSB' of
   noise the error stays within 0.005 %. The noiseless case of tests/test_trim.py stays in
   as a listed miss (xfail).

Flow run time
   The first flow runs took 13 to 20 minutes, most of it in pin access and detailed routing
   at the default density. Placement padding of two sites (global) and one (detailed), area
   mapping in ABC and 30 % utilization bring it to about 4.5 minutes.

OTA noise of the model at fast_hot
   The first characterisation gave 0.88 mV rms of residue noise at fast_hot against 0.33 mV at
   typical, and the model's post-trim SNDR fell to 55.6 dB to 55.9 dB there, under the 56 dB
   row. The output spectrum fell as 1/f in amplitude below 1 kHz (0.21 mV/rtHz at 15 Hz, 0.81
   mV rms below 1 kHz): the junction leakage noise of the off reset switches integrated on the
   floating summing nodes of the .noise deck as a random walk. In the circuit the summing nodes
   are reset every conversion, which bounds that walk to a few uV. The integral now starts at
   fs / (2 pi), which gives 0.33 mV at fast_hot and leaves out about 0.08 mV of the ota's own
   flicker noise below it.

Trim refused good captures at slow_cold
   Two of nine mismatch samples (slow_cold sample 1 in the model and trim benches) were
   refused as outliers: the two sides' estimates lay 0.0168 % apart with 0.013 % allowed,
   while their mean was within 0.0008 % of the capacitor bench's Delta. The MDAC's offset
   differs between the modes by up to 34 uV of residue in the characterised samples (23 uV
   in that one), which moves the sides' estimates in opposite senses and drops out of their
   mean. The allowance takes a mode-dependent offset of 100 uV into account.

Agreement deck stopped at slow_cold
   With the SAR DAC's msb tied to the ramping supply the agreement deck stopped at 0.18 us at
   slow_cold on 'timestep too small' at vbn. The msb is driven from a source after the ramp.

Flow under make test
   The stock flow stopped in CI with 'No rule to make target 2_1_floorplan.sdc', because its
   makefile ran under the jobserver of `make test`, which runs the configurations with -j. The
   flow script drops the flags of a parent make.

SAR comparator noise at -40 C in the model
   The model takes the SAR comparator's noise at each corner's own temperature. At slow_cold
   (ss, 1.08 V, -40 C) the comparator noise deck gave 0.56 mV without mismatch and 0.50 mV to
   0.85 mV at the three mismatch samples, against 0.31 mV at 27 C and 0.24 mV at 85 C on the
   same corner, and the post-trim SNDR of two slow_cold samples was 55.44 dB to 55.57 dB, under
   the 56 dB row. Cause: the fault of "Noise estimate taken in triode" above, at the
   thresholds of -40 C. The latch's two gate-source voltages left the integration nodes 13 mV
   above the tail at balance (0.206 V against 0.193 V), so the input pair sat in triode, its
   gain fell and the latch's noise and offset (13.8 mV of balancing input in sample 1) came
   through. In a transient strobe of the same deck the pair still has 0.25 V of vds when the
   latch starts to regenerate, so the static point alone was wrong; but a decision close to the
   trip point drifts towards it. Sizes tried at that corner without mismatch, as
   integration-node minus tail voltage and noise: latch L = 1 um, 11 mV and 0.61 mV; L = 0.3
   um, 10 mV and 0.95 mV; tail L = 20 um, 17 mV and 0.31 mV with twice the integration time;
   input pair L = 2 um, 15 mV and 0.63 mV; latch W = 8 um, 28 mV and 0.21 mV; W = 12 um, 43 mV
   and 0.150 mV; W = 16 um, 55 mV and 0.125 mV. The wider latch loads the integration and
   latch nodes. In the last four steps of a bisection for the trip point (within 20 uV of it)
   the decision came at most 38, 46 and 31 ns after the clock at typical, slow_cold and
   fast_hot with 4 um, 50, 54 and 54 ns with 12 um, and 61, 60 and 63 ns with 16 um; at ss,
   1.08 V and 85 C (a crossed corner) 51, 74 and 88 ns, of the 115 ns before the offset deck
   reads the decision (a copy of the offset deck with a 0.2 ns step). At that crossed corner
   the offset deck also stopped on 'timestep too small' with 16 um at its first strobe. Fix: the
   four latch devices are 12/0.5 um. The deck then gives 0.142 mV to 0.155 mV at -40 C in the
   three samples, with 1.0 mV to 2.8 mV of balancing input. At a strobe every period the
   comparator draws 2.65 uA against 2.04 uA at typical.

Whole-macro codes after the comparator's change
   With the 12/0.5 um latch the whole-macro bench's largest code errors went from 0.685, 1.022
   and 1.007 LSB (0939c2c) to 0.833, 0.332 and 1.224 LSB (f84e141) at typical, slow_cold and
   fast_hot; at fast_hot the residues equal those of a run of the earlier netlist to 0.01 mV.
   Each error is one SAR decision near a code edge: at typical -110 mV (mode A) gives 405.5
   against 406.33; at fast_hot the extra code moved from +-140 mV to +-490 mV. The comparator's
   trip point without mismatch moved from about -0.02 mV to -0.36 mV at typical and from -1.25
   mV to -0.62 mV at fast_hot (bisection by hand with a copy of the offset deck). The model,
   with the same run's characterised parameters and no noise, gives the ideal's nearest code at
   -490 mV at fast_hot and at +12.3 mV at typical and fast_hot, where the transistors give one
   more; that code comes from something the static model does not carry (candidates are the
   strobes' kickback on the floating top plates and the timing of the decision); it was not
   traced. Both rows keep their limits (1 LSB at typical, 1.5 LSB at the corners).

Whole-macro run stopped in a near-balance decision (open)
   With the 12/0.5 um latch `make adc-inputs` (the deck's second set of inputs, typical)
   stopped at 9.651 us on 'timestep too small, cause unrecorded', 25 ns into the eighth SAR
   strobe of the first conversion, with the latch nodes at 1.055 V and 1.027 V, still
   regenerating from 1.7 mV at the top plates. The same deck ran past that instant with reltol
   4.9e-4, with a largest step of 19 ns and with latches of 4, 8 and 16 um, so the stop depends
   on the time steps and not on a state of the circuit.

   Cause. A deck of the sarcomp alone (kept out of the project), strobed 1,200 times over
   300 us with its input swept over 1 mV around balance, without logic or XSPICE, stopped the
   same way in most of its runs, each run a different sweep centre. The evaluations of the
   first PSP instance were followed under gdb, one per Newton iteration, with the time and the
   node voltages that the OSDI model was handed. The latch regenerates over several
   nanoseconds after the integration nodes have fallen along a linear ramp, which the
   truncation error does not limit, so the step at the onset is 2 ns to 7 ns, comparable to the
   latch's time constant, where the Jacobian is nearly singular. The first iterate throws the
   latch nodes to several volts, the tail node then swings between -27 V and +15 V, junctions
   are driven forward, and within twenty iterations the nodes reach 1e92 V and NaN. ngspice
   then cuts the step by 8 down to 2e-19 s, and every retry starts from that NaN solution,
   because the OSDI devices are evaluated at the last iterate, which a failed step leaves in
   place. A failed step that stayed finite was followed by a smaller step that converged.

   Attempts, none kept:

   * Solver settings, on the sarcomp deck: KLU in place of SPARSE, the trapezoidal method,
     backward Euler, a largest step of 1 ns, 2 ns or 5 ns, chgtol of 1e-15 and 1e-17, trtol
     of 1. Each still stopped in some runs. A largest step of 1 ns or 2 ns stopped several
     times less often at two to four times the time steps, and so did the trapezoidal method,
     which the run-time profile above had found to move residues and codes. On the
     whole-macro deck a largest step of 2 ns stopped the second set at typical at 13.93 us,
     55 ns after a ninth strobe.
   * Cell changes, on the sarcomp deck: the SR latch and buffer removed, inverters between
     the latch and the SR latch, a capacitor on the tail or on the latch nodes, 4 um latch
     devices, a short strong tail (which regenerates within 2 ns, at steps of 0.2 ns). All
     stopped.
   * A second transient after a stop, from the deck's control block, with a tighter reltol.
     Icarus under d_cosim cannot run a second time in one ngspice process ('This VVP
     simulation has already run and can not be reused'), so the logic ran as a Verilator
     library built by ngspice's vlnggen script (663 s against 692 s with Icarus for the
     bench's own set at typical, side by side, with one code differing at a near-balance
     decision). The second set at typical then stopped at 29.65 us and at 17.17 us and
     converted in a third run, 20.9 min in all. signoff, however, takes a run whose log holds
     an aborted transient as giving no value, so the bench's rows would not be measured after
     any second run, and the deck keeps one transient.

   The stop is a divergence of Newton's iteration in a regenerating latch that ngspice cannot
   recover from, and no solver setting or cell change that was tried removes it. The bench's
   own set converts at every corner in CI, and the second and third sets are recorded with
   their stops in doc/adc_inputs.rst. It stands in signoff/pending.

Flow bench on two threads beside the whole-macro bench
   In the clean-clone CI run of 8ae3edb (25 min 38 s in all) the whole-macro bench took 10 min
   3 s at typical, 9 min 33 s at slow_cold and 9 min 34 s at fast_hot, over the 10-minute aim
   at typical. All eight slots of the sign-off were busy for the whole of those runs, and for
   their last four to six minutes the flow bench ran OpenROAD with two threads in its one slot,
   so nine threads shared the eight cores; how much of the overrun that explains was not
   measured. The flow now runs on one thread (NUM_CORES and the timing script's -threads): it
   then took 6 min 17 s by itself with the same figures (0 violations, 0.743 ns and 0.218 ns of
   slack). In the clean-clone CI run of 68d55b5 that followed, the whole-macro bench took 9 min
   15 s, 8 min 56 s and 8 min 3 s and the flow 5 min 29 s.

Residue short of the capacitor ratio at fast_hot
   On the extracted core at fast_hot the residue fell about 0.6 mV short at full scale, and the
   model carried a third of it (model_agreement 0.407 mV). Copies of the settling deck with a
   hold of 48 periods (vin = +0.5 V in mode A, then -0.5 V in mode B, so that the capacitor
   ratio drops out) gave 499.365 mV and -499.524 mV after 6 periods. The residue crept by about
   +1 uV a period in both steps (0.04 mV over 40 periods), so there is no slow tail. The OTA's
   input in the circuit (99.7 uV and -92.5 uV) is within 7 uV of the open-loop transfer and
   accounts for 0.23 mV and 0.21 mV, and the open-loop transfer moved by at most 6 uV at 0.5 V
   over output common modes of 0.52 V to 0.60 V and input common modes 40 mV either side of
   VCMI. The shortfall left was 0.46 mV and 0.23 mV at 27 C with the ff devices, so leakage is
   not the cause, and 0.37 mV in both steps on the schematic, so neither is the extraction.

   Cause. When phi1e falls the summing nodes float while the bottom plates still track the
   input, and the charge that the reset switches leave there grows with the input. A quarter
   period after the fall the summing-node difference was +143 uV and -145 uV on the schematic,
   which is 0.33 mV of residue at a gain of (C1 + C2 + Cp) / C2 = 2.3. A deck of the mdac at
   that instant (benches/char/sampling.sp) reads +114.1, +17.5 and -80.8 uV at +0.5, 0 and
   -0.5 V of input on the extracted core at fast_hot, and +108.3, +0.1 and -108.9 uV on the
   schematic at typical. With the 1 kohm input resistors removed the schematic read -58.2 and
   +57.5 uV, so the split of the switches' charge depends on the impedance behind the bottom
   plates, which changes with the input through the input switches. It belongs to the sampling
   network and its source, so the model carries it: the characterisation reads the slope
   (sampling_slope, 1.95e-4 at fast_hot) and the model moves each summing node's start by it.
   The agreement deck also sampled for 2.5 periods, and now samples for 8.5 as the macro does.
   model_agreement at fast_hot went to 0.164 mV.

Sub-ADC threshold deck stopped at fast_hot in mismatch sample 8
   With eight samples at every corner the threshold deck stopped at fast_hot in sample 8 on
   'timestep too small' 6 ns after the strobe, in the last bisection step of cmpl, 0.4 mV from
   its trip point. The other steps of that run and the other 15 runs at slow_cold and fast_hot
   gave thresholds within -21.3 mV to +21.7 mV of +-VREF/4, and mean +- 3 sigma within -38.8 mV
   to +35.3 mV (-31.4 mV to +30.7 mV at fast_hot, with sample 8's last step taken from the run
   below), against the +-60 mV rows. The same deck with every step within 1 ns converted that
   run with the same thresholds, but then stopped in the same way in typical sample 7,
   slow_cold sample 8 and fast_hot samples 3 and 8, so the stop moves with the time steps and
   that setting was not kept. It is the divergence of Newton's iteration in a latch that
   regenerates from near balance, described under "Whole-macro run stopped in a near-balance
   decision". Fix: the deck's reltol is 5e-5 in place of 1e-4, with which all 24 runs (eight
   samples at each corner) converted and gave mean +- 3 sigma within -38.8 mV to +35.3 mV of
   +-VREF/4 (`signoff sim signoff/ikatrimadc.toml subadc_thresholds --samples 8`, 1 min 53 s on
   six cores). The tighter tolerance moves the time steps as the 1 ns steps did, so it avoids
   this stop without removing the simulator's hazard, which stands in signoff/pending
   (adc-inputs). The same tail as the SAR comparator's below, tried in the subcomp, converted
   all 24 runs only with the tighter tolerance too and moved a stop of the whole-macro bench to
   slow_cold, so the subcomp keeps its tail.

Near-balance stop traced to the simulator
   The stop of "Whole-macro run stopped in a near-balance decision" is reproduced by the
   comparator alone. `make sarcomp-stop` strobes the sarcomp at typical with its inputs 0.25 mV
   below balance, through kit resistors onto top-plate capacitors, and ngspice 45 stops with
   'timestep too small' at 1.154 us, 29 ns after the fifth strobe, within 1.5 s. Three
   behaviours of the simulator combine there.

   * ngspice's Newton loop (its NIiter routine) raises every iteration limit below 100 to
     100, so itl4 has no effect below 100. The stop deck gives the same stop, 9,144
     iterations and 184 rejected timepoints with itl4 = 5, 50 and 100. With 200 it ran on to
     24.4 us and stopped there.
   * The kit's PSP103 is an OSDI model without $limit, and the OSDI loader evaluates it at the
     last iterate. A rejected timepoint leaves that iterate in place, so every retry at an
     eighth of the step starts from it. In the earlier trace the nodes stayed within 16 V for
     14 iterations of the failing attempt, then reached 1.2 kV, 1e92 V and NaN within four
     more, and each retry began from NaN. A failed attempt that stayed finite was followed by
     a smaller step that converged.
   * The truncation error test weighs each device's charge against its own total charge, so a
     latch imbalance of a few millivolts passes unseen. In a run of the comparator alone the
     step was 4.6 ns and then 7.3 ns while the latch nodes went from 0.4 mV to 13 mV apart, and
     in the traced run the latch nodes were 122 mV apart, having more than doubled in the last
     1.9 ns, when ngspice tried a step of 3.75 ns. Newton diverges on such a step across several
     regeneration time constants.

   Further attempts on the comparator alone, none kept: a largest step of 1 ns (one of three
   300 us runs still stopped, at 233 us, and each took five minutes against about 100 s); a
   6 fF cap_cmim across latn and latp, so that the step control sees the imbalance as a
   charge (stopped at 123 us and 53 us), and the same with chgtol 1e-16 (stopped at 254 us
   with twice the timepoints); the tail of "sarcomp-tail-kick" with the long device's gate
   on vdda and a 1/0.13 um clocked switch in series (one of three runs stopped, at 113 us,
   against three of three with the present tail). A smaller step or a tighter tolerance makes
   the stop rarer at a large cost in run time, and a cell change only moves it, because every
   latch regenerates from near balance through a range that the step control cannot see.

   With the SAR DAC's scaled tracking switches (547612e), `make adc-inputs` now runs three
   sets at every corner. Sets 1 and 3 at slow_cold and set 2 at typical stopped 29 ns to 49 ns
   after a SAR strobe, and the other six runs converted within 0.994 LSB' ("Whole macro on
   further input sets"). The item stays in signoff/pending as a fault of the simulator.

Run time of the model chain and the whole-macro bench
   The run folders of the clean-clone CI run of 474cd2a hold about 180 bench-minutes. The model
   chain took 113 of them (model 72 over 12 runs, agreement 23 over 3, trim 17.5 over 9), the
   whole-macro bench 28 and the settling row 11.5. A model run at typical, beside one other
   run, took 247 s, 211 s of it in the characterisation: settling 107 s, mdac_offset 34 s,
   subadc_thresholds 17 s, sardac_caps 16 s and tracking 10 s.

   Three savings were kept. They are given as user CPU time of the deck at typical, run by hand
   two at a time on the same netlist.

   * mdac_offset keeps the last 8 of its 10 reset periods, after the bias has started: 32.6 s
     to 24.2 s. The offset moved by 1.2 uV at typical, 4.9 uV at slow_cold and 3.3 uV at
     fast_hot. The last 7 periods moved it by 8.4 uV at slow_cold, and 7 periods straight
     after the ramp by 18 uV at fast_hot, where the bias takes 1.45 us to start, so both were
     dropped. The deck runs in the offset rows and in every characterisation, about 40 times
     a CI run.
   * tracking takes a largest step of 0.1 ns in place of the 0.05 ns that its time step set:
     14.9 s to 6.3 s, and track_tau went from 1.15276 ns to 1.15246 ns. With 1 ns it moved by
     0.9 %.
   * The model bench runs the trim and the 2^17-conversion density sine at the part's own
     Delta only without mismatch, because dnl_stretch reads no sample. Samples 1 and 2 at
     typical took 221 s and 241 s against 259 s and 256 s, two runs at a time, with every
     figure that a row reads unchanged.

   The model bench at typical gave 59.337 dB and 59.294 dB of SNDR (59.337 dB and 59.300 dB
   before), a trim error of 0.00065 % and 0.00083 % (0.00048 % and 0.00083 %), the same DNL
   (0.1695 LSB) and Delta (0.01434 %), and took 216 s against 247 s.

   Not kept:

   * The settling characterisation spends 2,630 of its 3,739 timepoints in its 10 reset
     periods, but the full-scale residue after 12 periods of amplify depends on them: 499.629
     mV after all 10, 499.457 mV after the last 5, 499.269 mV after the last 3, and 499.189 mV
     after the first 2, while the remainder after 6 periods grew from 7.5 uV to 13.5 uV. With
     reltol 5e-4 it took 82 s against 119 s, and the remainder changed sign (-8.9 uV).
   * The logic's clock as a digital source (XSPICE d_source, or d_osc gated after the ramp) in
     place of the pulse source and its bridge, to drop the clock's breakpoints: in both the
     co-simulation received events behind its own time ('time reversal ... in Icarus Shim
     VPI') within the first microseconds. ngspice hands such events to the logic before it
     solves the timepoint, which can then be rejected.

   The whole-macro bench at typical (input_set=1, ngspice rusage) took 468 s of CPU for
   14,049 accepted and 3,933 rejected timepoints, 73,312 iterations and 2,587 equations, 87 %
   of it in device evaluation. A SAR period takes about 115 timepoints. 15 of them fall in
   the first 2 ns after its two clock edges, while only the clock source and the bridges
   move, 54 in the next 3 ns, where the comparator and its clock buffer switch after the
   falling edge and the DAC bits after the rising one, and 46 in the rest of the period.

SAR DAC unit below the kit's least MIM area
   The SAR DAC's units were the kit's narrowest cmim, 1.14 um square. Drawn from the PCell, every
   one of them failed MIM.f of the kit's DRC deck, since 1.2996 um2 is under its least MIM area of
   1.30 um2. Fix: the unit is 1.15 um square (1.3225 um2, 2.17 fF on the schematic), in the
   schematic and the layout alike, which makes each array 1.8 % larger.

Outer units of the drawn SAR DAC smaller than the inner ones
   In the first drawn array the top plates' TopMetal1 ended over the outermost units, 1.64 um from
   the dummy ring's own TopMetal1. The extraction gave bit 8, 44 of whose 128 units lie on the
   array's edge, 320.3 fF against 323.2 fF for all lower bits and the dummy unit together, and
   sar_dnl_model read 1.0 LSB at typical against 0.080 LSB on the schematic (`signoff sim
   signoff/ikatrimadc.toml sar --corner typical`). Solving bits 7 and 8 for their edge and inner
   units gave 2.44 fF and 2.53 fF. Cause: the TopMetal1 over an inner unit reaches over its bottom
   plate's 0.6 um Metal5 margin on all four sides and on into the gaps, and over an outer unit on
   three. Fix: the dummy ring stands 1.5 um further out than the array's pitch, so that the
   TopMetal1 can reach 1.2 um beyond the outer plates, as far as it reaches between units. With
   the final drawing bit 8 is 322.61 fF against 322.70 fF for the rest, and sar_dnl_model reads
   0.325 LSB.

Metal5 mesh around the SAR DAC's plates loaded the amplifier
   A first fix of the outer units surrounded every plate with a vssa Metal5 mesh at 0.21 um. It
   evened the units, but the extraction then held 627 fF from each side's bottom plates to vssa
   against 66 fF without it, and while the SAR tracks that load hangs on the residue. The
   stability deck on the extracted core and sardac gave 56.1 deg at typical. Metal4 strips over
   the tracks in the column gaps alone still added 70 fF and cost 0.75 deg. Fix: no mesh and no
   strips. The bottom-plate tracks sit on the plates' middle slots for the smallest bits, whose
   units would otherwise gain most from the fringe through the gaps between rows.

Top plates of the drawn SAR DAC coupled unequally to the switch drives
   With the top-plate switches among the shared drivers, the whole-macro bench at typical
   converted every input 1.8 LSB to 3.2 LSB high (`signoff sim signoff/ikatrimadc.toml adc
   --corner typical`), with the residues right. The extraction showed topp 1.22 fF to ton against 0.12 fF for topn, and 1.02 fF and
   0.38 fF to trkebuf, because both top plates came down beside the shared drivers, at different
   places in a slice that is not symmetric. ton falls after the top plates are let go, so the
   difference lands on the comparator as an offset. Fix: the top-plate switches sit in a slice of
   their own, mirrored about the axis, with the top plates' spines 10 um either side of it and the
   gate lines on the axis. The couplings are then 0.384 fF and 0.386 fF to trkeb, 0.058 fF and
   0.060 fF to trkebuf, and none to ton.

Stability deck's operating point on the extracted SAR DAC
   With some drawings of the sardac the stability deck's gmin and source stepping failed, at
   typical or slow_cold, and the transient operating point that followed ran for over 8 minutes
   without an end, while with others it converged. The deck's servos hang on 1 Tohm resistors
   and 1 F capacitors. Fix: `.option rshunt=1e12`, as the other decks have. The operating point
   then converges at every corner.

Phase margin at fast_hot with the drawn SAR DAC
   With the extracted core and the extracted sardac the stability deck gave a differential phase
   margin of 61.7 deg at typical, 66.6 deg at slow_cold and 59.6 deg at fast_hot, against 63.9,
   68.5 and 61.9 deg with the schematic sardac (`signoff sim signoff/ikatrimadc.toml stb --corner
   typical,slow_cold,fast_hot`). While the SAR tracks, each of its units hangs on the residue
   with 2.52 fF of extracted capacitance against 2.17 fF on the schematic, since the top plates'
   TopMetal1 also covers the bottom plates' 0.6 um Metal5 margins, and the bottom plates add about
   67 fF a side to ground. That is some 150 fF a side more than the schematic carried. Moving the
   residue lane away from the tonb lane and dropping the shield strips recovered 0.9 deg at
   typical. TopMetal1 strips 1.64 um wide along the rows, at a row pitch of 3.3 um, in place of
   the sheet cut each unit's extra capacitance from 0.35 fF to 0.25 fF, about 24 fF a side, and
   left bit 8 0.68 fF short of the lower bits, so they were not kept.

   The fix is in the amplifier. Its rppd nulling resistors went from 13 kohm (w=0.5u l=25u b=0)
   to 26 kohm (w=0.5u l=25u b=1), which moves the zero into the left half-plane onto the output
   pole. On the schematic at fast_hot, lengths of 25 um, 35 um and 50 um in one strip gave
   63.8 deg, 67.6 deg and 73.1 deg at a unity-gain frequency of 4.69 MHz to 4.82 MHz, so the pole
   of the resistor with the first stage's output capacitance does not take back what the zero
   gives. The resistors are drawn folded once in the old footprint, with both heads at the inner
   end. xp and xn take the lower heads, and the upper heads reach the Miller capacitors' top
   plates on TopMetal1 at 2 um from the axis. With every drawn cell extracted the differential
   margin is now 71.0 deg at typical, 76.8 deg at slow_cold and 68.2 deg at fast_hot (76.0,
   81.6 and 73.4 deg on the schematic), and the common-mode margin 82.5, 84.9 and 82.9 deg. At
   fast_hot the extracted OTA gain stays at 74.9 dB and the residue settles within 0.0144 mV.

SAR comparator offset deck stopped at fast_hot with the new tail
   In the clean-clone CI run of 4b6f0d6 the offset deck of the sarcomp, with the tail of "SAR
   comparator tail kicked above the supply", stopped on 'timestep too small' at fast_hot in
   sample 1, 62 ns after its strobe, in a bisection step near the trip point. Fix: reltol 5e-5
   in place of 1e-4, as in the threshold deck, with which all 24 runs converted (`signoff sim
   signoff/ikatrimadc.toml sarcomp_offset --samples 8`, three corners) and the offset's mean
   +- 3 sigma stayed within -3.50 mV to +2.49 mV. It avoids this stop and does not remove the
   simulator's hazard.

Characterisation figure split by a note of ngspice
   In the same run the model and trim benches failed at typical in sample 2 with 'ota_gain: no
   transfer_vid_uv9', although the deck had printed it: the operating point at that level took
   dynamic gmin stepping, and ngspice's note of it on stderr landed inside the echoed line on
   stdout, which shared run.log. Fix: the characterisation writes stderr to run.err, reads the
   figures from run.log alone and searches both for errors.

Whole-macro run at typical stopped with the drawn SAR DAC
   With the extracted sardac the whole-macro bench at typical stopped on 'timestep too small' in
   three of four drawings (at 5.91 us, 31.77 us and, with the final one, 15.77 us), with ngspice
   naming vrefp or no node, while the same deck at fast_hot converted within 0.684 LSB in 7 min
   14 s. With the sardac's schematic in its place and all else the same, the deck at typical
   converted within 0.834 LSB in 6 min 55 s. The final stop is no latch decision: the last SAR
   strobe lies 1.89 us before it. It falls at the end of tracking, 15 ns after trk, as trkd has
   fallen to 0.57 V and refon has risen to 0.52 V, which turns every bit's reference switches on
   at once. Run by hand on the same deck, with the extraction's 1,401 parasitic capacitors left
   out of the sardac (its cmim units and transistors kept) the run converted within 0.685 LSB,
   and with only its 279 capacitors under 10 aF left out it stopped at 31.77 us, again 15 ns
   after trk fell. The stop thus comes with the extracted parasitics at the turn-on of the
   reference switches. Each bit's interlock (the NAND and NOR that wait for each other's
   switch to open) is a loop with positive gain, so the turn-on is a regeneration like the
   comparator's, and the delay's slow edge left every interlock crossing at once. Two changes
   followed. The delay line's output is squared by two minimum inverters before the interlock
   gates (layout and schematic), and the SAR comparator's tail was mended (above). With the
   comparator's tail alone, and with both, the deck converted at every corner (0.831, 0.327 and
   1.233 LSB at typical, slow_cold and fast_hot with both, three runs side by side in 10 min).
   Without the comparator's tail fix the deck stopped at typical at 9.92 us (unsquared) or at
   slow_cold at 23.77 us (squared), and with the same tail in the subcomp as well it stopped at
   slow_cold at 23.77 us in both drawings. The stop is the simulator's hazard of
   "Near-balance stop traced to the simulator" met in another regenerating loop; these changes
   avoid it on the bench's own inputs and do not remove it.

Trim accuracy with the drawn SAR DAC
   The clean-clone CI run of 77483d8, the first with the SAR DAC's extraction in every deck and
   characterisation to run every row, ended SIGNOFF FAIL on ikatrimadc after 33 min 28 s:
   trim_accuracy read up to 0.0344 % at slow_cold in sample 2 (9 values from 0.00017 % to
   0.0344 %, 2 over the 0.02 % limit) and trim_error_forced up to 0.0469 % (11 of 18 over).
   Every other configuration ended SIGNOFF PASS, and the whole-macro bench took 11 min 1 s and
   11 min 13 s at typical and slow_cold under that run's load. The extracted array's units are
   2.52 fF against 2.17 fF and bits 6 and 7 fall 0.37 fF short of their binary weight
   (sar_dnl_model 0.325 LSB against 0.080 LSB on the schematic). The trim row was met before
   the SAR DAC's extraction entered the decks, so it was not put in signoff/pending. The cause
   was traced to the array's unequal units and mended in the layout (SAR DAC units coupled
   unequally to the top plate). In the clean-clone CI run of f974ba3 trim_accuracy read up to
   0.0047 % and trim_error_forced up to 0.0137 %.

CI over 30 minutes with the drawn SAR DAC
   The clean-clone CI run of 77483d8 took 33 min 28 s. Its run folders show where the model
   chain's time went: each of the 12 model runs characterised every block (about 6 to 9 min
   under load, of which the settling deck took 150 s to 230 s), each of the 9 trim runs
   repeated the same steps of its own corner and sample but three (110 s to 160 s), and each of
   the 3 agreement runs repeated the nominal run's steps but two (about 160 s). The settling
   remainder spread by under 6e-6 of the step across the samples of a corner (for example
   -1.29e-5 to -1.89e-5 at fast_hot), under 0.01 LSB. Fix: every characterisation step is kept
   under the hash of the deck that it simulates (header, cells and bench, comments left out),
   so that the benches of one corner and sample run each step once between them, and a run
   that finds a step held by another takes it up after its other steps. The settling deck runs
   once a corner on the circuit without mismatch, and every sample of that corner reads it. A
   trim run at typical then took 2 min 16 s with its own steps and 17 s when it found them
   kept (`signoff sim signoff/ikatrimadc.toml trim --corner typical`, twice). The same run's
   folders show the other steps whose spread over the samples is too small to move a figure:
   the sampling slope by 5 % of about 2e-4 (1e-5 of gain), the summing nodes' parasitics by
   2 % of 66 fF (which meet only the OTA's finite gain), the tracking time constant by 0.1 %,
   and the OTA's and comparator's noise estimates by 0.5 % and 5 %. Those steps (about 105 s
   of each sample's run) also run once a corner without mismatch.

   The clean-clone CI run of f974ba3, with these savings, the SAR DAC's gap shield and the
   whole-macro bench in four parts at reltol 1e-4, ended SIGNOFF PASS on all five
   configurations after 32 min 10 s (230 CPU-minutes of user time). The model, trim and
   agreement benches took 63, 5 and 32 run-minutes against 95, 20 and 30 in the run of
   77483d8, but the whole-macro bench's parts doubled its CPU, and under that load it took
   12.6, 13.3 and 11.6 min a corner and the agreement bench 10.4 to 10.8 min. The run is bound
   by CPU throughout, so the 30-minute and 10-minute aims remain open. Left to try: the mdac
   configuration's own row runs the 5-minute settling deck that ikatrimadc also runs, where a
   short row on the cell alone would do, and the agreement and settling decks (about 60
   run-minutes) have not been profiled.

SAR DAC units coupled unequally to the top plate
   With the drawn array's extraction the trim estimate missed its limit ("Trim accuracy with the
   drawn SAR DAC"). On the model, the same parameter set trimmed to 0.0003 % with ideal binary
   SAR weights, to 0.0297 % with the extraction's systematic bit ratios alone and to 0.0056 %
   with its random mismatch alone, so the systematic weights were the fault. The sardac_caps
   deck on the typical extraction gave 2.5204 fF a unit for bit 8, 2.5182 fF for bits 7 and 6,
   2.5280 fF for bit 5, 2.5415 fF for bit 4 and 2.5190 fF to 2.5261 fF for bits 3 to 0, and the
   sar bench read dnl_lsb = 0.3254 at code 879. The excess sat in the extraction's
   bottom-to-top capacitance (0.3504 fF a unit for bits 7 and 6, 0.3737 fF for bit 4). The
   Metal3 bottom-plate tracks saw the top plates' TopMetal1 through the 0.85 um gaps between
   the Metal5 plates, most where a track ran flush with a plate's edge (bit 5) or 0.47 um from
   it (bit 4), and a track that crosses many gaps for few units (bits 2, 1 and 0) adds its
   crossings to those units. Fix: a vssa shield on Metal4 under every gap inside the ring, each
   column strip tied to the ring's Metal5 at both ends, with the tracks moved to 0.355 um from
   the plate's edge at 0.41 um pitch so that their via pads clear it. With the shield alone,
   bit 8 came out 0.0023 fF a unit heavy and the sar bench read 0.2793 LSB at code 751. An
   extraction of the array with every plate left on a net of its own showed the cause. Each
   plate edge that faces the ring took 9.2 aF more than an inner edge, because the TopMetal1
   sheet overhung the outer plates by 1.2 um against a 0.85 um gap inside, and bit 8 holds
   most of the outer units. The overhang is now one gap (0.85 um) and the outer shield strips
   are as wide, after which every plate but the exit unit (20 aF more) read the same. At
   typical the units are 2.4869 fF for bits 8 to 6 and 2.4854 fF to 2.4864 fF for bits 5 to 0,
   the sar bench reads dnl_lsb = 0.0763 at code 470 (0.080 on the schematic), sar_ctop_p is
   73.7 fF (59.1 fF before, 24 fF on the schematic) and the top-plate attenuation k is 0.8963
   (0.9161 before). At slow_cold over 3 samples trim.delta_error_pct reads 0.00108 % to
   0.00472 % (0.0344 % before), and the model bench's trim_error_pct 0.00365 % to 0.0138 %.
   The shield adds bottom-plate capacitance to fixed nets, 299 fF a side against 105 fF, which
   the residue drives while tracking. The stability deck's differential phase margin at
   fast_hot fell from 68.2 deg to 65.8 deg (68.6 deg at typical), and the residue settles
   within 0.0138 mV at fast_hot. Row strips on Metal3 in place of Metal4 lowered that load only
   to 291 fF and strips narrower than the gap let the crossings see TopMetal1 again, so neither
   was kept. Bits 5 to 3 remain 1.4 aF a unit lighter than bits 8 to 6, from the tracks under
   the plates, which was left.

Magic joined Via3 cuts at the least track pitch
   With the five tracks of rows 7 and 8 at 0.41 um pitch, their Via3 cuts at the turn under the
   ring, one above the other, made Magic's extraction join the five small bits of each side
   into one net (LVS: 10 cap_cmim in the layout against 20 in the schematic), while KLayout's
   connectivity of the same GDS kept them apart, and at 0.415 um pitch LVS passed. Fix: the
   turns of the odd slots sit 0.48 um further out.

SAR decisions at reltol 5e-4
   With the gap shield in the SAR DAC the whole-macro bench at typical (two parts, reltol 5e-4)
   converted +490 mV to 981.5 against 982.5 before, and the largest code error rose from 0.831
   to 1.209 LSB', over the 1 LSB row. The top plates, saved in a run of the second part by hand,
   showed why. Their differential voltage before each strobe followed the charge model with the
   extracted capacitances within 0.33 mV, yet the comparator decided 0 at +0.785 mV in that
   conversion and 1 at -0.78 mV in another. The comparator alone, strobed after a first
   decision of either sign, showed no such memory (trip point +-0.02 mV after +-4 mV, reltol
   5e-5). At reltol 5e-4 ngspice accepts an iterate within 0.3 mV of the plates' 0.6 V, and the
   floating plates keep that error. With the same part at reltol 1e-4 the code came out at
   982.5 again (0.21 LSB' from the ideal code), and at 2e-4 another code still moved by one
   LSB'. Before the shield the SAR DAC's unequal weights had shifted these codes the other way,
   which hid it. Fix: the whole-macro deck runs at reltol 1e-4. At 2e-4 the first part at
   typical stopped on 'timestep too small' (trouble with node vrefp) 19 ns after a strobe, and
   at 5e-4 the first part at slow_cold stopped at 13.17 us. At 1e-4 the bench in four parts
   stopped once in the twelve runs of the three corners with a largest step of 20 ns (typical,
   part 3, 13.65 us, 25 ns after a strobe), once with 10 ns (typical, part 2, 9.92 us, 46 ns
   after the last strobe) and once with 5 ns (typical, part 1, 8.16 us), and at 7e-5 with 20 ns
   the first part at slow_cold stopped at 5.92 us, at the end of tracking. With 15 ns all
   twelve converted, with largest code errors of 0.316, 0.675 and 0.316 LSB' at typical,
   slow_cold and fast_hot (runs by hand of the bench's own part decks, 24 runs side by side),
   and the deck keeps that step. This is the simulator's hazard of "Near-balance stop traced
   to the simulator": these settings avoid it on the bench's own inputs and do not remove it.
   `make adc-inputs` with the same settings on the cells of f974ba3 stopped in two of its nine
   runs, set 1 at fast_hot in part 1 at 9.42 us (47 ns after the seventh strobe of its first
   conversion) and set 2 at typical in part 0 at 3.93 us, in the reset phase, and the other
   seven converted within 0.641 LSB' (doc/adc_inputs.rst).
