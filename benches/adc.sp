ikatrimadc whole macro with its logic: supply ramp, reset, eight dc inputs, cfcs modes a and b

.include spice/ikatrimadc.spice

* Without gear, the 1 Tohm node shunts and the tighter reltol, the conversions stop on 'timestep
* too small' in a comparator's regeneration. The shunts leak 1 pA per volt. ngspice lowers the
* truncation tolerance to 1 once xspice devices are present, which tripled the timepoints and
* still stopped at the sub-adc reset, so xtrtol puts back the usual 7. At reltol 5e-4 the
* floating top plates of the sar dac converge to only about 0.3 mV, and decisions within 0.8 mV
* of the trip point came out either way, so reltol is 1e-4 (design notes). With it, a largest
* step of 20 ns or 10 ns stopped one of the twelve runs of the three corners on 'timestep too
* small' just after a sar strobe, and 15 ns converts all twelve.
.option method=gear rshunt=1e12 reltol=1e-4 xtrtol=7

* timing
.param tclk={1/fclk}
.param tframe={16*tclk}
.param tramp=1u
.param trst={tramp+8.75*tclk}
.param tfirst={tramp+20*tclk}

* Each input is converted per_input times, the cfcs mode alternating from one conversion to
* the next: 1 gives eight conversions, 2 converts every input in both modes.
.param per_input=1

* The bench runs as parts side by side (benches/adc_run.py), each from its own supply ramp and
* reset: with four, inputs 0 and 1, 2 and 3, 4 and 5, and 6 and 7. With parts=1 one run
* converts all eight, and part 0 follows it exactly up to its end.
.param parts=1
.param part=0
.param per_part={ceil(8/parts)}
.param first={part*per_part}
.param inputs={min(per_part, 8-first)}
.param conversions={inputs*per_input}
.param tlast={tfirst+conversions*tframe}
.param tstop={tlast+3*tclk}

* inputs: the bench's own set; with input_set=1 a second set with four inputs within 3.5 mV of
* the sub-adc thresholds (+-125 mV); with input_set=2 a third set beside those thresholds and on
* the sar's major carries (s = 128, 256 and 384 at -383, -250, 0, +250 and +384 mV); with
* input_set=3 a fourth set within 0.3 mV of the sar's further carries (s = 64, 192, 288, 320
* and 448) in every sub-adc decision
.param input_set=0
.param vin0={input_set > 2.5 ? -0.4498 : input_set > 1.5 ? -0.3828 : input_set > 0.5 ? -0.4613 : -0.49}
.param vin1={input_set > 2.5 ? -0.3166 : input_set > 1.5 ? -0.2495 : input_set > 0.5 ? -0.1279 : -0.14}
.param vin2={input_set > 2.5 ? -0.1833 : input_set > 1.5 ? -0.1262 : input_set > 0.5 ? -0.1218 : -0.11}
.param vin3={input_set > 2.5 ? -0.0668 : input_set > 1.5 ? 0.0006 : input_set > 0.5 ? -0.0377 : 0.0123}
.param vin4={input_set > 2.5 ? 0.0333 : input_set > 1.5 ? 0.0009 : input_set > 0.5 ? 0.0581 : 0.11}
.param vin5={input_set > 2.5 ? 0.0669 : input_set > 1.5 ? 0.1244 : input_set > 0.5 ? 0.1223 : 0.14}
.param vin6={input_set > 2.5 ? 0.1834 : input_set > 1.5 ? 0.2506 : input_set > 0.5 ? 0.1281 : 0.30}
.param vin7={input_set > 2.5 ? 0.4501 : input_set > 1.5 ? 0.3839 : input_set > 0.5 ? 0.4127 : 0.49}

* the inputs of this part in the order applied, the last one held beyond the set's end
.func pick(i) {i < 0.5 ? vin0 : i < 1.5 ? vin1 : i < 2.5 ? vin2 : i < 3.5 ? vin3 : i < 4.5 ? vin4
+ : i < 5.5 ? vin5 : i < 6.5 ? vin6 : vin7}
.param u0={pick(first)}
.param u1={pick(first+1)}
.param u2={pick(first+2)}
.param u3={pick(first+3)}
.param u4={pick(first+4)}
.param u5={pick(first+5)}
.param u6={pick(first+6)}
.param u7={pick(first+7)}

* Input i is applied 13 periods before the frame of its first conversion starts, in the amplify
* phase of the conversion before, so it has settled long before its sampling phase at 7.5.
.param tin1={tfirst+1*per_input*tframe-13*tclk}
.param tin2={tfirst+2*per_input*tframe-13*tclk}
.param tin3={tfirst+3*per_input*tframe-13*tclk}
.param tin4={tfirst+4*per_input*tframe-13*tclk}
.param tin5={tfirst+5*per_input*tframe-13*tclk}
.param tin6={tfirst+6*per_input*tframe-13*tclk}
.param tin7={tfirst+7*per_input*tframe-13*tclk}
.param tedge=10n

* supplies
vvdda vdda 0 pwl(0 0 {tramp} {vdd})
* vddd has no load here because the logic runs as rtl; its bridges swing to {vddd}
vvddd vddd 0 pwl(0 0 {tramp} {vddd})

* reference and common mode through 50 ohm
vvrefp vrefp_source 0 pwl(0 0 {tramp} {vrefp})
vvrefn vrefn_source 0 pwl(0 0 {tramp} {vrefn})
vvcm vcm_source 0 pwl(0 0 {tramp} {vcm})
rvrefp vrefp_source vrefp 50
rvrefn vrefn_source vrefn 50
rvcm vcm_source vcm 50

* differential input through 1 kohm a side
vvinp vinp_source 0 pwl(0 0 {tramp} {vcm+u0/2}
+ {tin1} {vcm+u0/2} {tin1+tedge} {vcm+u1/2} {tin2} {vcm+u1/2} {tin2+tedge} {vcm+u2/2}
+ {tin3} {vcm+u2/2} {tin3+tedge} {vcm+u3/2} {tin4} {vcm+u3/2} {tin4+tedge} {vcm+u4/2}
+ {tin5} {vcm+u4/2} {tin5+tedge} {vcm+u5/2} {tin6} {vcm+u5/2} {tin6+tedge} {vcm+u6/2}
+ {tin7} {vcm+u6/2} {tin7+tedge} {vcm+u7/2})
vvinn vinn_source 0 pwl(0 0 {tramp} {vcm-u0/2}
+ {tin1} {vcm-u0/2} {tin1+tedge} {vcm-u1/2} {tin2} {vcm-u1/2} {tin2+tedge} {vcm-u2/2}
+ {tin3} {vcm-u2/2} {tin3+tedge} {vcm-u3/2} {tin4} {vcm-u3/2} {tin4+tedge} {vcm-u4/2}
+ {tin5} {vcm-u4/2} {tin5+tedge} {vcm-u5/2} {tin6} {vcm-u5/2} {tin6+tedge} {vcm-u6/2}
+ {tin7} {vcm-u6/2} {tin7+tedge} {vcm-u7/2})
rvinp vinp_source vinp 1k
rvinn vinn_source vinn 1k

* clock from the end of the ramp, reset released 8.75 periods later, mode b in odd conversions
vclk clk 0 pulse(0 {vddd} {tramp} 1n 1n {tclk/2-1n} {tclk})
vrst_n rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})
vmode_b mode_b 0 pulse(0 {vddd} {tfirst+tframe-13*tclk} 1n 1n {tframe-1n} {2*tframe})

* logic: trim_mode and delta_trim low
ain [clk rst_n 0 mode_b 0 0 0 0 0 0 0 0 0 0 cmph cmpl cmpo]
+ [d_clk d_rst_n d_trim_mode d_mode_b d_delta9 d_delta8 d_delta7 d_delta6 d_delta5 d_delta4
+ d_delta3 d_delta2 d_delta1 d_delta0 d_cmph d_cmpl d_cmpo] to_logic
alogic [d_clk d_rst_n d_trim_mode d_mode_b d_delta9 d_delta8 d_delta7 d_delta6 d_delta5 d_delta4
+ d_delta3 d_delta2 d_delta1 d_delta0 d_cmph d_cmpl d_cmpo]
+ [d_phi1 d_phi1e d_phi2 d_dp d_dn d_modeb d_trk d_trke d_dac8 d_dac7 d_dac6 d_dac5 d_dac4
+ d_dac3 d_dac2 d_dac1 d_dac0 d_subclk d_sarclk d_dout11 d_dout10 d_dout9 d_dout8 d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_test_out] rtl
aout [d_phi1 d_phi1e d_phi2 d_dp d_dn d_modeb d_trk d_trke d_dac8 d_dac7 d_dac6 d_dac5 d_dac4
+ d_dac3 d_dac2 d_dac1 d_dac0 d_subclk d_sarclk d_dout11 d_dout10 d_dout9 d_dout8 d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_test_out]
+ [phi1 phi1e phi2 dp dn modeb trk trke dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 subclk
+ sarclk dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ test_out] from_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model from_logic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ikatrimadc_cosim.vvp"]

xadc vinp vinn vrefp vrefn vcm phi1 phi1e phi2 dp dn modeb trk trke
+ dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 subclk sarclk cmph cmpl cmpo vdda 0 ikatrimadc

.save v(xadc.resp) v(xadc.resn) v(trke) v(dvalid) v(test_out) i(vvdda) v(vrefp) v(vrefn)
+ v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0)
.save i(vvrefp) i(vvrefn) i(vvcm) i(vvinp) i(vvinn)

.csparam half={vddd/2}
.csparam trst={trst}
.csparam tfirst={tfirst}
.csparam tlast={tlast}
.csparam tstop={tstop}
.csparam per_input={per_input}
.csparam conversions={conversions}
.csparam first={first}
.csparam vin0={vin0}
.csparam vin1={vin1}
.csparam vin2={vin2}
.csparam vin3={vin3}
.csparam vin4={vin4}
.csparam vin5={vin5}
.csparam vin6={vin6}
.csparam vin7={vin7}
.csparam tclk={tclk}
.csparam tframe={tframe}

.control
tran 1n $&tstop 0 15n uic

* no figures from a run that stopped short
let end_time = time[length(time) - 1]
if end_time < tstop - 1n
  echo "adc: the transient stopped at $&end_time s"
  quit 1
end

let residue_v = v(xadc.resp) - v(xadc.resn)
let common_mode = (v(xadc.resp) + v(xadc.resn)) / 2
let vref_pins = v(vrefp) - v(vrefn)
let code = (v(dout11) gt half) * 2048 + (v(dout10) gt half) * 1024 + (v(dout9) gt half) * 512
+ + (v(dout8) gt half) * 256 + (v(dout7) gt half) * 128 + (v(dout6) gt half) * 64
+ + (v(dout5) gt half) * 32 + (v(dout4) gt half) * 16 + (v(dout3) gt half) * 8
+ + (v(dout2) gt half) * 4 + (v(dout1) gt half) * 2 + (v(dout0) gt half)

* A failed measure keeps its old value, so each starts from 1e30 and a line is printed only
* from fresh values; a missing line fails the post script.
* the common mode after reset, taken as the first sampling phase ends, before the first amplify
let cm_reset = 1e30
meas tran cm_reset find common_mode at=$&tfirst > /dev/null
if cm_reset < 1e29
  echo "cm_reset_v = $&cm_reset"
end

let idd = 1e30
meas tran idd avg i(vvdda) from=$&tfirst to=$&tlast > /dev/null
if idd < 1e29
  let idd_ua = -1e6 * idd
  echo "idd_ua = $&idd_ua"
end

let vin_list = vector(8)
let vin_list[0] = vin0
let vin_list[1] = vin1
let vin_list[2] = vin2
let vin_list[3] = vin3
let vin_list[4] = vin4
let vin_list[5] = vin5
let vin_list[6] = vin6
let vin_list[7] = vin7

* Conversion k: residue at the (k+1)th fall of trke, code and mode (test_out) at the (k+1)th
* fall of dvalid.
let k = 0
while k < conversions
  let vin = vin_list[first + floor(k / per_input)]
  let index = first * per_input + k
  let n = k + 1
  let residue = 1e30
  let read_time = 1e30
  let dout = 1e30
  let mode_b = 1e30
  meas tran residue find residue_v when v(trke)=$&half fall=$&n > /dev/null
  meas tran read_time when v(dvalid)=$&half fall=$&n > /dev/null
  if read_time < 1e29
    meas tran dout find code at=$&read_time > /dev/null
    meas tran mode_b find v(test_out) at=$&read_time > /dev/null
  end
  if (residue < 1e29) & (dout < 1e29) & (mode_b < 1e29)
    if mode_b < half
      echo "conversion $&index A $&vin $&dout $&residue"
    else
      echo "conversion $&index B $&vin $&dout $&residue"
    end
  end
  let k = k + 1
end

let vref = 1e30
meas tran vref avg vref_pins from=$&tfirst to=$&tlast > /dev/null
if vref < 1e29
  echo "vref_v = $&vref"
end

* loads, each source's own current: the pins' means over whole conversions, and each input's
* net charge and charge moved while it is held for one conversion. The first conversion's
* window of a part starts in reset, so it is left out.
foreach pin vrefp vrefn vcm
  let mean = 1e30
  meas tran mean avg i(v$pin) from=$&tfirst to=$&tlast > /dev/null
  if mean < 1e29
    echo "load $pin $&mean"
  end
end
let moved_p = abs(i(vvinp))
let moved_n = abs(i(vvinn))
let k = 1
while k < conversions
  let window_start = tfirst + k * tframe - 13 * tclk
  let window_end = window_start + tframe
  let net_p = 1e30
  let net_n = 1e30
  let gross_p = 1e30
  let gross_n = 1e30
  meas tran net_p integ i(vvinp) from=$&window_start to=$&window_end > /dev/null
  meas tran net_n integ i(vvinn) from=$&window_start to=$&window_end > /dev/null
  meas tran gross_p integ moved_p from=$&window_start to=$&window_end > /dev/null
  meas tran gross_n integ moved_n from=$&window_start to=$&window_end > /dev/null
  if (net_p < 1e29) & (net_n < 1e29) & (gross_p < 1e29) & (gross_n < 1e29)
    let index = first * per_input + k
    echo "input_charge $&index $&net_p $&net_n $&gross_p $&gross_n"
  end
  let k = k + 1
end
.endc

.end
