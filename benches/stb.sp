ota loop stability in amplify

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.param injd=0 injc=0 curd=0 curc=0

vdda vdda 0 {vdd}
vcm vcm 0 {vcm}
vref ref 0 {vcm}
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
xbias vbn vbp vbcm vcmi vdda 0 bias
xdut fp fn opr onr cmc vbn vbp vdda 0 ota
xcmfb outp outn cmc vcm vbcm phi1 phi2 vdda 0 cmfb

* flip-around network: the positive summing node drives inn. modes a and b swap two equal
* capacitors, so this one network stands for both
xc2p sp outp cap_cmim w=12.8u l=12.8u
xc1p sp ref cap_cmim w=12.8u l=12.8u
xc2n sn outn cap_cmim w=12.8u l=12.8u
xc1n sn ref cap_cmim w=12.8u l=12.8u

* sar load: 240 tracking units on each output, 16 on vcm, top plates to vcm through 2 kohm for the
* sample switch
xsarp topp outp cap_cmim w=18.4u l=18.4u
xsarq topp vcm cap_cmim w=4.6u l=4.6u
xtopp topp vcm 0 rppd w=1u l=8u b=0
xsarn topn outn cap_cmim w=18.4u l=18.4u
xsarm topn vcm cap_cmim w=4.6u l=4.6u
xtopn topn vcm 0 rppd w=1u l=8u b=0

* loop breaks: 0 V probes carry the tian injections, differential at the inputs and common mode at
* the outputs, where the cmfb path and the path through c2 and the input pair meet
vprp fn sp dc 0 ac {injd}
vprn fp sn dc 0 ac {-injd}
iinp 0 fn dc 0 ac {curd}
iinn 0 fp dc 0 ac {-curd}
vprop outp opr dc 0 ac {injc}
vpron outn onr dc 0 ac {injc}
iinop 0 outp dc 0 ac {curc}
iinon 0 outn dc 0 ac {curc}

* dc servos through inductors that are open at the test frequencies
ecmi cmi 0 vcmi 0 1
bdiff ed 0 v = v(outp) - v(outn)
rdiff ed fd 1e12
cdiff fd 0 1
esrvp sp0 cmi fd 0 0.5
esrvn sn0 cmi fd 0 -0.5
lsrvp sp0 sp 1e9
lsrvn sn0 sn 1e9
bcm ec 0 v = (v(outp) + v(outn)) / 2 - {vcm}
rcm ec fc 1e12
ccm fc 0 1
ecmc cmc0 vbcm fc 0 100
lcmc cmc0 cmc 1e9

* the servoed operating point needs a start near the balanced outputs at slow_cold
.nodeset v(outp)={vcm} v(outn)={vcm} v(opr)={vcm} v(onr)={vcm}

.control
set num_threads=1
* differential loop
alterparam injd = 1
reset
ac dec 40 1e3 1e9
let tv = -(v(sp) - v(sn)) / (v(fn) - v(fp))
alterparam injd = 0
alterparam curd = 1
reset
ac dec 40 1e3 1e9
let ir = (i(vprp) - i(vprn)) / 2
let ti = ir / (1 - ir)
let tdm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdm_db = vdb(tdm)
let tdm_ph = 180 / pi * cph(tdm)
meas ac ugf_dm_hz when tdm_db = 0 fall = last
meas ac ph_dm find tdm_ph when tdm_db = 0 fall = last
let pm_dm_deg = 180 + ph_dm
echo "pm_dm_deg = $&pm_dm_deg"

* common-mode loop
alterparam curd = 0
alterparam injc = 1
reset
ac dec 40 1e3 1e9
let tvc = -(v(opr) + v(onr)) / (v(outp) + v(outn))
alterparam injc = 0
alterparam curc = 1
reset
ac dec 40 1e3 1e9
let irc = (i(vprop) + i(vpron)) / 2
let tic = irc / (1 - irc)
let tcm = (ac3.tvc * tic - 1) / (ac3.tvc + tic + 2)
let tcm_db = vdb(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac ugf_cm_hz when tcm_db = 0 fall = last
meas ac ph_cm find tcm_ph when tcm_db = 0 fall = last
let pm_cm_deg = 180 + ph_cm
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
