.subckt sardac resp resn topp topn vrefp vrefn vcm trk trke dac8 dac7 dac6 dac5 dac4 dac3 dac2
+ dac1 dac0 vdda vssa

* track and trke buffers
xtrk1n trkb trk vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic-level input, minimum
xtrk1p trkb trk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtrk2n trkbuf trkb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xtrk2p trkbuf trkb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xtrke1n trkeb trke vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the top switches' pmos gates
xtrke1p trkeb trke vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xtrke2n trkebuf trkeb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xtrke2p trkebuf trkeb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* break-before-make
* tracking switches close only while trk and its delayed copy are both high, and reference
* switches only while both are low, which leaves a gap of 8 to 11 ns at each edge of trk
xdel1n trkdb trkbuf vssa vssa sg13_lv_nmos w=0.3u l=4u ng=1 $ slow stages, about 4 ns each at typical
xdel1p trkdb trkbuf vdda vdda sg13_lv_pmos w=0.3u l=4u ng=1
xdel2n trkds trkdb vssa vssa sg13_lv_nmos w=0.3u l=4u ng=1
xdel2p trkds trkdb vdda vdda sg13_lv_pmos w=0.3u l=4u ng=1
xsq1n trkdsb trkds vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ squares the delay's slow edge, so that every interlock switches at once and briefly
xsq1p trkdsb trkds vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xsq2n trkd trkdsb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xsq2p trkd trkdsb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xtonan1 tonmid trkbuf vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xtonan2 tonnand trkd tonmid vssa sg13_lv_nmos w=1u l=0.13u ng=1
xtonap1 tonnand trkbuf vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtonap2 tonnand trkd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xton1n ton tonnand vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 $ 18 tracking nmos gates, about 0.1 pF, kept for sharp edges
xton1p ton tonnand vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4
xton2n tonb ton vssa vssa sg13_lv_nmos w=8u l=0.13u ng=4 $ 18 tracking pmos gates, about 0.25 pF
xton2p tonb ton vdda vdda sg13_lv_pmos w=16u l=0.13u ng=8
xronrn1 refon trkbuf vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xronrn2 refon trkd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xronrp1 ronmid trkbuf vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xronrp2 refon trkd ronmid vdda sg13_lv_pmos w=4u l=0.13u ng=2
xroffn refoff refon vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xroffp refoff refon vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* top plates to vcm while trke is high
xtopnp topp trkebuf vcm vssa sg13_lv_nmos w=2u l=0.4u ng=1 $ settles in the 6 periods of tracking, l = 0.4 um for the low vth
xtoppp topp trkeb vcm vdda sg13_lv_pmos w=6u l=0.4u ng=2
xtopnn topn trkebuf vcm vssa sg13_lv_nmos w=2u l=0.4u ng=1
xtoppn topn trkeb vcm vdda sg13_lv_pmos w=6u l=0.4u ng=2

* bit 8, 128 units a side
xnand8n1 nandmid8 refon vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand8n2 nandlow8 dac8 nandmid8 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand8n3 gp8 gnb8 nandlow8 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefp side waits for the vrefn switch to open
xnand8p1 gp8 refon vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand8p2 gp8 dac8 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand8p3 gp8 gnb8 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnor8n1 gn8 refoff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor8n2 gn8 dac8 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor8n3 gn8 gpb8 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefn side waits for the vrefp switch to open
xnor8p1 normid8 refoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor8p2 norlow8 dac8 normid8 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor8p3 gn8 gpb8 norlow8 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvp8n gpb8 gp8 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp8p gpb8 gp8 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvn8n gnb8 gn8 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvn8p gnb8 gn8 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtrkp8n botp8 ton resp vssa sg13_lv_nmos w=5u l=0.4u ng=2 $ on-resistance 0.61 to 2.40 kohm over 0.35 to 0.85 V at slow_cold and 1.08 V
xtrkp8p botp8 tonb resp vdda sg13_lv_pmos w=15u l=0.4u ng=2
xtrkn8n botn8 ton resn vssa sg13_lv_nmos w=5u l=0.4u ng=2
xtrkn8p botn8 tonb resn vdda sg13_lv_pmos w=15u l=0.4u ng=2
xrefp8h botp8 gp8 vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ settles a step well inside the 125 ns before a strobe
xrefp8l botp8 gn8 vrefn vssa sg13_lv_nmos w=1u l=0.13u ng=1
xrefn8h botn8 gnb8 vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1
xrefn8l botn8 gpb8 vrefn vssa sg13_lv_nmos w=1u l=0.13u ng=1
xcp8_0 topp botp8 cap_cmim w=1.15u l=1.15u $ 2.17 fF, the smallest square cmim whose area meets MIM.f (1.30 um2)
xcp8_1 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_2 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_3 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_4 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_5 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_6 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_7 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_8 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_9 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_10 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_11 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_12 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_13 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_14 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_15 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_16 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_17 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_18 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_19 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_20 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_21 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_22 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_23 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_24 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_25 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_26 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_27 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_28 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_29 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_30 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_31 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_32 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_33 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_34 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_35 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_36 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_37 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_38 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_39 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_40 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_41 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_42 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_43 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_44 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_45 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_46 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_47 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_48 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_49 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_50 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_51 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_52 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_53 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_54 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_55 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_56 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_57 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_58 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_59 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_60 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_61 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_62 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_63 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_64 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_65 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_66 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_67 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_68 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_69 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_70 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_71 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_72 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_73 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_74 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_75 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_76 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_77 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_78 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_79 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_80 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_81 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_82 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_83 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_84 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_85 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_86 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_87 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_88 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_89 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_90 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_91 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_92 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_93 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_94 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_95 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_96 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_97 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_98 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_99 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_100 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_101 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_102 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_103 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_104 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_105 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_106 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_107 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_108 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_109 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_110 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_111 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_112 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_113 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_114 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_115 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_116 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_117 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_118 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_119 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_120 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_121 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_122 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_123 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_124 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_125 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_126 topp botp8 cap_cmim w=1.15u l=1.15u
xcp8_127 topp botp8 cap_cmim w=1.15u l=1.15u
xcn8_0 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_1 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_2 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_3 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_4 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_5 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_6 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_7 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_8 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_9 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_10 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_11 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_12 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_13 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_14 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_15 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_16 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_17 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_18 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_19 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_20 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_21 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_22 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_23 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_24 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_25 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_26 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_27 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_28 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_29 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_30 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_31 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_32 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_33 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_34 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_35 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_36 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_37 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_38 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_39 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_40 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_41 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_42 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_43 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_44 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_45 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_46 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_47 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_48 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_49 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_50 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_51 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_52 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_53 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_54 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_55 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_56 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_57 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_58 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_59 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_60 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_61 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_62 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_63 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_64 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_65 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_66 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_67 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_68 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_69 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_70 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_71 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_72 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_73 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_74 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_75 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_76 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_77 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_78 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_79 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_80 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_81 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_82 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_83 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_84 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_85 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_86 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_87 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_88 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_89 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_90 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_91 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_92 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_93 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_94 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_95 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_96 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_97 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_98 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_99 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_100 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_101 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_102 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_103 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_104 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_105 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_106 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_107 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_108 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_109 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_110 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_111 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_112 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_113 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_114 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_115 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_116 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_117 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_118 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_119 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_120 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_121 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_122 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_123 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_124 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_125 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_126 topn botn8 cap_cmim w=1.15u l=1.15u
xcn8_127 topn botn8 cap_cmim w=1.15u l=1.15u

* bit 7, 64 units a side
xnand7n1 nandmid7 refon vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand7n2 nandlow7 dac7 nandmid7 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand7n3 gp7 gnb7 nandlow7 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefp side waits for the vrefn switch to open
xnand7p1 gp7 refon vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand7p2 gp7 dac7 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand7p3 gp7 gnb7 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnor7n1 gn7 refoff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor7n2 gn7 dac7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor7n3 gn7 gpb7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefn side waits for the vrefp switch to open
xnor7p1 normid7 refoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor7p2 norlow7 dac7 normid7 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor7p3 gn7 gpb7 norlow7 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvp7n gpb7 gp7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp7p gpb7 gp7 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvn7n gnb7 gn7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvn7p gnb7 gn7 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtrkp7n botp7 ton resp vssa sg13_lv_nmos w=2.5u l=0.4u ng=1 $ half of bit 8, so each bit tracks with the same time constant
xtrkp7p botp7 tonb resp vdda sg13_lv_pmos w=7.5u l=0.4u ng=2
xtrkn7n botn7 ton resn vssa sg13_lv_nmos w=2.5u l=0.4u ng=1
xtrkn7p botn7 tonb resn vdda sg13_lv_pmos w=7.5u l=0.4u ng=2
xrefp7h botp7 gp7 vrefp vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrefp7l botp7 gn7 vrefn vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefn7h botn7 gnb7 vrefp vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrefn7l botn7 gpb7 vrefn vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp7_0 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_1 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_2 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_3 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_4 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_5 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_6 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_7 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_8 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_9 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_10 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_11 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_12 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_13 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_14 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_15 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_16 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_17 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_18 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_19 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_20 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_21 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_22 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_23 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_24 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_25 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_26 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_27 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_28 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_29 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_30 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_31 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_32 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_33 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_34 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_35 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_36 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_37 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_38 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_39 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_40 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_41 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_42 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_43 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_44 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_45 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_46 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_47 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_48 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_49 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_50 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_51 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_52 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_53 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_54 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_55 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_56 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_57 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_58 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_59 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_60 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_61 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_62 topp botp7 cap_cmim w=1.15u l=1.15u
xcp7_63 topp botp7 cap_cmim w=1.15u l=1.15u
xcn7_0 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_1 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_2 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_3 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_4 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_5 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_6 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_7 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_8 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_9 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_10 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_11 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_12 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_13 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_14 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_15 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_16 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_17 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_18 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_19 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_20 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_21 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_22 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_23 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_24 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_25 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_26 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_27 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_28 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_29 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_30 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_31 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_32 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_33 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_34 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_35 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_36 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_37 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_38 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_39 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_40 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_41 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_42 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_43 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_44 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_45 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_46 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_47 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_48 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_49 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_50 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_51 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_52 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_53 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_54 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_55 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_56 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_57 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_58 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_59 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_60 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_61 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_62 topn botn7 cap_cmim w=1.15u l=1.15u
xcn7_63 topn botn7 cap_cmim w=1.15u l=1.15u

* bit 6, 32 units a side
xnand6n1 nandmid6 refon vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand6n2 nandlow6 dac6 nandmid6 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand6n3 gp6 gnb6 nandlow6 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefp side waits for the vrefn switch to open
xnand6p1 gp6 refon vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand6p2 gp6 dac6 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand6p3 gp6 gnb6 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnor6n1 gn6 refoff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor6n2 gn6 dac6 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor6n3 gn6 gpb6 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefn side waits for the vrefp switch to open
xnor6p1 normid6 refoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor6p2 norlow6 dac6 normid6 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor6p3 gn6 gpb6 norlow6 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvp6n gpb6 gp6 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp6p gpb6 gp6 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvn6n gnb6 gn6 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvn6p gnb6 gn6 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtrkp6n botp6 ton resp vssa sg13_lv_nmos w=1.25u l=0.4u ng=1 $ scaled with the bit's weight
xtrkp6p botp6 tonb resp vdda sg13_lv_pmos w=3.75u l=0.4u ng=1
xtrkn6n botn6 ton resn vssa sg13_lv_nmos w=1.25u l=0.4u ng=1
xtrkn6p botn6 tonb resn vdda sg13_lv_pmos w=3.75u l=0.4u ng=1
xrefp6h botp6 gp6 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefp6l botp6 gn6 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xrefn6h botn6 gnb6 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefn6l botn6 gpb6 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp6_0 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_1 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_2 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_3 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_4 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_5 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_6 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_7 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_8 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_9 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_10 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_11 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_12 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_13 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_14 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_15 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_16 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_17 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_18 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_19 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_20 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_21 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_22 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_23 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_24 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_25 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_26 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_27 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_28 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_29 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_30 topp botp6 cap_cmim w=1.15u l=1.15u
xcp6_31 topp botp6 cap_cmim w=1.15u l=1.15u
xcn6_0 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_1 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_2 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_3 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_4 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_5 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_6 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_7 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_8 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_9 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_10 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_11 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_12 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_13 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_14 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_15 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_16 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_17 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_18 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_19 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_20 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_21 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_22 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_23 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_24 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_25 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_26 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_27 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_28 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_29 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_30 topn botn6 cap_cmim w=1.15u l=1.15u
xcn6_31 topn botn6 cap_cmim w=1.15u l=1.15u

* bit 5, 16 units a side
xnand5n1 nandmid5 refon vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand5n2 nandlow5 dac5 nandmid5 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand5n3 gp5 gnb5 nandlow5 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefp side waits for the vrefn switch to open
xnand5p1 gp5 refon vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand5p2 gp5 dac5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand5p3 gp5 gnb5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnor5n1 gn5 refoff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor5n2 gn5 dac5 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor5n3 gn5 gpb5 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefn side waits for the vrefp switch to open
xnor5p1 normid5 refoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor5p2 norlow5 dac5 normid5 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor5p3 gn5 gpb5 norlow5 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvp5n gpb5 gp5 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp5p gpb5 gp5 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvn5n gnb5 gn5 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvn5p gnb5 gn5 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtrkp5n botp5 ton vcm vssa sg13_lv_nmos w=0.63u l=0.4u ng=1 $ holds vcm while the others track, scaled with the weight
xtrkp5p botp5 tonb vcm vdda sg13_lv_pmos w=1.88u l=0.4u ng=1
xtrkn5n botn5 ton vcm vssa sg13_lv_nmos w=0.63u l=0.4u ng=1
xtrkn5p botn5 tonb vcm vdda sg13_lv_pmos w=1.88u l=0.4u ng=1
xrefp5h botp5 gp5 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefp5l botp5 gn5 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xrefn5h botn5 gnb5 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefn5l botn5 gpb5 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp5_0 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_1 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_2 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_3 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_4 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_5 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_6 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_7 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_8 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_9 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_10 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_11 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_12 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_13 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_14 topp botp5 cap_cmim w=1.15u l=1.15u
xcp5_15 topp botp5 cap_cmim w=1.15u l=1.15u
xcn5_0 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_1 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_2 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_3 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_4 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_5 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_6 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_7 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_8 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_9 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_10 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_11 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_12 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_13 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_14 topn botn5 cap_cmim w=1.15u l=1.15u
xcn5_15 topn botn5 cap_cmim w=1.15u l=1.15u

* bit 4, 8 units a side
xnand4n1 nandmid4 refon vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand4n2 nandlow4 dac4 nandmid4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand4n3 gp4 gnb4 nandlow4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefp side waits for the vrefn switch to open
xnand4p1 gp4 refon vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand4p2 gp4 dac4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand4p3 gp4 gnb4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnor4n1 gn4 refoff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor4n2 gn4 dac4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor4n3 gn4 gpb4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefn side waits for the vrefp switch to open
xnor4p1 normid4 refoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor4p2 norlow4 dac4 normid4 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor4p3 gn4 gpb4 norlow4 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvp4n gpb4 gp4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp4p gpb4 gp4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvn4n gnb4 gn4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvn4p gnb4 gn4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtrkp4n botp4 ton resp vssa sg13_lv_nmos w=0.32u l=0.4u ng=1
xtrkp4p botp4 tonb resp vdda sg13_lv_pmos w=0.94u l=0.4u ng=1
xtrkn4n botn4 ton resn vssa sg13_lv_nmos w=0.32u l=0.4u ng=1
xtrkn4p botn4 tonb resn vdda sg13_lv_pmos w=0.94u l=0.4u ng=1
xrefp4h botp4 gp4 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefp4l botp4 gn4 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xrefn4h botn4 gnb4 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefn4l botn4 gpb4 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp4_0 topp botp4 cap_cmim w=1.15u l=1.15u
xcp4_1 topp botp4 cap_cmim w=1.15u l=1.15u
xcp4_2 topp botp4 cap_cmim w=1.15u l=1.15u
xcp4_3 topp botp4 cap_cmim w=1.15u l=1.15u
xcp4_4 topp botp4 cap_cmim w=1.15u l=1.15u
xcp4_5 topp botp4 cap_cmim w=1.15u l=1.15u
xcp4_6 topp botp4 cap_cmim w=1.15u l=1.15u
xcp4_7 topp botp4 cap_cmim w=1.15u l=1.15u
xcn4_0 topn botn4 cap_cmim w=1.15u l=1.15u
xcn4_1 topn botn4 cap_cmim w=1.15u l=1.15u
xcn4_2 topn botn4 cap_cmim w=1.15u l=1.15u
xcn4_3 topn botn4 cap_cmim w=1.15u l=1.15u
xcn4_4 topn botn4 cap_cmim w=1.15u l=1.15u
xcn4_5 topn botn4 cap_cmim w=1.15u l=1.15u
xcn4_6 topn botn4 cap_cmim w=1.15u l=1.15u
xcn4_7 topn botn4 cap_cmim w=1.15u l=1.15u

* bit 3, 4 units a side
xnand3n1 nandmid3 refon vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand3n2 nandlow3 dac3 nandmid3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand3n3 gp3 gnb3 nandlow3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefp side waits for the vrefn switch to open
xnand3p1 gp3 refon vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand3p2 gp3 dac3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand3p3 gp3 gnb3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnor3n1 gn3 refoff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor3n2 gn3 dac3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor3n3 gn3 gpb3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefn side waits for the vrefp switch to open
xnor3p1 normid3 refoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor3p2 norlow3 dac3 normid3 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor3p3 gn3 gpb3 norlow3 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvp3n gpb3 gp3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp3p gpb3 gp3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvn3n gnb3 gn3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvn3p gnb3 gn3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtrkp3n botp3 ton resp vssa sg13_lv_nmos w=0.16u l=0.4u ng=1
xtrkp3p botp3 tonb resp vdda sg13_lv_pmos w=0.47u l=0.4u ng=1
xtrkn3n botn3 ton resn vssa sg13_lv_nmos w=0.16u l=0.4u ng=1
xtrkn3p botn3 tonb resn vdda sg13_lv_pmos w=0.47u l=0.4u ng=1
xrefp3h botp3 gp3 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefp3l botp3 gn3 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xrefn3h botn3 gnb3 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefn3l botn3 gpb3 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3_0 topp botp3 cap_cmim w=1.15u l=1.15u
xcp3_1 topp botp3 cap_cmim w=1.15u l=1.15u
xcp3_2 topp botp3 cap_cmim w=1.15u l=1.15u
xcp3_3 topp botp3 cap_cmim w=1.15u l=1.15u
xcn3_0 topn botn3 cap_cmim w=1.15u l=1.15u
xcn3_1 topn botn3 cap_cmim w=1.15u l=1.15u
xcn3_2 topn botn3 cap_cmim w=1.15u l=1.15u
xcn3_3 topn botn3 cap_cmim w=1.15u l=1.15u

* bit 2, 2 units a side
xnand2n1 nandmid2 refon vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand2n2 nandlow2 dac2 nandmid2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand2n3 gp2 gnb2 nandlow2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefp side waits for the vrefn switch to open
xnand2p1 gp2 refon vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand2p2 gp2 dac2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand2p3 gp2 gnb2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnor2n1 gn2 refoff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor2n2 gn2 dac2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor2n3 gn2 gpb2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefn side waits for the vrefp switch to open
xnor2p1 normid2 refoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor2p2 norlow2 dac2 normid2 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor2p3 gn2 gpb2 norlow2 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvp2n gpb2 gp2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp2p gpb2 gp2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvn2n gnb2 gn2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvn2p gnb2 gn2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtrkp2n botp2 ton resp vssa sg13_lv_nmos w=0.15u l=0.4u ng=1 $ nmos at the kit's minimum width
xtrkp2p botp2 tonb resp vdda sg13_lv_pmos w=0.24u l=0.4u ng=1
xtrkn2n botn2 ton resn vssa sg13_lv_nmos w=0.15u l=0.4u ng=1
xtrkn2p botn2 tonb resn vdda sg13_lv_pmos w=0.24u l=0.4u ng=1
xrefp2h botp2 gp2 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefp2l botp2 gn2 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xrefn2h botn2 gnb2 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefn2l botn2 gpb2 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp2_0 topp botp2 cap_cmim w=1.15u l=1.15u
xcp2_1 topp botp2 cap_cmim w=1.15u l=1.15u
xcn2_0 topn botn2 cap_cmim w=1.15u l=1.15u
xcn2_1 topn botn2 cap_cmim w=1.15u l=1.15u

* bit 1, one unit a side
xnand1n1 nandmid1 refon vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand1n2 nandlow1 dac1 nandmid1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand1n3 gp1 gnb1 nandlow1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefp side waits for the vrefn switch to open
xnand1p1 gp1 refon vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand1p2 gp1 dac1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand1p3 gp1 gnb1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnor1n1 gn1 refoff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor1n2 gn1 dac1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor1n3 gn1 gpb1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefn side waits for the vrefp switch to open
xnor1p1 normid1 refoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor1p2 norlow1 dac1 normid1 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor1p3 gn1 gpb1 norlow1 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvp1n gpb1 gp1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp1p gpb1 gp1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvn1n gnb1 gn1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvn1p gnb1 gn1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtrkp1n botp1 ton resp vssa sg13_lv_nmos w=0.15u l=0.4u ng=1 $ kit's minimum, faster than the scaled size
xtrkp1p botp1 tonb resp vdda sg13_lv_pmos w=0.15u l=0.4u ng=1
xtrkn1n botn1 ton resn vssa sg13_lv_nmos w=0.15u l=0.4u ng=1
xtrkn1p botn1 tonb resn vdda sg13_lv_pmos w=0.15u l=0.4u ng=1
xrefp1h botp1 gp1 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefp1l botp1 gn1 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xrefn1h botn1 gnb1 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefn1l botn1 gpb1 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp1_0 topp botp1 cap_cmim w=1.15u l=1.15u
xcn1_0 topn botn1 cap_cmim w=1.15u l=1.15u

* dummy unit, dac0 on the positive side only, the negative side held at vrefp
xnand0n1 nandmid0 refon vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand0n2 nandlow0 dac0 nandmid0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnand0n3 gp0 gnb0 nandlow0 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefp side waits for the vrefn switch to open
xnand0p1 gp0 refon vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand0p2 gp0 dac0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand0p3 gp0 gnb0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xnor0n1 gn0 refoff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor0n2 gn0 dac0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor0n3 gn0 gpb0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vrefn side waits for the vrefp switch to open
xnor0p1 normid0 refoff vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor0p2 norlow0 dac0 normid0 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnor0p3 gn0 gpb0 norlow0 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xinvp0n gpb0 gp0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 $ interlock only
xinvp0p gpb0 gp0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvn0n gnb0 gn0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvn0p gnb0 gn0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xtrkpdn botpd ton resp vssa sg13_lv_nmos w=0.15u l=0.4u ng=1
xtrkpdp botpd tonb resp vdda sg13_lv_pmos w=0.15u l=0.4u ng=1
xtrkndn botnd ton resn vssa sg13_lv_nmos w=0.15u l=0.4u ng=1
xtrkndp botnd tonb resn vdda sg13_lv_pmos w=0.15u l=0.4u ng=1
xrefpdh botpd gp0 vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrefpdl botpd gn0 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xrefndh botnd refoff vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xcpd topp botpd cap_cmim w=1.15u l=1.15u
xcnd topn botnd cap_cmim w=1.15u l=1.15u

* dummy ring of 68 units a side. both plates are on vssa, so that the ring loads neither a top
* plate nor a bit, and lvs drops these units as shorted. the top plate leaves each array on
* topmetal1 through one ring unit, which therefore sits between the top plate and vssa
xexitp topp vssa cap_cmim w=1.15u l=1.15u $ 2.17 fF on the top plate
xringp0 vssa vssa cap_cmim w=1.15u l=1.15u
xringp1 vssa vssa cap_cmim w=1.15u l=1.15u
xringp2 vssa vssa cap_cmim w=1.15u l=1.15u
xringp3 vssa vssa cap_cmim w=1.15u l=1.15u
xringp4 vssa vssa cap_cmim w=1.15u l=1.15u
xringp5 vssa vssa cap_cmim w=1.15u l=1.15u
xringp6 vssa vssa cap_cmim w=1.15u l=1.15u
xringp7 vssa vssa cap_cmim w=1.15u l=1.15u
xringp8 vssa vssa cap_cmim w=1.15u l=1.15u
xringp9 vssa vssa cap_cmim w=1.15u l=1.15u
xringp10 vssa vssa cap_cmim w=1.15u l=1.15u
xringp11 vssa vssa cap_cmim w=1.15u l=1.15u
xringp12 vssa vssa cap_cmim w=1.15u l=1.15u
xringp13 vssa vssa cap_cmim w=1.15u l=1.15u
xringp14 vssa vssa cap_cmim w=1.15u l=1.15u
xringp15 vssa vssa cap_cmim w=1.15u l=1.15u
xringp16 vssa vssa cap_cmim w=1.15u l=1.15u
xringp17 vssa vssa cap_cmim w=1.15u l=1.15u
xringp18 vssa vssa cap_cmim w=1.15u l=1.15u
xringp19 vssa vssa cap_cmim w=1.15u l=1.15u
xringp20 vssa vssa cap_cmim w=1.15u l=1.15u
xringp21 vssa vssa cap_cmim w=1.15u l=1.15u
xringp22 vssa vssa cap_cmim w=1.15u l=1.15u
xringp23 vssa vssa cap_cmim w=1.15u l=1.15u
xringp24 vssa vssa cap_cmim w=1.15u l=1.15u
xringp25 vssa vssa cap_cmim w=1.15u l=1.15u
xringp26 vssa vssa cap_cmim w=1.15u l=1.15u
xringp27 vssa vssa cap_cmim w=1.15u l=1.15u
xringp28 vssa vssa cap_cmim w=1.15u l=1.15u
xringp29 vssa vssa cap_cmim w=1.15u l=1.15u
xringp30 vssa vssa cap_cmim w=1.15u l=1.15u
xringp31 vssa vssa cap_cmim w=1.15u l=1.15u
xringp32 vssa vssa cap_cmim w=1.15u l=1.15u
xringp33 vssa vssa cap_cmim w=1.15u l=1.15u
xringp34 vssa vssa cap_cmim w=1.15u l=1.15u
xringp35 vssa vssa cap_cmim w=1.15u l=1.15u
xringp36 vssa vssa cap_cmim w=1.15u l=1.15u
xringp37 vssa vssa cap_cmim w=1.15u l=1.15u
xringp38 vssa vssa cap_cmim w=1.15u l=1.15u
xringp39 vssa vssa cap_cmim w=1.15u l=1.15u
xringp40 vssa vssa cap_cmim w=1.15u l=1.15u
xringp41 vssa vssa cap_cmim w=1.15u l=1.15u
xringp42 vssa vssa cap_cmim w=1.15u l=1.15u
xringp43 vssa vssa cap_cmim w=1.15u l=1.15u
xringp44 vssa vssa cap_cmim w=1.15u l=1.15u
xringp45 vssa vssa cap_cmim w=1.15u l=1.15u
xringp46 vssa vssa cap_cmim w=1.15u l=1.15u
xringp47 vssa vssa cap_cmim w=1.15u l=1.15u
xringp48 vssa vssa cap_cmim w=1.15u l=1.15u
xringp49 vssa vssa cap_cmim w=1.15u l=1.15u
xringp50 vssa vssa cap_cmim w=1.15u l=1.15u
xringp51 vssa vssa cap_cmim w=1.15u l=1.15u
xringp52 vssa vssa cap_cmim w=1.15u l=1.15u
xringp53 vssa vssa cap_cmim w=1.15u l=1.15u
xringp54 vssa vssa cap_cmim w=1.15u l=1.15u
xringp55 vssa vssa cap_cmim w=1.15u l=1.15u
xringp56 vssa vssa cap_cmim w=1.15u l=1.15u
xringp57 vssa vssa cap_cmim w=1.15u l=1.15u
xringp58 vssa vssa cap_cmim w=1.15u l=1.15u
xringp59 vssa vssa cap_cmim w=1.15u l=1.15u
xringp60 vssa vssa cap_cmim w=1.15u l=1.15u
xringp61 vssa vssa cap_cmim w=1.15u l=1.15u
xringp62 vssa vssa cap_cmim w=1.15u l=1.15u
xringp63 vssa vssa cap_cmim w=1.15u l=1.15u
xringp64 vssa vssa cap_cmim w=1.15u l=1.15u
xringp65 vssa vssa cap_cmim w=1.15u l=1.15u
xringp66 vssa vssa cap_cmim w=1.15u l=1.15u
xexitn topn vssa cap_cmim w=1.15u l=1.15u
xringn0 vssa vssa cap_cmim w=1.15u l=1.15u
xringn1 vssa vssa cap_cmim w=1.15u l=1.15u
xringn2 vssa vssa cap_cmim w=1.15u l=1.15u
xringn3 vssa vssa cap_cmim w=1.15u l=1.15u
xringn4 vssa vssa cap_cmim w=1.15u l=1.15u
xringn5 vssa vssa cap_cmim w=1.15u l=1.15u
xringn6 vssa vssa cap_cmim w=1.15u l=1.15u
xringn7 vssa vssa cap_cmim w=1.15u l=1.15u
xringn8 vssa vssa cap_cmim w=1.15u l=1.15u
xringn9 vssa vssa cap_cmim w=1.15u l=1.15u
xringn10 vssa vssa cap_cmim w=1.15u l=1.15u
xringn11 vssa vssa cap_cmim w=1.15u l=1.15u
xringn12 vssa vssa cap_cmim w=1.15u l=1.15u
xringn13 vssa vssa cap_cmim w=1.15u l=1.15u
xringn14 vssa vssa cap_cmim w=1.15u l=1.15u
xringn15 vssa vssa cap_cmim w=1.15u l=1.15u
xringn16 vssa vssa cap_cmim w=1.15u l=1.15u
xringn17 vssa vssa cap_cmim w=1.15u l=1.15u
xringn18 vssa vssa cap_cmim w=1.15u l=1.15u
xringn19 vssa vssa cap_cmim w=1.15u l=1.15u
xringn20 vssa vssa cap_cmim w=1.15u l=1.15u
xringn21 vssa vssa cap_cmim w=1.15u l=1.15u
xringn22 vssa vssa cap_cmim w=1.15u l=1.15u
xringn23 vssa vssa cap_cmim w=1.15u l=1.15u
xringn24 vssa vssa cap_cmim w=1.15u l=1.15u
xringn25 vssa vssa cap_cmim w=1.15u l=1.15u
xringn26 vssa vssa cap_cmim w=1.15u l=1.15u
xringn27 vssa vssa cap_cmim w=1.15u l=1.15u
xringn28 vssa vssa cap_cmim w=1.15u l=1.15u
xringn29 vssa vssa cap_cmim w=1.15u l=1.15u
xringn30 vssa vssa cap_cmim w=1.15u l=1.15u
xringn31 vssa vssa cap_cmim w=1.15u l=1.15u
xringn32 vssa vssa cap_cmim w=1.15u l=1.15u
xringn33 vssa vssa cap_cmim w=1.15u l=1.15u
xringn34 vssa vssa cap_cmim w=1.15u l=1.15u
xringn35 vssa vssa cap_cmim w=1.15u l=1.15u
xringn36 vssa vssa cap_cmim w=1.15u l=1.15u
xringn37 vssa vssa cap_cmim w=1.15u l=1.15u
xringn38 vssa vssa cap_cmim w=1.15u l=1.15u
xringn39 vssa vssa cap_cmim w=1.15u l=1.15u
xringn40 vssa vssa cap_cmim w=1.15u l=1.15u
xringn41 vssa vssa cap_cmim w=1.15u l=1.15u
xringn42 vssa vssa cap_cmim w=1.15u l=1.15u
xringn43 vssa vssa cap_cmim w=1.15u l=1.15u
xringn44 vssa vssa cap_cmim w=1.15u l=1.15u
xringn45 vssa vssa cap_cmim w=1.15u l=1.15u
xringn46 vssa vssa cap_cmim w=1.15u l=1.15u
xringn47 vssa vssa cap_cmim w=1.15u l=1.15u
xringn48 vssa vssa cap_cmim w=1.15u l=1.15u
xringn49 vssa vssa cap_cmim w=1.15u l=1.15u
xringn50 vssa vssa cap_cmim w=1.15u l=1.15u
xringn51 vssa vssa cap_cmim w=1.15u l=1.15u
xringn52 vssa vssa cap_cmim w=1.15u l=1.15u
xringn53 vssa vssa cap_cmim w=1.15u l=1.15u
xringn54 vssa vssa cap_cmim w=1.15u l=1.15u
xringn55 vssa vssa cap_cmim w=1.15u l=1.15u
xringn56 vssa vssa cap_cmim w=1.15u l=1.15u
xringn57 vssa vssa cap_cmim w=1.15u l=1.15u
xringn58 vssa vssa cap_cmim w=1.15u l=1.15u
xringn59 vssa vssa cap_cmim w=1.15u l=1.15u
xringn60 vssa vssa cap_cmim w=1.15u l=1.15u
xringn61 vssa vssa cap_cmim w=1.15u l=1.15u
xringn62 vssa vssa cap_cmim w=1.15u l=1.15u
xringn63 vssa vssa cap_cmim w=1.15u l=1.15u
xringn64 vssa vssa cap_cmim w=1.15u l=1.15u
xringn65 vssa vssa cap_cmim w=1.15u l=1.15u
xringn66 vssa vssa cap_cmim w=1.15u l=1.15u

.ends sardac
