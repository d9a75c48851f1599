mdac settling remainder after a full-scale step

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/steer.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/sardac.spice

* The settling bench cut to two conversions: mode a with a positive full-scale residue, then mode
* b with a negative one, after 10 periods of reset toggling. Each samples for 8.5 periods and
* amplifies for 12, and the sar holds the opposite full-scale word until trk rises. The residue
* is read when trke would fall, 6 periods after phi2 rises, and its final value 6 periods later.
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

.param tconv = {22*tp}
vphi1r phi1r 0 pulse(0 {vdd} {2.05*tp} 1n 1n {0.4*tp-1n} {tp} 10)
vphi1 phi1 phi1r pulse(0 {vdd} {12*tp} 1n 1n {8.5*tp-1n} {tconv} 2)
vphi1er phi1er 0 pulse(0 {vdd} {2.05*tp} 1n 1n {0.4*tp-1n} {tp} 10)
vphi1e phi1e phi1er pulse(0 {vdd} {12*tp} 1n 1n {8*tp-1n} {tconv} 2)
vphi2r phi2r 0 pulse(0 {vdd} {2.55*tp} 1n 1n {0.4*tp-1n} {tp} 10)
vphi2 phi2 phi2r pulse(0 {vdd} {21*tp} 1n 1n {12*tp-1n} {tconv} 2)
vtrk trk 0 pulse(0 {vdd} {21*tp} 1n 1n {12*tp-1n} {tconv} 2)
vtrke trke 0 pulse(0 {vdd} {21*tp} 1n 1n {6*tp-1n} {tconv} 2)
vinp inp0 0 pwl(0 {vcm} {2*tp} {vcm} {2*tp+1n} {vcm+0.25} {33.25*tp} {vcm+0.25}
+ {33.25*tp+1n} {vcm-0.25})
vinn inn0 0 pwl(0 {vcm} {2*tp} {vcm} {2*tp+1n} {vcm-0.25} {33.25*tp} {vcm-0.25}
+ {33.25*tp+1n} {vcm+0.25})
vdp dp 0 pwl(0 0 {2*tp} 0 {2*tp+1n} {vdd} {33.25*tp} {vdd} {33.25*tp+1n} 0)
vdn dn 0 pwl(0 0 {33.25*tp} 0 {33.25*tp+1n} {vdd})
vmode modeb 0 pwl(0 0 {33.25*tp} 0 {33.25*tp+1n} {vdd})
vdac dac 0 pwl(0 0 {33.25*tp} 0 {33.25*tp+1n} {vdd})
xsteer phi2 dp dn modeb fb2_n fb1_n r1p_n r1n_n r1z_n r2p_n r2n_n r2z_n vdda 0 steer
xmdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 fb2_n fb1_n r1p_n r1n_n r1z_n
+ r2p_n r2n_n r2z_n vbn vbp vbcm vdda 0 mdac
xsar resp resn topp topn vrefp vrefn vcm trk trke dac dac dac dac dac dac dac dac dac vdda 0 sardac

bres res 0 v = v(resp) - v(resn)
.save v(res)

.option method=gear reltol=1e-4 rshunt=1e12
.csparam tstop={55/fclk}
.csparam period={1/fclk}
.control
tran 10n $&tstop 0 $&period
let tsample1 = 27 * period
let tfinal1 = 33 * period - 2n
let tsample2 = 49 * period
let tfinal2 = 55 * period - 2n
meas tran rsample1 find v(res) at = $&tsample1
meas tran rfinal1 find v(res) at = $&tfinal1
meas tran rsample2 find v(res) at = $&tsample2
meas tran rfinal2 find v(res) at = $&tfinal2
.endc
.end
