sar dac reference switches, break-before-make in every bit

.include $ROOT/spice/sardac.spice

* supplies and references ramp up from zero, so that the gate logic starts from a known state
vdda vdda 0 pwl(0 0 20n {vdd})
vrp vrp0 0 pwl(0 0 20n {vrefp})
vrn vrn0 0 pwl(0 0 20n {vrefn})
vcm vcm0 0 pwl(0 0 20n {vcm})
rrp vrp0 vrefp 50
rrn vrn0 vrefn 50
rcm vcm0 vcm 50
rresp vcm resp 1k
rresn vcm resn 1k

* one tracking phase, then every bit toggles each period
vtrk trk 0 pwl(0 0 50n 0 51n {vdd} 1u {vdd} 1.001u 0)
vtrke trke 0 pwl(0 0 50n 0 51n {vdd} 0.9u {vdd} 0.901u 0)
vdac dac 0 pulse(0 {vdd} 1.25u 1n 1n 249n 500n)
xdut resp resn topp topn vrefp vrefn vcm trk trke dac dac dac dac dac dac dac dac dac vdda 0 sardac

.option method=gear reltol=1e-4
.csparam supply={vdd}

.control
tran 0.5n 2.3u uic
* both switches of one bottom plate conduct only if both gate drives are past a threshold, so
* the smaller of the two drives is the overlap
let worst = 0
foreach bit 0 1 2 3 4 5 6 7 8
  let drive_high = supply - v(xdut.gp$bit)
  let drive_low = v(xdut.gn$bit)
  let overlap = drive_high * (drive_high le drive_low) + drive_low * (drive_high gt drive_low)
  meas tran overlap$bit max overlap from=1.2u to=2.3u
  if overlap$bit > worst
    let worst = overlap$bit
  end
  let drive_high_n = supply - v(xdut.gnb$bit)
  let drive_low_n = v(xdut.gpb$bit)
  let overlap_n = drive_high_n * (drive_high_n le drive_low_n) + drive_low_n * (drive_high_n gt drive_low_n)
  meas tran overlapn$bit max overlap_n from=1.2u to=2.3u
  if overlapn$bit > worst
    let worst = overlapn$bit
  end
end
echo "overlap_v = $&worst"
.endc
.end
