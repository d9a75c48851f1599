.subckt cmfb outp outn cmc vcm vbcm phi1 phi2 vdda vssa

* phase drivers
xd1an phi1b phi1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 $ each phase drives four small gates
xd1ap phi1b phi1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xd1bn phi1t phi1b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xd1bp phi1t phi1b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xd2an phi2b phi2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xd2ap phi2b phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xd2bn phi2t phi2b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xd2bp phi2t phi2b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* sense
xcsp cmc outp cap_cmim w=8u l=8u $ 97 fF, bottom plate on the output
xcsn cmc outn cap_cmim w=8u l=8u

* refresh
xcrp bp ap cap_cmim w=5.7u l=5.7u $ 49 fF, half the sense capacitor, so that reset settles it quickly
xcrn bn an cap_cmim w=5.7u l=5.7u

* switches
* every node sits between 0.3 V and 0.85 V, so all are transmission gates with 0.5 um channels,
* because short devices are nearly off at mid-rail at 1.08 V
xs1n ap phi1t vcm vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
xs1p ap phi1b vcm vdda sg13_lv_pmos w=1u l=0.5u ng=1
xs2n bp phi1t vbcm vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
xs2p bp phi1b vbcm vdda sg13_lv_pmos w=1u l=0.5u ng=1
xs3n an phi1t vcm vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
xs3p an phi1b vcm vdda sg13_lv_pmos w=1u l=0.5u ng=1
xs4n bn phi1t vbcm vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
xs4p bn phi1b vbcm vdda sg13_lv_pmos w=1u l=0.5u ng=1
xs5n ap phi2t outp vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
xs5p ap phi2b outp vdda sg13_lv_pmos w=1u l=0.5u ng=1
xs6n bp phi2t cmc vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
xs6p bp phi2b cmc vdda sg13_lv_pmos w=1u l=0.5u ng=1
xs7n an phi2t outn vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
xs7p an phi2b outn vdda sg13_lv_pmos w=1u l=0.5u ng=1
xs8n bn phi2t cmc vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
xs8p bn phi2b cmc vdda sg13_lv_pmos w=1u l=0.5u ng=1
.ends cmfb
