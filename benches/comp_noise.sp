sar comparator input-referred noise

* an estimate from .noise: the comparator is linearised at its balanced point with clk high,
* where regeneration starts, and the input-referred density is integrated from the bin width
* of a 2^14-sample record up to 1/(2 tint), the noise bandwidth of integrating over tint. tint
* runs from the clk edge until the latch common mode has fallen 0.3 V, when the latch pmos
* turn on, and comes from a transient of the same cell.

.include spice/sarcomp.spice

.option sparse

vdd vdda 0 {vdd}
vss vssa 0 0

* clk high for the operating point, one strobe in the transient
vclk clk 0 dc {vdd} pulse(0 {vdd} 10n 1n 1n {0.5/fclk-1n} {1/fclk})

* inputs at vcm from the top plates' own source, modelled as ideal because their kT/C is budgeted apart
vcm inn 0 {vcm}
vdiff inp inn dc 0 ac 1 pwl(0 0.5m 1u 0.5m)

xdut inp inn clk outp vdda vssa sarcomp
xload outp vssa cparasitic c=5f

.nodeset v(xdut.latn)={0.7*vdd} v(xdut.latp)={0.7*vdd}

.csparam supply = {vdd}
.csparam fmin = {fclk/16/16384}

.control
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

op
let imbalance = abs(v(xdut.latn) - v(xdut.latp))
if imbalance > 1e-3
  echo "error: the latch settled off balance, so no noise figure"
  quit 1
end

noise v(xdut.latp,xdut.latn) vdiff dec 20 $fstart $fstop
let vn_mv = inoise_total*1e3
print vn_mv
.endc

.end
