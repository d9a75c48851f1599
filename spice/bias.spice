.subckt bias vbn vbp vbcm vcmi vdda vssa

* constant-gm core
xn1 vbn vbn vssa vssa sg13_lv_nmos w=2u l=4u ng=1 $ unit nmos, 1 uA, mirrored by the ota's tails and sinks
xn2 vbp vbn ns vssa sg13_lv_nmos w=16u l=4u ng=8 $ k = 8, weak inversion
xr1 ns vssa vssa rppd w=0.5u l=200u b=0 $ 104 kohm, 1 uA from n vt ln 8 / r
xp1 vbn vbp vdda vdda sg13_lv_pmos w=2u l=4u ng=1 $ unit pmos, 1 uA
xp2 vbp vbp vdda vdda sg13_lv_pmos w=2u l=4u ng=1

* start-up
xps st vssa vdda vdda sg13_lv_pmos w=0.15u l=40u ng=1 $ weak pull-up, 0.15 uA, always on
xns st vbn vssa vssa sg13_lv_nmos w=4u l=1u ng=1 $ eight units' strength, holds st low once vbn is up
xnk vbp st vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 $ pulls vbp down from the all-off state, long to leak little once off

* ota input common mode: a replica of the input device over its tail
xpc vcmi vbp vdda vdda sg13_lv_pmos w=1u l=4u ng=1 $ 0.5 uA
xnca vcmi vcmi nc vssa sg13_lv_nmos w=3.2u l=1u ng=1 $ input pair density
xncb nc nc vssa vssa sg13_lv_nmos w=2u l=1u ng=1 $ sets the ota tail's drain, 0.18 V at fast_hot

* cmfb reference, the same replica as the ota's own common-mode reference
xpm vbcm vbp vdda vdda sg13_lv_pmos w=1u l=8u ng=1 $ 0.25 uA
xnma vbcm vbcm nm vssa sg13_lv_nmos w=1.6u l=1u ng=1
xnmb nm nm vssa vssa sg13_lv_nmos w=1u l=1u ng=1
.ends bias
