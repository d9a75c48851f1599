sar dac capacitances by their ac charge

.include $ROOT/spice/sardac.spice
.include $ROOT/spice/sarcomp.spice

* Each top plate is held at vcm by a probe source, with the comparator in reset as its load.
* During conversion (trk and trke low) a word with one bit set puts that bit's positive bank
* on vrefp and its negative bank on vrefn, so an ac drive on vrefp gives the positive bank
* against the all-zero word, and the negative bank as what the all-zero word adds. Driving the
* probes in antiphase gives each top plate's whole capacitance. While tracking with the top
* plates open (trk high, trke low), a drive on vcm gives the hold bank and a drive on the
* residue gives the tracking banks.
.param acref=0 accm=0 acres=0 actop=0 tracking=0
.param d8=0 d7=0 d6=0 d5=0 d4=0 d3=0 d2=0 d1=0 d0=0

vdda vdda 0 {vdd}
vrefp vrefp 0 dc {vrefp} ac {acref}
vrefn vrefn 0 {vrefn}
vcm vcm 0 dc {vcm} ac {accm}
vresp resp 0 dc {vcm} ac {acres}
vresn resn 0 dc {vcm} ac {-acres}
vtop topdc 0 {vcm}
vprobep topp topdc dc 0 ac {actop}
vproben topn topdc dc 0 ac {-actop}

vtrk trk 0 {tracking*vdd}
vtrke trke 0 0
vdac8 dac8 0 {d8*vdd}
vdac7 dac7 0 {d7*vdd}
vdac6 dac6 0 {d6*vdd}
vdac5 dac5 0 {d5*vdd}
vdac4 dac4 0 {d4*vdd}
vdac3 dac3 0 {d3*vdd}
vdac2 dac2 0 {d2*vdd}
vdac1 dac1 0 {d1*vdd}
vdac0 dac0 0 {d0*vdd}
vclk clk 0 0

xdac resp resn topp topn vrefp vrefn vcm trk trke dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ vdda 0 sardac
xcomp topn topp clk outp vdda 0 sarcomp
xload outp 0 cparasitic c=5f

.csparam fprobe = 100k

.control
* values cross from one ac plot to the next as strings
* all-zero word
alterparam acref = 1
reset
ac lin 1 $&fprobe $&fprobe
let c = abs(imag(i(vprobep))) / (2 * pi * fprobe)
set zero_p = "$&c"
let c = abs(imag(i(vproben))) / (2 * pi * fprobe)
set zero_n = "$&c"

* one bit at a time
set sum_p = 0
set sum_n = 0
foreach bit 8 7 6 5 4 3 2 1 0
  alterparam d$bit = 1
  reset
  ac lin 1 $&fprobe $&fprobe
  let cp = abs(imag(i(vprobep))) / (2 * pi * fprobe) - $zero_p
  let cn = $zero_n - abs(imag(i(vproben))) / (2 * pi * fprobe)
  echo "sar_cp_$bit = $&cp"
  echo "sar_cn_$bit = $&cn"
  let c = $sum_p + cp
  set sum_p = "$&c"
  let c = $sum_n + cn
  set sum_n = "$&c"
  alterparam d$bit = 0
end
let dummy_n = $zero_n - $sum_n
echo "dummy_n_f = $&dummy_n"
set dummy_n = "$&dummy_n"

* whole top plates
alterparam acref = 0
alterparam actop = 1
reset
ac lin 1 $&fprobe $&fprobe
let total_p = abs(imag(i(vprobep))) / (2 * pi * fprobe)
let total_n = abs(imag(i(vproben))) / (2 * pi * fprobe)
let ctop_p = total_p - $sum_p
let ctop_n = total_n - $sum_n - $dummy_n
echo "total_p_f = $&total_p"
echo "total_n_f = $&total_n"
echo "sar_ctop_p = $&ctop_p"
echo "sar_ctop_n = $&ctop_n"

* tracking, hold bank and tracking banks
alterparam actop = 0
alterparam tracking = 1
alterparam accm = 1
reset
ac lin 1 $&fprobe $&fprobe
let hold_p = abs(imag(i(vprobep))) / (2 * pi * fprobe)
let hold_n = abs(imag(i(vproben))) / (2 * pi * fprobe)
echo "sar_chold_p = $&hold_p"
echo "sar_chold_n = $&hold_n"
alterparam accm = 0
alterparam acres = 1
reset
ac lin 1 $&fprobe $&fprobe
let tracked_p = abs(imag(i(vprobep))) / (2 * pi * fprobe)
let tracked_n = abs(imag(i(vproben))) / (2 * pi * fprobe)
echo "tracked_p_f = $&tracked_p"
echo "tracked_n_f = $&tracked_n"
.endc

.end
