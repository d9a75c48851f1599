mdac input-referred offset at vin = 0, cfcs modes a and b

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/steer.spice
.include $ROOT/spice/mdac.spice
.param tp = {1/fclk}

vdda vdda 0 pwl(0 0 {2*tp} {vdd})
xbias vbn vbp vbcm vcmi vdda 0 bias

* references through 50 ohm, both inputs at vcm through 1 kohm
vrp vrp0 0 {vrefp}
vrn vrn0 0 {vrefn}
vcm vcm0 0 {vcm}
rrp vrp0 vrefp 50
rrn vrn0 vrefn 50
rcm vcm0 vcm 50
rinp vcm0 vinp 1k
rinn vcm0 vinn 1k

* after the ramp and the bias start-up, 8 periods of reset toggling, then one conversion in mode a
* and one in mode b, both with d = 0. phi1 lasts 8.5 periods and phi2 6.5, and the residue is
* read when trke would fall, 6 periods after phi2 rises. every phase is the sum of a reset source
* and a conversion source
* The logic toggles for 20 periods in reset. The deck keeps the last 8, which move the offset by
* under 5 uV against 10 at every corner and save about 4 s of run time a period.
.param tconv = {16*tp}
vphi1r phi1r 0 pulse(0 {vdd} {4.05*tp} 1n 1n {0.4*tp-1n} {tp} 8)
vphi1 phi1 phi1r pulse(0 {vdd} {12*tp} 1n 1n {8.5*tp-1n} {tconv} 2)
vphi1er phi1er 0 pulse(0 {vdd} {4.05*tp} 1n 1n {0.4*tp-1n} {tp} 8)
vphi1e phi1e phi1er pulse(0 {vdd} {12*tp} 1n 1n {8*tp-1n} {tconv} 2)
vphi2r phi2r 0 pulse(0 {vdd} {4.55*tp} 1n 1n {0.4*tp-1n} {tp} 8)
vphi2 phi2 phi2r pulse(0 {vdd} {21*tp} 1n 1n {6.5*tp-1n} {tconv} 2)
vmode modeb 0 pwl(0 0 {27.75*tp} 0 {27.75*tp+1n} {vdd})
vdp dp 0 0
vdn dn 0 0

xsteer phi2 dp dn modeb fb2_n fb1_n r1p_n r1n_n r1z_n r2p_n r2n_n r2z_n vdda 0 steer
xmdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 fb2_n fb1_n r1p_n r1n_n r1z_n
+ r2p_n r2n_n r2z_n vbn vbp vbcm vdda 0 mdac

* sar load: 240 tracking units on each output with the top plate on vcm, which is all that the
* residue sees while it is sampled. the full sardac adds minutes to a run and nothing at dc
xsarp resp vcm cap_cmim w=18.4u l=18.4u
xsarn resn vcm cap_cmim w=18.4u l=18.4u

bres res 0 v = v(resp) - v(resn)
.save v(res)

.option method=gear reltol=1e-4
.csparam tstop={43.5/fclk}
.csparam period={1/fclk}
.control
tran 10n $&tstop 0 $&period uic

* residue at the sampling instant of each mode, referred to vin by the stage gain of 2
let tsample_a = 27 * period
let tsample_b = 43 * period
meas tran res_a find v(res) at = $&tsample_a
meas tran res_b find v(res) at = $&tsample_b
let offset_a_mv = res_a / 2 * 1e3
let offset_b_mv = res_b / 2 * 1e3
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"

* the mode further from zero, with its sign
let offset_mv = offset_a_mv
if abs(offset_b_mv) > abs(offset_a_mv)
  let offset_mv = offset_b_mv
end
echo "offset_mv = $&offset_mv"
.endc
.end
