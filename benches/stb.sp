ota loop stability in amplify

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/sardac.spice
.param injd=0 injc=0 curd=0 curc=0

vdda vdda 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}

* differential loop on the mdac
* amplify phase of mode a at d = 0 with c1 on vcm (r1z_n low). the feedback switch of c2 is held
* open (fb2_n high) and the loop is closed through the probe at c2's bottom plates instead. the
* break leaves that switch out, a transmission gate of about 1 kohm in series with 250 fF whose
* pole lies near 600 MHz
xbiasd vbnd vbpd vbcmd vcmid vdda 0 bias
xmdac vcm vcm resp resn vrefp vrefn vcm vcmid phi1 phi1 phi2 vdda vdda vdda vdda 0
+ vdda vdda vdda vbnd vbpd vbcmd vdda 0 mdac

* sar load: the sar dac itself, held in tracking with its top plates on vcm
xsard resp resn toppd topnd vrefp vrefn vcm vdda vdda 0 0 0 0 0 0 0 0 0 vdda 0 sardac

* tian probes between the outputs and c2's bottom plates
vprp xmdac.b2p resp dc 0 ac {injd}
vprn xmdac.b2n resn dc 0 ac {-injd}
iinp 0 xmdac.b2p dc 0 ac {curd}
iinn 0 xmdac.b2n dc 0 ac {-curd}

* dc servos through inductors that are open at the test frequencies
ecmid cmid 0 vcmid 0 1
bdiffd edd 0 v = v(resp) - v(resn)
rdiffd edd fdd 1e12
cdiffd fdd 0 1
esrvpd spd cmid fdd 0 0.5
esrvnd snd cmid fdd 0 -0.5
lsrvpd spd xmdac.sp 1e9
lsrvnd snd xmdac.sn 1e9
bcmd ecd 0 v = (v(resp) + v(resn)) / 2 - {vcm}
rcmd ecd fcd 1e12
ccmd fcd 0 1
ecmcd cmcd vbcmd fcd 0 100
lcmcd cmcd xmdac.cmc 1e9

* common-mode loop on the ota and cmfb alone
* its break must split the outputs between the cmfb path and the path through c2 and the input
* pair, which share the cmc net inside the mdac, so this loop keeps lumped capacitors for c1 and
* c2. the sar load is the sar dac in tracking, as above
xbiasc vbnc vbpc vbcmc vcmic vdda 0 bias
xdut sn sp opr onr cmc vbnc vbpc vdda 0 ota
xcmfb outp outn cmc vcm vbcmc phi1 phi2 vdda 0 cmfb
xc2p sp outp cap_cmim w=12.8u l=12.8u
xc1p sp vcm cap_cmim w=12.8u l=12.8u
xc2n sn outn cap_cmim w=12.8u l=12.8u
xc1n sn vcm cap_cmim w=12.8u l=12.8u
xsarc outp outn toppc topnc vrefp vrefn vcm vdda vdda 0 0 0 0 0 0 0 0 0 vdda 0 sardac

vprop outp opr dc 0 ac {injc}
vpron outn onr dc 0 ac {injc}
iinop 0 outp dc 0 ac {curc}
iinon 0 outn dc 0 ac {curc}

ecmic cmic 0 vcmic 0 1
bdiffc edc 0 v = v(outp) - v(outn)
rdiffc edc fdc 1e12
cdiffc fdc 0 1
esrvpc spc cmic fdc 0 0.5
esrvnc snc cmic fdc 0 -0.5
lsrvpc spc sp 1e9
lsrvnc snc sn 1e9
bcmc ecc 0 v = (v(outp) + v(outn)) / 2 - {vcm}
rcmc ecc fcc 1e12
ccmc fcc 0 1
ecmcc cmcc vbcmc fcc 0 100
lcmcc cmcc cmc 1e9

* the servoed operating point needs a start near the balanced outputs, the summing nodes and cmc,
* else gmin and source stepping fail on the extracted cells. no nodeset is put on a net that a
* probe ties to another, because ngspice then leaves microvolts across the 0 V source
.nodeset v(resp)={vcm} v(resn)={vcm} v(xmdac.sp)={vcm-0.05} v(xmdac.sn)={vcm-0.05} v(xmdac.cmc)={vcm}
.nodeset v(outp)={vcm} v(outn)={vcm} v(sp)={vcm-0.05} v(sn)={vcm-0.05} v(cmc)={vcm}

* with the extracted sar dac the stepping still failed at some corners; a 1 Tohm shunt on every
* node lets it converge and leaves the servos' loop gain high enough
.option rshunt=1e12

.control
set num_threads=1
* differential loop
alterparam injd = 1
reset
ac dec 40 1e3 1e9
let tv = -(v(resp) - v(resn)) / (v(xmdac.b2p) - v(xmdac.b2n))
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
