.subckt steer phi2 dp dn modeb fb2_n fb1_n r1p_n r1n_n r1z_n r2p_n r2n_n r2z_n vdda vssa

* in phi2, mode a puts c2 in feedback and c1 on d vref, and mode b swaps them. every output is
* active low and drives one inverter in mdac, so the gates are minimum
xdmbn mb modeb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xdmbp mb modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdnzp0 dnzs0 dp vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdnzp1 nz dn dnzs0 vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdnzn0 nz dp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xdnzn1 nz dn vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xdsan0 dsas0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdsan1 fb2_n mb dsas0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdsap0 fb2_n phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdsap1 fb2_n mb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdsbn0 dsbs0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdsbn1 fb1_n modeb dsbs0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdsbp0 fb1_n phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdsbp1 fb1_n modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdapn0 daps0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdapn1 daps1 mb daps0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdapn2 r1p_n dp daps1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdapp0 r1p_n phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdapp1 r1p_n mb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdapp2 r1p_n dp vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdann0 dans0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdann1 dans1 mb dans0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdann2 r1n_n dn dans1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdanp0 r1n_n phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdanp1 r1n_n mb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdanp2 r1n_n dn vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdazn0 dazs0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdazn1 dazs1 mb dazs0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdazn2 r1z_n nz dazs1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdazp0 r1z_n phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdazp1 r1z_n mb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdazp2 r1z_n nz vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbpn0 dbps0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbpn1 dbps1 modeb dbps0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbpn2 r2p_n dp dbps1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbpp0 r2p_n phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbpp1 r2p_n modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbpp2 r2p_n dp vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbnn0 dbns0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbnn1 dbns1 modeb dbns0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbnn2 r2n_n dn dbns1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbnp0 r2n_n phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbnp1 r2n_n modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbnp2 r2n_n dn vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbzn0 dbzs0 phi2 vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbzn1 dbzs1 modeb dbzs0 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbzn2 r2z_n nz dbzs1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1
xdbzp0 r2z_n phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbzp1 r2z_n modeb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbzp2 r2z_n nz vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends steer
