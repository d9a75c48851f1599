sar comparator input-referred noise

* an estimate from .noise: the comparator is linearised at its balanced point with clk high,
* where regeneration starts, and the input-referred density is integrated from the bin width
* of a 2^14-sample record up to 1/(2 tint), the noise bandwidth of integrating over tint. tint
* runs from the clk edge until the latch common mode has fallen 0.3 V, when the latch pmos
* turn on, and comes from a transient of the same cell.

.include spice/sarcomp.spice

* With the trapezoidal method the transient stopped on 'timestep too small' 0.2 ns after its
* start at ff, 1.32 V, 85 C and wcs capacitors.
.option sparse method=gear

vdd vdda 0 {vdd}
vss vssa 0 0

* clk high for the operating point, one strobe in the transient, which starts from its own
* operating point with clk low
.param clkdc={vdd}
vclk clk 0 dc {clkdc} pulse(0 {vdd} 10n 1n 1n {0.5/fclk-1n} {1/fclk})

* inputs at vcm from the top plates' own source, modelled as ideal because their kT/C is budgeted apart
* vbal is the input difference that balances the latch, found below for each mismatch sample
.param vbal=0
vcm inn 0 {vcm}
vdiff inp inn dc {vbal} ac 1 pwl(0 {vbal+0.5m} 1u {vbal+0.5m})

xdut inp inn clk outp vdda vssa sarcomp
xload outp vssa cparasitic c=5f

.nodeset v(xdut.latn)={0.7*vdd} v(xdut.latp)={0.7*vdd}

.csparam supply = {vdd}
.csparam fmin = {fclk/16/16384}

.control
* balance search
* A sample's offset unbalances the latch at vdiff = 0. A secant search on the latch difference
* in the operating point finds the balancing input, and alterparam with reset keeps the
* sample's mismatch. Eight steps reach well under 1 uV from any offset of a few mV.
set x0 = 0
set x1 = 1e-3
op
let d = v(xdut.latn) - v(xdut.latp)
set d0 = "$&d"
alterparam vbal = $x1
reset
op
let d = v(xdut.latn) - v(xdut.latp)
set d1 = "$&d"
repeat 8
  let step = $d1 - $d0
  if abs(step) > 1e-12
    let x2 = $x1 - $d1 * ($x1 - $x0) / step
    set x0 = $x1
    set d0 = $d1
    set x1 = "$&x2"
    alterparam vbal = $x1
    reset
    op
    let d = v(xdut.latn) - v(xdut.latp)
    set d1 = "$&d"
  end
end
let balance_mv = $x1 * 1e3
print balance_mv

* integration time
alterparam clkdc = 0
reset
tran 0.05n 120n
let latcm = (v(xdut.latn) + v(xdut.latp))/2
let half = supply/2
let level = supply - 0.3
meas tran tint trig v(clk) val=$&half rise=1 targ latcm val=$&level fall=1
let tint_ns = tint*1e9
print tint_ns
let fmax = 1/(2*tint)
set fstart = "$&fmin"
set fstop = "$&fmax"

* noise at the balanced point
alterparam clkdc = $&supply
reset
op
let imbalance = abs(v(xdut.latn) - v(xdut.latp))
if imbalance > 1e-4
  echo "error: the latch settled off balance, so no noise figure"
  quit 1
end

noise v(xdut.latp,xdut.latn) vdiff dec 20 $fstart $fstop
let vn_mv = inoise_total*1e3
print vn_mv
.endc

.end
