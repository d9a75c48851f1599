mdac settling after a full-scale step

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

* after the ramp, 20 periods of reset toggling as in the logic, then four conversions: mode a with
* a positive and a negative full-scale residue, then mode b with both. each samples for 8.5 periods
* and amplifies for 16, and the last amplifies for 41 to show any tail past the first 10. the sar
* holds the opposite full-scale word (all zeros before a positive residue) until trk rises. every
* phase is the sum of a reset source, a conversion source and, for the last, a hold source
.param tconv = {25.5*tp}
vphi1r phi1r 0 pulse(0 {vdd} {2.05*tp} 1n 1n {0.4*tp-1n} {tp} 20)
vphi1 phi1 phi1r pulse(0 {vdd} {22*tp} 1n 1n {8.5*tp-1n} {tconv} 4)
vphi1er phi1er 0 pulse(0 {vdd} {2.05*tp} 1n 1n {0.4*tp-1n} {tp} 20)
vphi1e phi1e phi1er pulse(0 {vdd} {22*tp} 1n 1n {8*tp-1n} {tconv} 4)
vphi2r phi2r 0 pulse(0 {vdd} {2.55*tp} 1n 1n {0.4*tp-1n} {tp} 20)
vphi2 phi2c phi2r pulse(0 {vdd} {31*tp} 1n 1n {16*tp-1n} {tconv} 4)
vphi2h phi2 phi2c pulse(0 {vdd} {123.5*tp} 1n 1n {25*tp-1n} {50*tp} 1)
vtrkc trkc 0 pulse(0 {vdd} {31*tp} 1n 1n {16*tp-1n} {tconv} 4)
vtrk trk trkc pulse(0 {vdd} {123.5*tp} 1n 1n {25*tp-1n} {50*tp} 1)
vtrke trke 0 pulse(0 {vdd} {31*tp} 1n 1n {6*tp-1n} {tconv} 4)
vinp inp0 0 pwl(0 {vcm} {2*tp} {vcm} {2*tp+1n} {vcm+0.25}
+ {47.25*tp} {vcm+0.25} {47.25*tp+1n} {vcm-0.25} {72.75*tp} {vcm-0.25} {72.75*tp+1n} {vcm+0.25}
+ {98.25*tp} {vcm+0.25} {98.25*tp+1n} {vcm-0.25})
vinn inn0 0 pwl(0 {vcm} {2*tp} {vcm} {2*tp+1n} {vcm-0.25}
+ {47.25*tp} {vcm-0.25} {47.25*tp+1n} {vcm+0.25} {72.75*tp} {vcm+0.25} {72.75*tp+1n} {vcm-0.25}
+ {98.25*tp} {vcm-0.25} {98.25*tp+1n} {vcm+0.25})
vdp dp 0 pwl(0 0 {2*tp} 0 {2*tp+1n} {vdd} {47.25*tp} {vdd} {47.25*tp+1n} 0
+ {72.75*tp} 0 {72.75*tp+1n} {vdd} {98.25*tp} {vdd} {98.25*tp+1n} 0)
vdn dn 0 pwl(0 0 {2*tp} 0 {2*tp+1n} 0 {47.25*tp} 0 {47.25*tp+1n} {vdd}
+ {72.75*tp} {vdd} {72.75*tp+1n} 0 {98.25*tp} 0 {98.25*tp+1n} {vdd})
vmode modeb 0 pwl(0 0 {2*tp} 0 {2*tp+1n} 0 {47.25*tp} 0 {47.25*tp+1n} 0
+ {72.75*tp} 0 {72.75*tp+1n} {vdd} {98.25*tp} {vdd} {98.25*tp+1n} {vdd})
vdac dac 0 pwl(0 0 {2*tp} 0 {2*tp+1n} 0 {47.25*tp} 0 {47.25*tp+1n} {vdd}
+ {72.75*tp} {vdd} {72.75*tp+1n} 0 {98.25*tp} 0 {98.25*tp+1n} {vdd})
xsteer phi2 dp dn modeb fb2_n fb1_n r1p_n r1n_n r1z_n r2p_n r2n_n r2z_n vdda 0 steer
xmdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 fb2_n fb1_n r1p_n r1n_n r1z_n
+ r2p_n r2n_n r2z_n vbn vbp vbcm vdda 0 mdac
xsar resp resn topp topn vrefp vrefn vcm trk trke dac dac dac dac dac dac dac dac dac vdda 0 sardac

bres res 0 v = v(resp) - v(resn)
bcm cm 0 v = (v(resp) + v(resn)) / 2

* the 1 Tohm node shunts carry the run through ff at -40 C and 1.32 V, where it stopped on
* 'timestep too small' at vbn
.option method=gear reltol=1e-4 rshunt=1e12
.csparam tstop={148.5/fclk}
.csparam period={1/fclk}
.control
set num_threads=1
tran 10n $&tstop 0 $&period
let worst = 0
let overshoot = 0
let cmlow = 1
let cmhigh = 0
let k = 0
* sample 6 periods after phi2 rises, final value 10 periods later; every measure has its own name.
* the overshoot is taken past the first crossing of the final value
foreach start 37 62.5 88 113.5
  let k = k + 1
  set n = $&k
  let tsample = $start * period
  let tfinal = ($start + 10) * period - 2n
  meas tran rsample$n find v(res) at = $&tsample
  meas tran rfinal$n find v(res) at = $&tfinal
  meas tran cmsample$n find v(cm) at = $&tsample
  let tstart = ($start - 6) * period
  let level = rfinal$n
  if rfinal$n > 0
    meas tran tcross$n when v(res) = $&level rise = 1 td = $&tstart
    let tcross = tcross$n
    meas tran rpeak$n max v(res) from = $&tcross to = $&tfinal
    let over = 1000 * (rpeak$n - rfinal$n)
  else
    meas tran tcross$n when v(res) = $&level fall = 1 td = $&tstart
    let tcross = tcross$n
    meas tran rpeak$n min v(res) from = $&tcross to = $&tfinal
    let over = 1000 * (rfinal$n - rpeak$n)
  end
  if over > overshoot
    let overshoot = over
  end
  let err = 1000 * abs(rsample$n - rfinal$n)
  if err > worst
    let worst = err
  end
  if cmsample$n < cmlow
    let cmlow = cmsample$n
  end
  if cmsample$n > cmhigh
    let cmhigh = cmsample$n
  end
end

* the last step 40 periods into its hold, beside its value at 10
let thold = 147.5 * period - 2n
meas tran rhold find v(res) at = $&thold
let residue_10 = 1000 * rfinal4
let residue_40 = 1000 * rhold
echo "residue_10_mv = $&residue_10"
echo "residue_40_mv = $&residue_40"
echo "error_mv = $&worst"
echo "overshoot_mv = $&overshoot"
echo "output_cm_low_v = $&cmlow"
echo "output_cm_high_v = $&cmhigh"
.endc
.end
