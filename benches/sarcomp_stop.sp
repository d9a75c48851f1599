sar comparator alone, strobed near balance until the simulator stops

.include header.spice
.include ../../spice/sarcomp.spice

.param vdd=1.2 vcm=0.6 fclk=4e6
.param offset=-0.25m span=1m strobes=1200

vvdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})

* inputs offset below balance and swept over span/2 in the run, through the sar top plates
vinp inp_source 0 pwl(0 {vcm+offset/2-span/4} {strobes/fclk} {vcm+offset/2+span/4})
vinn inn_source 0 pwl(0 {vcm-offset/2+span/4} {strobes/fclk} {vcm-offset/2-span/4})
xrinp inp_source inp 0 rppd w=0.5u l=192u
xrinn inn_source inn 0 rppd w=0.5u l=192u
xctopp inp 0 cap_cmim w=19u l=19u
xctopn inn 0 cap_cmim w=19u l=19u

xcomp inp inn clk outp vdda 0 sarcomp
xload outp 0 cparasitic c=5f

.option method=gear rshunt=1e12 reltol=5e-4
.csparam tstop={strobes/fclk}
.control
tran 1n $&tstop 0 20n uic
let end_time = time[length(time) - 1]
echo "end_time = $&end_time"
rusage all
.endc
.end
