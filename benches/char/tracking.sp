mdac input network time constant while tracking

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/steer.spice
.include $ROOT/spice/mdac.spice

* The mdac tracks in phi1 through the bench's 1 kohm a side while the input steps across the
* full scale, with a 1 ns edge. The time constant of a first-order network with the same delay is
* the area between the source and the differential bottom plates of c1 and c2 over the step. The
* run starts from zero without an operating point, which the ota with its shorted outputs does
* not find, and the plates track for 30 ns first.
.param tstep = 30n

vdda vdda 0 {vdd}
xbias vbn vbp vbcm vcmi vdda 0 bias

vrp vrp0 0 {vrefp}
vrn vrn0 0 {vrefn}
vcm vcm0 0 {vcm}
rrp vrp0 vrefp 50
rrn vrn0 vrefn 50
rcm vcm0 vcm 50

vinp inp0 0 pwl(0 {vcm-0.25} {tstep} {vcm-0.25} {tstep+1n} {vcm+0.25})
vinn inn0 0 pwl(0 {vcm+0.25} {tstep} {vcm+0.25} {tstep+1n} {vcm-0.25})
rinp inp0 vinp 1k
rinn inn0 vinn 1k

vphi1 phi1 0 {vdd}
vphi1e phi1e 0 {vdd}
vphi2 phi2 0 0
vdp dp 0 0
vdn dn 0 0
vmode modeb 0 0

xsteer phi2 dp dn modeb fb2_n fb1_n r1p_n r1n_n r1z_n r2p_n r2n_n r2z_n vdda 0 steer
xmdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 fb2_n fb1_n r1p_n r1n_n r1z_n
+ r2p_n r2n_n r2z_n vbn vbp vbcm vdda 0 mdac

bsrc src 0 v = v(inp0) - v(inn0)
bbot bot 0 v = (v(xmdac.b1p) + v(xmdac.b2p) - v(xmdac.b1n) - v(xmdac.b2n)) / 2
.save v(src) v(bot)

.option method=gear reltol=1e-4
.csparam tstep = {tstep}

.control
* A largest step of 0.1 ns gives track_tau within 0.03 % of a 0.05 ns one at half the points.
tran 0.05n 90n 0 0.1n uic
let lag = v(src) - v(bot)
let t1 = tstep
let t2 = tstep + 60n
meas tran area integ lag from = $&t1 to = $&t2
meas tran low find v(bot) at = $&t1
meas tran high find v(bot) at = $&t2
let track_tau = area / (high - low)
echo "track_tau = $&track_tau"
.endc

.end
