ota open-loop dc gain

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.param vod=0

vdda vdda 0 {vdd}
xbias vbn vbp vbcm vcmi vdda 0 bias
xdut inp inn outp outn cmc vbn vbp vdda 0 ota

* amplify-phase loads: sar array and cmfb on each output, c1 + c2 on each input
xloadp outp 0 cap_cmim w=20u l=20u
xloadn outn 0 cap_cmim w=20u l=20u
xsump inp 0 cap_cmim w=18u l=18u
xsumn inn 0 cap_cmim w=18u l=18u

* servos: the rc poles sit far below 1 hz, so the ac run sees the open loop
ecmi cmi 0 vcmi 0 1
bdiff ed 0 v = v(outp) - v(outn) - vod
rdiff ed fd 1e12
cdiff fd 0 1
einp inp0 cmi fd 0 -0.5
einn inn0 cmi fd 0 0.5
vacp inp inp0 dc 0 ac 0.5
vacn inn inn0 dc 0 ac 0.5 180
bcm ec 0 v = (v(outp) + v(outn)) / 2 - {vcm}
rcm ec fc 1e12
ccm fc 0 1
ecmc cmc vbcm fc 0 100

bod od 0 v = v(outp) - v(outn)

.control
set num_threads=1
ac dec 10 0.1 10
meas ac gain_db find vdb(od) at=1

alterparam vod = 0.5
reset
ac dec 10 0.1 10
meas ac gain_pos_db find vdb(od) at=1

alterparam vod = -0.5
reset
ac dec 10 0.1 10
meas ac gain_neg_db find vdb(od) at=1
let swing = ac3.gain_neg_db
if ac2.gain_pos_db < swing
  let swing = ac2.gain_pos_db
end
echo "gain_swing_db = $&swing"

* static transfer: the servo finds the differential input that holds each differential output
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let level = 0.1 * $k - 0.5
  set level = "$&level"
  alterparam vod = $level
  reset
  op
  let vod_v = v(outp) - v(outn)
  let vid_uv = 1e6 * (v(inp) - v(inn))
  echo "transfer_vod$k = $&vod_v"
  echo "transfer_vid_uv$k = $&vid_uv"
end
.endc
.end
