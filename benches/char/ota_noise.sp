mdac residue noise in the amplify phase

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/mdac.spice

* an estimate from .noise: the mdac is linearised in the amplify phase of mode a at d = 0 (c2 in
* feedback through its own switches, c1 on vcm) with the sar's tracking banks as load, and the
* differential output noise is integrated from fs / (2 pi) up to 10 GHz, far past the closed
* loop's bandwidth. The summing nodes and cmc get their operating point from servos through
* inductors, which carry no noise and are open above 1 Hz. The load has no top-plate switch,
* whose noise belongs to the sar's own kT/C.
* The integral starts at fs / (2 pi) because the summing nodes float here, so the junction
* leakage noise of their off reset switches integrates into a 1/f^2 random walk (0.81 mV below
* 1 kHz at fast_hot), while the circuit resets them every conversion. The ota's own flicker
* noise below that frequency is left out with it; at fast_hot everything between 10 kHz and
* fs / (2 pi) adds about 0.08 mV in quadrature.
.option sparse

vdda vdda 0 {vdd}
* the noise input needs an ac value, although only the output noise is read
vrp vrefp 0 dc {vrefp} ac 1
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}

xbias vbn vbp vbcm vcmi vdda 0 bias
xmdac vcm vcm resp resn vrefp vrefn vcm vcmi phi1 phi1 phi2 0 vdda vdda vdda 0 vdda vdda vdda
+ vbn vbp vbcm vdda 0 mdac

xsarp resp vcm cap_cmim w=18.4u l=18.4u
xsarn resn vcm cap_cmim w=18.4u l=18.4u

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

.csparam fmin = {fclk/16/(2*3.14159265)}

.control
op
let vod_uv = 1e6 * (v(resp) - v(resn))
let vcm_out = (v(resp) + v(resn)) / 2
print vod_uv vcm_out
set fstart = "$&fmin"
noise v(resp,resn) vrp dec 20 $fstart 10g
let residue_noise_v = onoise_total
echo "residue_noise_v = $&residue_noise_v"
.endc

.end
