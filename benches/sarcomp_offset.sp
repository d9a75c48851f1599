sar comparator trip point with real strobes

.include spice/sarcomp.spice

vdd vdda 0 {vdd}
vss vssa 0 0

* one strobe as from the logic's bridge, 1 ns edges, rising at 125 ns
vclk clk 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})

* top plates: 545 fF a side, fed through 100 kohm so that the kickback stays on them as on the
* floating plates of the sardac
.param vtrip=0
vcmp cmp 0 {vcm+vtrip/2}
vcmn cmn 0 {vcm-vtrip/2}
xrtopp cmp inp vssa rppd w=0.5u l=192u b=0
xrtopn cmn inn vssa rppd w=0.5u l=192u b=0
xctopp inp vssa cap_cmim w=19u l=19u
xctopn inn vssa cap_cmim w=19u l=19u

xdut inp inn clk outp vdda vssa sarcomp
xload outp vssa cparasitic c=5f

.csparam supply = {vdd}
.csparam tread = {1/fclk-10n}
.csparam tstop = {1/fclk}

* Gear and a tight reltol keep the trip point from following the time step. At reltol 1e-4 a
* strobe next to the trip point stopped on 'timestep too small' at fast_hot sample 1, which
* 5e-5 and the 1 Tohm node shunts avoid (design notes).
.option method=gear reltol=5e-5 rshunt=1e12

.control
* trip point by bisection
* Each step is a transient of one strobe at one input difference, and the decision is read just
* before clk falls. The bounds must give opposite decisions.
set lo = -20e-3
set hi = 20e-3
alterparam vtrip = $lo
reset
tran 2n $&tstop
meas tran out_lo find v(outp) at = $&tread
set out_lo = "$&out_lo"
alterparam vtrip = $hi
reset
tran 2n $&tstop
meas tran out_hi find v(outp) at = $&tread
if $out_lo > supply/2 or out_hi < supply/2
  echo "error: no trip point within +-20 mV at the comparator"
  quit 1
end
repeat 10
  let mid = ($lo + $hi) / 2
  set x = "$&mid"
  alterparam vtrip = $x
  reset
  tran 2n $&tstop
  meas tran out find v(outp) at = $&tread
  if out > supply/2
    set hi = $x
  else
    set lo = $x
  end
end

* referred to vin through the stage gain of 2 and the top-plate attenuation k = 0.9
let trip_mv = ($lo + $hi) / 2 * 1e3
let offset_mv = trip_mv / (2 * 0.9)
echo "trip_mv = $&trip_mv"
echo "offset_mv = $&offset_mv"
.endc

.end
