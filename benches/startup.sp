bias start-up from a supply ramp

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice

* every node starts at zero, and the ramp ends at 1 us
vdda vdda 0 pwl(0 0 1u {vdd})
xbias vbn vbp vbcm vcmi vdda 0 bias

* the ota as the bias load
xload vcmi vcmi outp outn vbcm vbn vbp vdda 0 ota

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 41u
* the main branch current is read across the core resistor
meas tran vfinal find v(xbias.ns) at = 40u
let vstart = 0.9 * vfinal
meas tran tcross when v(xbias.ns) = $&vstart rise = last
* a bias that is up before the ramp ends counts as zero
let t_start_us = (tcross - 1u) * 1e6
if t_start_us < 0
  let t_start_us = 0
end
echo "t_start_us = $&t_start_us"
meas tran st_final_v find v(xbias.st) at = 40u
.endc
.end
