rc divider with a known answer

v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 3k
c1 out 0 1n

.control
op
let half = v(out)
echo "divided_v = $&half"
ac lin 3 0.5e3 1.5e3
meas ac gain_db find vdb(out) at = 1e3
.endc

.end
