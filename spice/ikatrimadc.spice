.include bias.spice
.include ota.spice
.include cmfb.spice
.include steer.spice
.include mdac.spice
.include subcomp.spice
.include subadc.spice
.include sarcomp.spice
.include sardac.spice

.subckt ikatrimadc vinp vinn vrefp vrefn vcm phi1 phi1e phi2 dp dn modeb trk trke
+ dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 subclk sarclk cmph cmpl cmpo vdda vssa

xbias vbn vbp vbcm vcmi vdda vssa bias

xsteer phi2 dp dn modeb fb2_n fb1_n r1p_n r1n_n r1z_n r2p_n r2n_n r2z_n vdda vssa steer

xmdac vinp vinn resp resn vrefp vrefn vcm vcmi phi1 phi1e phi2 fb2_n fb1_n r1p_n r1n_n r1z_n
+ r2p_n r2n_n r2z_n vbn vbp vbcm vdda vssa mdac

xsubadc vinp vinn vrefp vrefn subclk cmph cmpl vdda vssa subadc

xsardac resp resn topp topn vrefp vrefn vcm trk trke dac8 dac7 dac6 dac5 dac4 dac3 dac2
+ dac1 dac0 vdda vssa sardac

* inputs swapped: high when the residue is above the dac level
xsarcomp topn topp sarclk cmpo vdda vssa sarcomp

* reference decoupling
* every sar step switches up to 128 units onto the references at once, so each pin carries about
* 2 pF of its own to hold the kick off the mdac's reference switches
xdvrefp vrefp vssa cap_cmim w=36u l=36u $ 1.95 pF
xdvrefn vrefn vssa cap_cmim w=36u l=36u
xdvcm vcm vssa cap_cmim w=36u l=36u

* steering lines beside the mdac, about 30 um each
xwfb2 fb2_n vssa cparasitic c=6f
xwfb1 fb1_n vssa cparasitic c=6f
xwr1p r1p_n vssa cparasitic c=6f
xwr1n r1n_n vssa cparasitic c=6f
xwr1z r1z_n vssa cparasitic c=6f
xwr2p r2p_n vssa cparasitic c=6f
xwr2n r2n_n vssa cparasitic c=6f
xwr2z r2z_n vssa cparasitic c=6f

* routing between blocks, about 150 um of metal2 each
xwvinp vinp vssa cparasitic c=20f
xwvinn vinn vssa cparasitic c=20f
xwresp resp vssa cparasitic c=20f
xwresn resn vssa cparasitic c=20f
xwvrefp vrefp vssa cparasitic c=30f
xwvrefn vrefn vssa cparasitic c=30f
xwvcm vcm vssa cparasitic c=30f
.ends ikatrimadc
