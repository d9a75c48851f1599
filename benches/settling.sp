mdac settling after a full-scale step

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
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
* and amplifies for 16. the sar holds the opposite full-scale word (all zeros before a positive
* residue) until trk rises
vphi1 phi1 0 pwl(0 0 {2.05*tp} 0 {2.05*tp+1n} {vdd} {2.45*tp} {vdd} {2.45*tp+1n} 0
+ {3.05*tp} 0 {3.05*tp+1n} {vdd} {3.45*tp} {vdd} {3.45*tp+1n} 0 {4.05*tp} 0 {4.05*tp+1n} {vdd}
+ {4.45*tp} {vdd} {4.45*tp+1n} 0 {5.05*tp} 0 {5.05*tp+1n} {vdd} {5.45*tp} {vdd} {5.45*tp+1n} 0
+ {6.05*tp} 0 {6.05*tp+1n} {vdd} {6.45*tp} {vdd} {6.45*tp+1n} 0 {7.05*tp} 0 {7.05*tp+1n} {vdd}
+ {7.45*tp} {vdd} {7.45*tp+1n} 0 {8.05*tp} 0 {8.05*tp+1n} {vdd} {8.45*tp} {vdd} {8.45*tp+1n} 0
+ {9.05*tp} 0 {9.05*tp+1n} {vdd} {9.45*tp} {vdd} {9.45*tp+1n} 0 {10.05*tp} 0 {10.05*tp+1n} {vdd}
+ {10.45*tp} {vdd} {10.45*tp+1n} 0 {11.05*tp} 0 {11.05*tp+1n} {vdd}
+ {11.45*tp} {vdd} {11.45*tp+1n} 0 {12.05*tp} 0 {12.05*tp+1n} {vdd}
+ {12.45*tp} {vdd} {12.45*tp+1n} 0 {13.05*tp} 0 {13.05*tp+1n} {vdd}
+ {13.45*tp} {vdd} {13.45*tp+1n} 0 {14.05*tp} 0 {14.05*tp+1n} {vdd}
+ {14.45*tp} {vdd} {14.45*tp+1n} 0 {15.05*tp} 0 {15.05*tp+1n} {vdd}
+ {15.45*tp} {vdd} {15.45*tp+1n} 0 {16.05*tp} 0 {16.05*tp+1n} {vdd}
+ {16.45*tp} {vdd} {16.45*tp+1n} 0 {17.05*tp} 0 {17.05*tp+1n} {vdd}
+ {17.45*tp} {vdd} {17.45*tp+1n} 0 {18.05*tp} 0 {18.05*tp+1n} {vdd}
+ {18.45*tp} {vdd} {18.45*tp+1n} 0 {19.05*tp} 0 {19.05*tp+1n} {vdd}
+ {19.45*tp} {vdd} {19.45*tp+1n} 0 {20.05*tp} 0 {20.05*tp+1n} {vdd}
+ {20.45*tp} {vdd} {20.45*tp+1n} 0 {21.05*tp} 0 {21.05*tp+1n} {vdd}
+ {21.45*tp} {vdd} {21.45*tp+1n} 0 {22*tp} 0 {22*tp+1n} {vdd} {30.5*tp} {vdd} {30.5*tp+1n} 0
+ {47.5*tp} 0 {47.5*tp+1n} {vdd} {56*tp} {vdd} {56*tp+1n} 0 {73*tp} 0 {73*tp+1n} {vdd}
+ {81.5*tp} {vdd} {81.5*tp+1n} 0 {98.5*tp} 0 {98.5*tp+1n} {vdd} {107*tp} {vdd} {107*tp+1n} 0)
vphi1e phi1e 0 pwl(0 0 {2.05*tp} 0 {2.05*tp+1n} {vdd} {2.45*tp} {vdd} {2.45*tp+1n} 0
+ {3.05*tp} 0 {3.05*tp+1n} {vdd} {3.45*tp} {vdd} {3.45*tp+1n} 0 {4.05*tp} 0 {4.05*tp+1n} {vdd}
+ {4.45*tp} {vdd} {4.45*tp+1n} 0 {5.05*tp} 0 {5.05*tp+1n} {vdd} {5.45*tp} {vdd} {5.45*tp+1n} 0
+ {6.05*tp} 0 {6.05*tp+1n} {vdd} {6.45*tp} {vdd} {6.45*tp+1n} 0 {7.05*tp} 0 {7.05*tp+1n} {vdd}
+ {7.45*tp} {vdd} {7.45*tp+1n} 0 {8.05*tp} 0 {8.05*tp+1n} {vdd} {8.45*tp} {vdd} {8.45*tp+1n} 0
+ {9.05*tp} 0 {9.05*tp+1n} {vdd} {9.45*tp} {vdd} {9.45*tp+1n} 0 {10.05*tp} 0 {10.05*tp+1n} {vdd}
+ {10.45*tp} {vdd} {10.45*tp+1n} 0 {11.05*tp} 0 {11.05*tp+1n} {vdd}
+ {11.45*tp} {vdd} {11.45*tp+1n} 0 {12.05*tp} 0 {12.05*tp+1n} {vdd}
+ {12.45*tp} {vdd} {12.45*tp+1n} 0 {13.05*tp} 0 {13.05*tp+1n} {vdd}
+ {13.45*tp} {vdd} {13.45*tp+1n} 0 {14.05*tp} 0 {14.05*tp+1n} {vdd}
+ {14.45*tp} {vdd} {14.45*tp+1n} 0 {15.05*tp} 0 {15.05*tp+1n} {vdd}
+ {15.45*tp} {vdd} {15.45*tp+1n} 0 {16.05*tp} 0 {16.05*tp+1n} {vdd}
+ {16.45*tp} {vdd} {16.45*tp+1n} 0 {17.05*tp} 0 {17.05*tp+1n} {vdd}
+ {17.45*tp} {vdd} {17.45*tp+1n} 0 {18.05*tp} 0 {18.05*tp+1n} {vdd}
+ {18.45*tp} {vdd} {18.45*tp+1n} 0 {19.05*tp} 0 {19.05*tp+1n} {vdd}
+ {19.45*tp} {vdd} {19.45*tp+1n} 0 {20.05*tp} 0 {20.05*tp+1n} {vdd}
+ {20.45*tp} {vdd} {20.45*tp+1n} 0 {21.05*tp} 0 {21.05*tp+1n} {vdd}
+ {21.45*tp} {vdd} {21.45*tp+1n} 0 {22*tp} 0 {22*tp+1n} {vdd} {30*tp} {vdd} {30*tp+1n} 0
+ {47.5*tp} 0 {47.5*tp+1n} {vdd} {55.5*tp} {vdd} {55.5*tp+1n} 0 {73*tp} 0 {73*tp+1n} {vdd}
+ {81*tp} {vdd} {81*tp+1n} 0 {98.5*tp} 0 {98.5*tp+1n} {vdd} {106.5*tp} {vdd} {106.5*tp+1n} 0)
vphi2 phi2 0 pwl(0 0 {2.55*tp} 0 {2.55*tp+1n} {vdd} {2.95*tp} {vdd} {2.95*tp+1n} 0
+ {3.55*tp} 0 {3.55*tp+1n} {vdd} {3.95*tp} {vdd} {3.95*tp+1n} 0 {4.55*tp} 0 {4.55*tp+1n} {vdd}
+ {4.95*tp} {vdd} {4.95*tp+1n} 0 {5.55*tp} 0 {5.55*tp+1n} {vdd} {5.95*tp} {vdd} {5.95*tp+1n} 0
+ {6.55*tp} 0 {6.55*tp+1n} {vdd} {6.95*tp} {vdd} {6.95*tp+1n} 0 {7.55*tp} 0 {7.55*tp+1n} {vdd}
+ {7.95*tp} {vdd} {7.95*tp+1n} 0 {8.55*tp} 0 {8.55*tp+1n} {vdd} {8.95*tp} {vdd} {8.95*tp+1n} 0
+ {9.55*tp} 0 {9.55*tp+1n} {vdd} {9.95*tp} {vdd} {9.95*tp+1n} 0 {10.55*tp} 0 {10.55*tp+1n} {vdd}
+ {10.95*tp} {vdd} {10.95*tp+1n} 0 {11.55*tp} 0 {11.55*tp+1n} {vdd}
+ {11.95*tp} {vdd} {11.95*tp+1n} 0 {12.55*tp} 0 {12.55*tp+1n} {vdd}
+ {12.95*tp} {vdd} {12.95*tp+1n} 0 {13.55*tp} 0 {13.55*tp+1n} {vdd}
+ {13.95*tp} {vdd} {13.95*tp+1n} 0 {14.55*tp} 0 {14.55*tp+1n} {vdd}
+ {14.95*tp} {vdd} {14.95*tp+1n} 0 {15.55*tp} 0 {15.55*tp+1n} {vdd}
+ {15.95*tp} {vdd} {15.95*tp+1n} 0 {16.55*tp} 0 {16.55*tp+1n} {vdd}
+ {16.95*tp} {vdd} {16.95*tp+1n} 0 {17.55*tp} 0 {17.55*tp+1n} {vdd}
+ {17.95*tp} {vdd} {17.95*tp+1n} 0 {18.55*tp} 0 {18.55*tp+1n} {vdd}
+ {18.95*tp} {vdd} {18.95*tp+1n} 0 {19.55*tp} 0 {19.55*tp+1n} {vdd}
+ {19.95*tp} {vdd} {19.95*tp+1n} 0 {20.55*tp} 0 {20.55*tp+1n} {vdd}
+ {20.95*tp} {vdd} {20.95*tp+1n} 0 {21.55*tp} 0 {21.55*tp+1n} {vdd}
+ {21.95*tp} {vdd} {21.95*tp+1n} 0 {31*tp} 0 {31*tp+1n} {vdd} {47*tp} {vdd} {47*tp+1n} 0
+ {56.5*tp} 0 {56.5*tp+1n} {vdd} {72.5*tp} {vdd} {72.5*tp+1n} 0 {82*tp} 0 {82*tp+1n} {vdd}
+ {98*tp} {vdd} {98*tp+1n} 0 {107.5*tp} 0 {107.5*tp+1n} {vdd} {123.5*tp} {vdd} {123.5*tp+1n} 0)
vtrk trk 0 pwl(0 0 {31*tp} 0 {31*tp+1n} {vdd} {47*tp} {vdd} {47*tp+1n} 0
+ {56.5*tp} 0 {56.5*tp+1n} {vdd} {72.5*tp} {vdd} {72.5*tp+1n} 0 {82*tp} 0 {82*tp+1n} {vdd}
+ {98*tp} {vdd} {98*tp+1n} 0 {107.5*tp} 0 {107.5*tp+1n} {vdd} {123.5*tp} {vdd} {123.5*tp+1n} 0)
vtrke trke 0 pwl(0 0 {31*tp} 0 {31*tp+1n} {vdd} {37*tp} {vdd} {37*tp+1n} 0
+ {56.5*tp} 0 {56.5*tp+1n} {vdd} {62.5*tp} {vdd} {62.5*tp+1n} 0 {82*tp} 0 {82*tp+1n} {vdd}
+ {88*tp} {vdd} {88*tp+1n} 0 {107.5*tp} 0 {107.5*tp+1n} {vdd} {113.5*tp} {vdd} {113.5*tp+1n} 0)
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
xmdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 dp dn modeb vbn vbp vbcm vdda 0 mdac
xsar resp resn topp topn vrefp vrefn vcm trk trke dac dac dac dac dac dac dac dac dac vdda 0 sardac

bres res 0 v = v(resp) - v(resn)
bcm cm 0 v = (v(resp) + v(resn)) / 2

.option method=gear reltol=1e-4
.csparam tstop={123.5/fclk}
.csparam period={1/fclk}
.control
set num_threads=1
tran 10n $&tstop 0 $&period
let worst = 0
let cmlow = 1
let cmhigh = 0
let k = 0
* sample 6 periods after phi2 rises, final value 10 periods later; every measure has its own name
foreach start 37 62.5 88 113.5
  let k = k + 1
  set n = $&k
  let tsample = $start * period
  let tfinal = ($start + 10) * period - 2n
  meas tran rsample$n find v(res) at = $&tsample
  meas tran rfinal$n find v(res) at = $&tfinal
  meas tran cmsample$n find v(cm) at = $&tsample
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
echo "error_mv = $&worst"
echo "output_cm_low_v = $&cmlow"
echo "output_cm_high_v = $&cmhigh"
.endc
.end
