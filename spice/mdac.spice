.subckt mdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 dp dn modeb vbn vbp vbcm vdda vssa

xamp sn sp resp resn cmc vbn vbp vdda vssa ota $ flip-around: the positive summing node drives inn
xcmfb resp resn cmc vcm vbcm phi1 phi2 vdda vssa cmfb

* c1 and c2, four separate units each so that their mismatch draws are independent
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

* steering decode: in phi2, mode a puts c2 in feedback and c1 on d vref, mode b swaps them
xdmbn mb modeb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xdmbp mb modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdnzp0 dnzs0 dp vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdnzp1 nz dn dnzs0 vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdnzn0 nz dp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xdnzn1 nz dn vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xdsan0 dsas0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdsan1 sab mb dsas0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdsap0 sab phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdsap1 sab mb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdsain sat sab vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xdsaip sat sab vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xdsbn0 dsbs0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdsbn1 sbb modeb dsbs0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdsbp0 sbb phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdsbp1 sbb modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdsbin sbt sbb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xdsbip sbt sbb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xdapn0 daps0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdapn1 daps1 mb daps0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdapn2 rapb dp daps1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdapp0 rapb phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdapp1 rapb mb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdapp2 rapb dp vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdapin rapt rapb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xdapip rapt rapb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xdann0 dans0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdann1 dans1 mb dans0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdann2 ranb dn dans1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdanp0 ranb phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdanp1 ranb mb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdanp2 ranb dn vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdanin rant ranb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xdanip rant ranb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xdazn0 dazs0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdazn1 dazs1 mb dazs0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdazn2 razb nz dazs1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdazp0 razb phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdazp1 razb mb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdazp2 razb nz vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdazin razt razb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xdazip razt razb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xdbpn0 dbps0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbpn1 dbps1 modeb dbps0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbpn2 rbpb dp dbps1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbpp0 rbpb phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbpp1 rbpb modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbpp2 rbpb dp vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbpin rbpt rbpb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xdbpip rbpt rbpb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xdbnn0 dbns0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbnn1 dbns1 modeb dbns0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbnn2 rbnb dn dbns1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbnp0 rbnb phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbnp1 rbnb modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbnp2 rbnb dn vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbnin rbnt rbnb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xdbnip rbnt rbnb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xdbzn0 dbzs0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbzn1 dbzs1 modeb dbzs0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbzn2 rbzb nz dbzs1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbzp0 rbzb phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbzp1 rbzb modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbzp2 rbzb nz vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbzin rbzt rbzb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xdbzip rbzt rbzb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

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

* wire loads, estimated at 0.2 fF per um of metal2 or metal3 over substrate
xwsp sp vssa cparasitic c=8f $ summing node, 40 um across the capacitor array to the ota
xwsn sn vssa cparasitic c=8f
xwrp resp vssa cparasitic c=40f $ residue, 200 um to the sar array
xwrn resn vssa cparasitic c=40f
xwvp vrefp vssa cparasitic c=30f $ reference lines, 150 um along the switch row
xwvn vrefn vssa cparasitic c=30f
xwvc vcm vssa cparasitic c=30f
.ends mdac
