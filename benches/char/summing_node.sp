mdac summing-node capacitance by its ac charge

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/mdac.spice

* The capacitor bench's method with the ota at its own operating point: amplify with d = +1,
* servos through inductors hold the summing nodes and cmc at dc, and 1 F capacitors make the
* outputs and the probes' drives ac grounds without touching the dc. Forcing the outputs instead
* leaves the ota's first stage at a rail, where its input capacitance is not that of amplify.
* A drive on one reference gives c1 in mode a and c2 in mode b, and the two probes driven in
* antiphase give everything that a summing node carries in differential operation.
.param ac1p=0 ac1n=0 acsum=0 mode=0

vdda vdda 0 {vdd}
vrp vrefp 0 dc {vrefp} ac {ac1p}
vrn vrefn 0 dc {vrefn} ac {ac1n}
vcm vcm 0 {vcm}
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
vfb2 fb2_n 0 {mode*vdd}
vfb1 fb1_n 0 {(1-mode)*vdd}
vr1p r1p_n 0 {mode*vdd}
vr2p r2p_n 0 {(1-mode)*vdd}

xbias vbn vbp vbcm vcmi vdda 0 bias
xmdac vcm vcm resp resn vrefp vrefn vcm vcmi phi1 phi1 phi2 fb2_n fb1_n r1p_n vdda vdda
+ r2p_n vdda vdda vbn vbp vbcm vdda 0 mdac

xsarp resp vcm cap_cmim w=18.4u l=18.4u
xsarn resn vcm cap_cmim w=18.4u l=18.4u
cacp resp vcm 1
cacn resn vcm 1

* probes
vprobep drvp 0 dc 0 ac {acsum}
vproben drvn 0 dc 0 ac {-acsum}
cprobep drvp xmdac.sp 1
cproben drvn xmdac.sn 1

* servos
ecmi cmi 0 vcmi 0 1
bdiff ed 0 v = v(resp) - v(resn)
rdiff ed fd 1e12
cdiff fd 0 1
esrvp spd cmi fd 0 0.5
esrvn snd cmi fd 0 -0.5
lsrvp spd xmdac.sp 1e12
lsrvn snd xmdac.sn 1e12
bcm ec 0 v = (v(resp) + v(resn)) / 2 - {vcm}
rcm ec fc 1e12
ccm fc 0 1
ecmc cmcd vbcm fc 0 100
lcmc cmcd xmdac.cmc 1e12

.nodeset v(resp)={vcm} v(resn)={vcm} v(xmdac.sp)={vcm-0.05} v(xmdac.sn)={vcm-0.05} v(xmdac.cmc)={vcm}

.csparam fprobe = 100k

.control
* c1 in mode a and c2 in mode b, from one reference each
foreach mode 0 1
  alterparam mode = $mode
  foreach side p n
    alterparam ac1$side = 1
    reset
    ac lin 1 $&fprobe $&fprobe
    let c = abs(imag(i(vprobe$side))) / (2 * pi * fprobe)
    set c$mode$side = "$&c"
    alterparam ac1$side = 0
  end
end

* whole summing nodes, mode a
alterparam mode = 0
alterparam acsum = 1
reset
op
let first_stage_p = v(xmdac.xamp_xp)
let first_stage_n = v(xmdac.xamp_xn)
print first_stage_p first_stage_n
ac lin 1 $&fprobe $&fprobe
let total_p = abs(imag(i(vprobep))) / (2 * pi * fprobe)
let total_n = abs(imag(i(vproben))) / (2 * pi * fprobe)

let c1p = $c0p
let c1n = $c0n
let c2p = $c1p
let c2n = $c1n
let cpp = total_p - c1p - c2p
let cpn = total_n - c1n - c2n
echo "c1p_f = $&c1p"
echo "c2p_f = $&c2p"
echo "c1n_f = $&c1n"
echo "c2n_f = $&c2n"
echo "total_p_f = $&total_p"
echo "total_n_f = $&total_n"
echo "cpp_f = $&cpp"
echo "cpn_f = $&cpn"
.endc

.end
