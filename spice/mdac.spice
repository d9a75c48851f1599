.subckt mdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 fb2_n fb1_n r1p_n r1n_n r1z_n
+ r2p_n r2n_n r2z_n vbn vbp vbcm vdda vssa

xamp sn sp resp resn cmc vbn vbp vdda vssa ota $ flip-around: the positive summing node drives inn
xcmfb resp resn cmc vcm vbcm phi1 phi2 vdda vssa cmfb

* c1 and c2, four separate units each so that their mismatch draws are independent. the drawn
* array also holds a ring of dummy units with both plates on vssa, which lvs drops as shorted
xc1p0 sp b1p cap_cmim w=6.4u l=6.4u $ 62.5 fF, top plate on the summing node
xc1p1 sp b1p cap_cmim w=6.4u l=6.4u
xc1p2 sp b1p cap_cmim w=6.4u l=6.4u
xc1p3 sp b1p cap_cmim w=6.4u l=6.4u
xc2p0 sp b2p cap_cmim w=6.4u l=6.4u
xc2p1 sp b2p cap_cmim w=6.4u l=6.4u
xc2p2 sp b2p cap_cmim w=6.4u l=6.4u
xc2p3 sp b2p cap_cmim w=6.4u l=6.4u
xc1n0 sn b1n cap_cmim w=6.4u l=6.4u
xc1n1 sn b1n cap_cmim w=6.4u l=6.4u
xc1n2 sn b1n cap_cmim w=6.4u l=6.4u
xc1n3 sn b1n cap_cmim w=6.4u l=6.4u
xc2n0 sn b2n cap_cmim w=6.4u l=6.4u
xc2n1 sn b2n cap_cmim w=6.4u l=6.4u
xc2n2 sn b2n cap_cmim w=6.4u l=6.4u
xc2n3 sn b2n cap_cmim w=6.4u l=6.4u

* phase drivers
xdp1an p1b phi1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xdp1ap p1b phi1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xdp1bn p1t p1b vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the eight input switches and the output short
xdp1bp p1t p1b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
xde1an e1b phi1e vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xde1ap e1b phi1e vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xde1bn e1t e1b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xde1bp e1t e1b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* switch gate drivers
* the steering decode arrives active low from its own cell; the first inverter drives the nmos
* gates and the second the pmos gates
xfa1n sat fb2_n vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ four 4/0.5 nmos gates
xfa1p sat fb2_n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xfa2n sab sat vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ four 16/0.5 pmos gates, about 0.3 pF
xfa2p sab sat vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xfb1n sbt fb1_n vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xfb1p sbt fb1_n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xfb2n sbb sbt vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xfb2p sbb sbt vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xrap1n rapt r1p_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ two 1/0.5 nmos gates
xrap1p rapt r1p_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrap2n rapb rapt vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ two 4/0.5 pmos gates
xrap2p rapb rapt vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xran1n rant r1n_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xran1p rant r1n_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xran2n ranb rant vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xran2p ranb rant vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xraz1n razt r1z_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xraz1p razt r1z_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xraz2n razb razt vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xraz2p razb razt vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrbp1n rbpt r2p_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbp1p rbpt r2p_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrbp2n rbpb rbpt vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbp2p rbpb rbpt vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrbn1n rbnt r2n_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbn1p rbnt r2n_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrbn2n rbnb rbnt vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbn2p rbnb rbnt vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrbz1n rbzt r2z_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbz1p rbzt r2z_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrbz2n rbzb rbzt vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbz2p rbzb rbzt vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* input and residue switches
* 0.5 um channels have a lower threshold than minimum length. on-resistance measured at slow_cold
* and 1.08 V is 0.8 kohm at 0.35 V and 0.85 V and 2.5 kohm at 0.6 V, flat within 1.7 kohm
xsi1pn b1p p1t vinp vssa sg13_lv_nmos w=4u l=0.5u ng=1
xsi1pp b1p p1b vinp vdda sg13_lv_pmos w=16u l=0.5u ng=1
xso1pn b1p sbt resp vssa sg13_lv_nmos w=4u l=0.5u ng=1
xso1pp b1p sbb resp vdda sg13_lv_pmos w=16u l=0.5u ng=1
xsi2pn b2p p1t vinp vssa sg13_lv_nmos w=4u l=0.5u ng=1
xsi2pp b2p p1b vinp vdda sg13_lv_pmos w=16u l=0.5u ng=1
xso2pn b2p sat resp vssa sg13_lv_nmos w=4u l=0.5u ng=1
xso2pp b2p sab resp vdda sg13_lv_pmos w=16u l=0.5u ng=1
xsi1nn b1n p1t vinn vssa sg13_lv_nmos w=4u l=0.5u ng=1
xsi1np b1n p1b vinn vdda sg13_lv_pmos w=16u l=0.5u ng=1
xso1nn b1n sbt resn vssa sg13_lv_nmos w=4u l=0.5u ng=1
xso1np b1n sbb resn vdda sg13_lv_pmos w=16u l=0.5u ng=1
xsi2nn b2n p1t vinn vssa sg13_lv_nmos w=4u l=0.5u ng=1
xsi2np b2n p1b vinn vdda sg13_lv_pmos w=16u l=0.5u ng=1
xso2nn b2n sat resn vssa sg13_lv_nmos w=4u l=0.5u ng=1
xso2np b2n sab resn vdda sg13_lv_pmos w=16u l=0.5u ng=1

* reference switches, the negative side taking the opposite reference
xsr1ppn b1p rapt vrefp vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr1ppp b1p rapb vrefp vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr1pnn b1p rant vrefn vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr1pnp b1p ranb vrefn vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr1pzn b1p razt vcm vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr1pzp b1p razb vcm vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr2ppn b2p rbpt vrefp vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr2ppp b2p rbpb vrefp vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr2pnn b2p rbnt vrefn vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr2pnp b2p rbnb vrefn vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr2pzn b2p rbzt vcm vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr2pzp b2p rbzb vcm vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr1npn b1n rapt vrefn vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr1npp b1n rapb vrefn vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr1nnn b1n rant vrefp vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr1nnp b1n ranb vrefp vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr1nzn b1n razt vcm vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr1nzp b1n razb vcm vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr2npn b2n rbpt vrefn vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr2npp b2n rbpb vrefn vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr2nnn b2n rbnt vrefp vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr2nnp b2n rbnb vrefp vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsr2nzn b2n rbzt vcm vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsr2nzp b2n rbzb vcm vdda sg13_lv_pmos w=4u l=0.5u ng=1

* summing-node reset to vcmi and output short
xsspn sp e1t vcmi vssa sg13_lv_nmos w=1u l=0.5u ng=1
xsspp sp e1b vcmi vdda sg13_lv_pmos w=4u l=0.5u ng=1
xssnn sn e1t vcmi vssa sg13_lv_nmos w=1u l=0.5u ng=1
xssnp sn e1b vcmi vdda sg13_lv_pmos w=4u l=0.5u ng=1
xsoutn resp p1t resn vssa sg13_lv_nmos w=4u l=0.5u ng=1
xsoutp resp p1b resn vdda sg13_lv_pmos w=16u l=0.5u ng=1

.ends mdac
