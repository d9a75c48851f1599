mdac c1 and c2 of each side by their ac charge

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/steer.spice
.include $ROOT/spice/mdac.spice

* Amplify with d = +1, and each summing node held at vcmi by a probe source joined to the
* mdac's inner net, so that only the charge that reaches the summing node is counted (through
* vcmi's own wiring, the drawn core showed 0.45 fF more on c2 than on the summing node). In
* mode a, c1 of each side hangs between its summing node and one reference, and in mode b c2
* does. Each run drives one reference with 1 V of ac, and the capacitance is the imaginary part
* of the probe's current over 2 pi f. Every capacitor is driven from a reference because a drive
* on the outputs also reaches the summing nodes through the ota (0.77 fF).
.param ac1p=0 ac1n=0 mode=0

vdda vdda 0 {vdd}
xbias vbn vbp vbcm vcmi_bias vdda 0 bias
ecmi vcmi 0 vcmi_bias 0 1
vprobep xmdac.sp vcmi 0
vproben xmdac.sn vcmi 0

vrefp vrefp 0 dc {vrefp} ac {ac1p}
vrefn vrefn 0 dc {vrefn} ac {ac1n}
vcm vcm 0 {vcm}
vresp resp 0 {vcm}
vresn resn 0 {vcm}
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}

vphi1 phi1 0 0
vphi1e phi1e 0 0
vphi2 phi2 0 {vdd}
vdp dp 0 {vdd}
vdn dn 0 0
vmode modeb 0 {mode*vdd}

xsteer phi2 dp dn modeb fb2_n fb1_n r1p_n r1n_n r1z_n r2p_n r2n_n r2z_n vdda 0 steer
xmdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 fb2_n fb1_n r1p_n r1n_n r1z_n
+ r2p_n r2n_n r2z_n vbn vbp vbcm vdda 0 mdac

* the cmfb's control node has no dc path while the outputs are forced
.option rshunt=1e12

.csparam fprobe = 100k

.control
* one reference at a time, c1 in mode a and c2 in mode b
foreach mode 0 1
  alterparam mode = $mode
  foreach side p n
    alterparam ac1$side = 1
    reset
    ac lin 1 $&fprobe $&fprobe
    let c = abs(imag(i(vprobe$side))) / (2 * pi * fprobe) * 1e15
    set c$mode$side = "$&c"
    alterparam ac1$side = 0
  end
end

let c1p_ff = $c0p
let c1n_ff = $c0n
let c2p_ff = $c1p
let c2n_ff = $c1n
let delta_p_pct = (c1p_ff / c2p_ff - 1) * 100
let delta_n_pct = (c1n_ff / c2n_ff - 1) * 100
let delta_pct = ((c1p_ff / c2p_ff + c1n_ff / c2n_ff) / 2 - 1) * 100
echo "c1p_ff = $&c1p_ff"
echo "c2p_ff = $&c2p_ff"
echo "c1n_ff = $&c1n_ff"
echo "c2n_ff = $&c2n_ff"
echo "delta_p_pct = $&delta_p_pct"
echo "delta_n_pct = $&delta_n_pct"
echo "delta_pct = $&delta_pct"
.endc

.end
