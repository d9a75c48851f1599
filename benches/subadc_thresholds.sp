sub-adc thresholds with real strobes

.include spice/subcomp.spice
.include spice/subadc.spice

vdd vdda 0 {vdd}
vss vssa 0 0

* references through 50 ohm
vrp vrp0 0 {vrefp}
vrn vrn0 0 {vrefn}
rrp vrp0 vrefp 50
rrn vrn0 vrefn 50

* input through 1 kohm a side. in phi1, when the sub-adc strobes, each input also carries c1 and c2
* of the mdac, 500 fF, and about 30 fF of wiring
.param vin=0
vinp inp0 0 {vcm+vin/2}
vinn inn0 0 {vcm-vin/2}
rinp inp0 vinp 1k
rinn inn0 vinn 1k
xcsp vinp vssa cap_cmim w=18.2u l=18.2u
xcsn vinn vssa cap_cmim w=18.2u l=18.2u
xwinp vinp vssa cparasitic c=30f
xwinn vinn vssa cparasitic c=30f

* one strobe as from the logic's bridge, 1 ns edges, rising at 125 ns
vclk clk 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})

xdut vinp vinn vrefp vrefn clk cmph cmpl vdda vssa subadc
xloadh cmph vssa cparasitic c=5f
xloadl cmpl vssa cparasitic c=5f

.csparam supply = {vdd}
.csparam quarter = {(vrefp-vrefn)/4}
.csparam tread = {1/fclk-10n}
.csparam tstop = {1/fclk}

* Without gear and the tighter reltol, a decision near the threshold follows the time step (the
* sub-adc threshold moved by up to 8 mV between steps of 1 ns and 5 ns). Without the 1 Tohm node
* shunts a strobe close to the trip point can stop on 'timestep too small'.
.option method=gear reltol=5e-5 rshunt=1e12

.control
* each threshold by bisection
* Each step is a transient of one strobe at one input, and the decision is read just before clk
* falls. The bounds, 100 mV either side of the ideal threshold, must give opposite
* decisions.
set center = "$&quarter"
foreach side h l
  let bound = $center - 0.1
  set lo = "$&bound"
  let bound = $center + 0.1
  set hi = "$&bound"
  alterparam vin = $lo
  reset
  tran 2n $&tstop
  meas tran out_lo find v(cmp$side) at = $&tread
  set out_lo = "$&out_lo"
  alterparam vin = $hi
  reset
  tran 2n $&tstop
  meas tran out_hi find v(cmp$side) at = $&tread
  if $out_lo > supply/2 or out_hi < supply/2
    echo "error: cmp$side has no threshold within 100 mV of its ideal one"
    quit 1
  end
  repeat 9
    let mid = ($lo + $hi) / 2
    set x = "$&mid"
    alterparam vin = $x
    reset
    tran 2n $&tstop
    meas tran out find v(cmp$side) at = $&tread
    if out > supply/2
      set hi = $x
    else
      set lo = $x
    end
  end
  let found = ($lo + $hi) / 2
  set threshold_$side = "$&found"
  let center = -$center
  set center = "$&center"
end

* thresholds and their errors against +-vref/4, in mV of vin
let threshold_high_mv = $threshold_h * 1e3
let threshold_low_mv = $threshold_l * 1e3
let error_high_mv = threshold_high_mv - quarter * 1e3
let error_low_mv = threshold_low_mv + quarter * 1e3
echo "threshold_high_mv = $&threshold_high_mv"
echo "threshold_low_mv = $&threshold_low_mv"
echo "error_high_mv = $&error_high_mv"
echo "error_low_mv = $&error_low_mv"
.endc

.end
