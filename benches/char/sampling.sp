mdac summing-node charge at the sampling instant

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/steer.spice
.include $ROOT/spice/mdac.spice

* Three conversions at vin = +0.5 V, 0 and -0.5 V after 10 periods of reset toggling, each
* sampling for 8.5 periods and amplifying for 6.5 as the logic times them. The summing nodes
* float from the fall of phi1e while the bottom plates still track the input, so their difference
* a quarter period later is the charge that the reset switches left, over the whole summing-node
* capacitance.
.param tp = {1/fclk}

vdda vdda 0 pwl(0 0 {2*tp} {vdd})
xbias vbn vbp vbcm vcmi vdda 0 bias

vrp vrp0 0 {vrefp}
vrn vrn0 0 {vrefn}
vcm vcm0 0 {vcm}
rrp vrp0 vrefp 50
rrn vrn0 vrefn 50
rcm vcm0 vcm 50
rinp inp0 vinp 1k
rinn inn0 vinn 1k

.param tf = {16*tp}
vphi1r phi1r 0 pulse(0 {vdd} {2.05*tp} 1n 1n {0.4*tp-1n} {tp} 10)
vphi1 phi1 phi1r pulse(0 {vdd} {12*tp} 1n 1n {8.5*tp-1n} {tf} 3)
vphi1er phi1er 0 pulse(0 {vdd} {2.05*tp} 1n 1n {0.4*tp-1n} {tp} 10)
vphi1e phi1e phi1er pulse(0 {vdd} {12*tp} 1n 1n {8*tp-1n} {tf} 3)
vphi2r phi2r 0 pulse(0 {vdd} {2.55*tp} 1n 1n {0.4*tp-1n} {tp} 10)
vphi2 phi2 phi2r pulse(0 {vdd} {21*tp} 1n 1n {6.5*tp-1n} {tf} 3)
vinp inp0 0 pwl(0 {vcm} {2*tp} {vcm} {2*tp+1n} {vcm+0.25} {22*tp} {vcm+0.25} {22*tp+1n} {vcm}
+ {38*tp} {vcm} {38*tp+1n} {vcm-0.25})
vinn inn0 0 pwl(0 {vcm} {2*tp} {vcm} {2*tp+1n} {vcm-0.25} {22*tp} {vcm-0.25} {22*tp+1n} {vcm}
+ {38*tp} {vcm} {38*tp+1n} {vcm+0.25})
vdp dp 0 pwl(0 0 {20.75*tp} 0 {20.75*tp+1n} {vdd} {36.75*tp} {vdd} {36.75*tp+1n} 0)
vdn dn 0 pwl(0 0 {52.75*tp} 0 {52.75*tp+1n} {vdd})
vmode modeb 0 0
xsteer phi2 dp dn modeb fb2_n fb1_n r1p_n r1n_n r1z_n r2p_n r2n_n r2z_n vdda 0 steer
xmdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 fb2_n fb1_n r1p_n r1n_n r1z_n
+ r2p_n r2n_n r2z_n vbn vbp vbcm vdda 0 mdac

bsum sum 0 v = v(xmdac.sp) - v(xmdac.sn)
bin in 0 v = v(vinp) - v(vinn)
.save v(sum) v(in)

.option method=gear reltol=1e-4 rshunt=1e12
.csparam tstop={53/fclk}
.csparam period={1/fclk}
.control
tran 10n $&tstop 0 $&period
let tread_plus = 20.25 * period
let tread_zero = 36.25 * period
let tread_minus = 52.25 * period
meas tran sum_plus find v(sum) at = $&tread_plus
meas tran sum_zero find v(sum) at = $&tread_zero
meas tran sum_minus find v(sum) at = $&tread_minus
meas tran in_plus find v(in) at = $&tread_plus
meas tran in_minus find v(in) at = $&tread_minus
let slope = (sum_plus - sum_minus) / (in_plus - in_minus)
let sum_plus_uv = 1e6 * sum_plus
let sum_zero_uv = 1e6 * sum_zero
let sum_minus_uv = 1e6 * sum_minus
echo "sum_plus_uv = $&sum_plus_uv"
echo "sum_zero_uv = $&sum_zero_uv"
echo "sum_minus_uv = $&sum_minus_uv"
echo "sampling_slope = $&slope"
.endc
.end
