.subckt ota inp inn outp outn cmc vbn vbp vdda vssa

* first stage, telescopic
xtail ns vbn vssa vssa sg13_lv_nmos w=5u l=4u ng=1 $ 2.5 bias units
xinp cp inp ns vssa sg13_lv_nmos w=8u l=1u ng=2 $ about 1.4 uA, weak inversion for gm/id
xinn cn inn ns vssa sg13_lv_nmos w=8u l=1u ng=2
xcasp xp vc cp vssa sg13_lv_nmos w=8u l=1u ng=2 $ short nmos has an early voltage near 1 V, hence the cascode
xcasn xn vc cn vssa sg13_lv_nmos w=8u l=1u ng=2
xloadp xp vbp vdda vdda sg13_lv_pmos w=4.4u l=4u ng=1 $ the input device's current and half the cm pair's
xloadn xn vbp vdda vdda sg13_lv_pmos w=4.4u l=4u ng=1

* common-mode control
* the pair has its own tail and feeds the cascode sources, so a floating summing node cannot move
* the output common mode and the pair costs no gain
xcmtail nk vbn vssa vssa sg13_lv_nmos w=5u l=4u ng=1 $ 2.5 bias units
xcmc dk cmc nk vssa sg13_lv_nmos w=2u l=1u ng=1 $ raising cmc lowers the output common mode
xcmk vdda vc dk vssa sg13_lv_nmos w=6u l=1u ng=1 $ holds dk near cp, so dibl does not favour this side
xcmrp cp ref nk vssa sg13_lv_nmos w=1u l=1u ng=1 $ dense, keeps nk low enough for drains on cp
xcmrn cn ref nk vssa sg13_lv_nmos w=1u l=1u ng=1

* cascode bias and common-mode reference
xcbp vc vbp vdda vdda sg13_lv_pmos w=1u l=8u ng=1 $ 0.25 uA
xcba vc vc cb vssa sg13_lv_nmos w=0.3u l=12u ng=1 $ dense, leaves about 0.15 V across the input devices
xrfp ref vbp vdda vdda sg13_lv_pmos w=1u l=8u ng=1 $ 0.25 uA
xrfa ref ref cb vssa sg13_lv_nmos w=1.6u l=1u ng=1 $ input pair density, tracks vbcm from the bias
xcbb cb cb vssa vssa sg13_lv_nmos w=2u l=1u ng=1 $ tail replica, 0.5 uA

* second stage
xdrvp outp xp vdda vdda sg13_lv_pmos w=24u l=1u ng=4 $ 4 uA, wide so that xp sits high at 1.08 V
xdrvn outn xn vdda vdda sg13_lv_pmos w=24u l=1u ng=4
xsinkp outp vbn vssa vssa sg13_lv_nmos w=12u l=8u ng=4 $ 4 uA, long for output resistance
xsinkn outn vbn vssa vssa sg13_lv_nmos w=12u l=8u ng=4

* miller compensation
xrzp xp zp vssa rppd w=0.5u l=25u b=1 $ 26 kohm in one bend, lhp zero on the output pole with the sar load
xrzn xn zn vssa rppd w=0.5u l=25u b=1
xccp zp outp cap_cmim w=20u l=20u $ 0.6 pF, bottom plate on the output
xccn zn outn cap_cmim w=20u l=20u
.ends ota
