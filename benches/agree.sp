mdac residue at eight dc inputs in both cfcs modes, with its sar load

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/steer.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/sardac.spice
.param tp = {1/fclk}

vdda vdda 0 pwl(0 0 {2*tp} {vdd})
xbias vbn vbp vbcm vcmi vdda 0 bias

* references through 50 ohm, input through 1 kohm a side
vrp vrp0 0 {vrefp}
vrn vrn0 0 {vrefn}
vcm vcm0 0 {vcm}
rrp vrp0 vrefp 50
rrn vrn0 vrefn 50
rcm vcm0 vcm 50
rinp inp0 vinp 1k
rinn inn0 vinn 1k

* inputs, each converted in mode a and then in mode b
.param vin0=-0.45 vin1=-0.30 vin2=-0.20 vin3=-0.05 vin4=0.05 vin5=0.20 vin6=0.30 vin7=0.45

* Ten periods of reset toggling after the ramp, then frames of 16 periods from t0 timed as the
* logic times them. Conversion k samples in frame k and amplifies in frame k + 1. Every phase is
* the sum of a reset source and a frame source.
.param t0 = {12*tp}
.param tf = {16*tp}
vphi1r phi1r 0 pulse(0 {vdd} {2.05*tp} 1n 1n {0.4*tp-1n} {tp} 10)
vphi1 phi1 phi1r pulse(0 {vdd} {t0+7.5*tp} 1n 1n {8.5*tp-1n} {tf} 16)
vphi1er phi1er 0 pulse(0 {vdd} {2.05*tp} 1n 1n {0.4*tp-1n} {tp} 10)
vphi1e phi1e phi1er pulse(0 {vdd} {t0+7.5*tp} 1n 1n {8*tp-1n} {tf} 16)
vphi2r phi2r 0 pulse(0 {vdd} {2.55*tp} 1n 1n {0.4*tp-1n} {tp} 10)
vphi2 phi2 phi2r pulse(0 {vdd} {t0+tf+0.5*tp} 1n 1n {6.5*tp-1n} {tf} 16)
vtrk trk 0 pulse(0 {vdd} {t0+tf+0.5*tp} 1n 1n {6.5*tp-1n} {tf} 16)
vtrke trke 0 pulse(0 {vdd} {t0+tf+0.5*tp} 1n 1n {6*tp-1n} {tf} 16)
vmode modeb 0 pulse(0 {vdd} {t0+2*tf} 1n 1n {tf-1n} {2*tf})

* the input of a pair of conversions is applied in the frame before its first sampling phase,
* and d at the start of each frame that amplifies
.param ta1={t0+1*2*tf+tp} ta2={t0+2*2*tf+tp} ta3={t0+3*2*tf+tp} ta4={t0+4*2*tf+tp}
.param ta5={t0+5*2*tf+tp} ta6={t0+6*2*tf+tp} ta7={t0+7*2*tf+tp}
vinp inp0 0 pwl(0 {vcm} {2*tp} {vcm+vin0/2}
+ {ta1} {vcm+vin0/2} {ta1+1n} {vcm+vin1/2} {ta2} {vcm+vin1/2} {ta2+1n} {vcm+vin2/2}
+ {ta3} {vcm+vin2/2} {ta3+1n} {vcm+vin3/2} {ta4} {vcm+vin3/2} {ta4+1n} {vcm+vin4/2}
+ {ta5} {vcm+vin4/2} {ta5+1n} {vcm+vin5/2} {ta6} {vcm+vin5/2} {ta6+1n} {vcm+vin6/2}
+ {ta7} {vcm+vin6/2} {ta7+1n} {vcm+vin7/2})
vinn inn0 0 pwl(0 {vcm} {2*tp} {vcm-vin0/2}
+ {ta1} {vcm-vin0/2} {ta1+1n} {vcm-vin1/2} {ta2} {vcm-vin1/2} {ta2+1n} {vcm-vin2/2}
+ {ta3} {vcm-vin2/2} {ta3+1n} {vcm-vin3/2} {ta4} {vcm-vin3/2} {ta4+1n} {vcm-vin4/2}
+ {ta5} {vcm-vin4/2} {ta5+1n} {vcm-vin5/2} {ta6} {vcm-vin5/2} {ta6+1n} {vcm-vin6/2}
+ {ta7} {vcm-vin6/2} {ta7+1n} {vcm-vin7/2})
.param tdzero={t0+7*tf} tdplus={t0+11*tf}
vdp dp 0 pwl(0 0 {tdplus} 0 {tdplus+1n} {vdd})
vdn dn 0 pwl(0 0 {t0+tf-1n} 0 {t0+tf} {vdd} {tdzero} {vdd} {tdzero+1n} 0)

* The sar holds a mid-scale word, so that its bottom plates come back from half vrefp and half
* vrefn when tracking starts. Its msb is driven from a source after the ramp, because tied to the
* ramping supply it stopped the run at slow_cold on 'timestep too small' at vbn.
vdac8 dac8 0 pwl(0 0 {3*tp} 0 {3*tp+1n} {vdd})
xsteer phi2 dp dn modeb fb2_n fb1_n r1p_n r1n_n r1z_n r2p_n r2n_n r2z_n vdda 0 steer
xmdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 fb2_n fb1_n r1p_n r1n_n r1z_n
+ r2p_n r2n_n r2z_n vbn vbp vbcm vdda 0 mdac
xsar resp resn topp topn vrefp vrefn vcm trk trke dac8 0 0 0 0 0 0 0 0 vdda 0 sardac

bres res 0 v = v(resp) - v(resn)

.option method=gear reltol=1e-4 rshunt=1e12
.save v(res)
.csparam t0={t0}
.csparam tf={tf}
.csparam tstop={t0+17*tf}
.csparam period={1/fclk}
.control
set num_threads=1
tran 10n $&tstop 0 $&period

* residue of conversion k as trke falls, 6.5 periods into its amplify frame
let k = 0
while k < 16
  let tsample = t0 + (k + 1) * tf + 6.5 * period - 1n
  meas tran r find v(res) at = $&tsample
  echo "residue$&k = $&r"
  let k = k + 1
end
.endc
.end
