bias start-up from a supply ramp

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice

* every node starts at zero, and the ramp ends at tramp
.param tramp=1u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
xbias vbn vbp vbcm vcmi vdda 0 bias

* the ota as the bias load
xload vcmi vcmi outp outn vbcm vbn vbp vdda 0 ota

* a slow ramp gets a coarser print step, 1 us at a 1 ms ramp
.csparam tramp = {tramp}
.csparam tstep = {max(10n, tramp/1000)}
.csparam tstop = {tramp+40u}
.csparam tend = {tramp+39u}

.option method=gear reltol=1e-4
.control
set num_threads=1
tran $&tstep $&tstop
* the main branch current is read across the core resistor
meas tran vfinal find v(xbias.ns) at = $&tend
let vstart = 0.9 * vfinal
meas tran tcross when v(xbias.ns) = $&vstart rise = last
* a bias that is up before the ramp ends, or within one print step of its end, counts as zero
let t_start_us = (tcross - tramp) * 1e6
if t_start_us < tstep * 1e6
  let t_start_us = 0
end
echo "t_start_us = $&t_start_us"
meas tran st_final_v find v(xbias.st) at = $&tend
.endc
.end
