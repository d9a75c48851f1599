.subckt subadc vinp vinn vrefp vrefn clk cmph cmpl vdda vssa

* ladder, eight equal segments of 20.8 kohm (3 uA at typical)
xseg1 vrefp tap1 vssa rppd w=1u l=80u b=0 $ 80 squares, wide for matching
xseg2 tap1 tap2 vssa rppd w=1u l=80u b=0
xseg3 tap2 tap3 vssa rppd w=1u l=80u b=0
xseg4 tap3 tap4 vssa rppd w=1u l=80u b=0
xseg5 tap4 tap5 vssa rppd w=1u l=80u b=0
xseg6 tap5 tap6 vssa rppd w=1u l=80u b=0
xseg7 tap6 tap7 vssa rppd w=1u l=80u b=0
xseg8 tap7 vrefn vssa rppd w=1u l=80u b=0

* tap decoupling
xdech tap3 vssa cap_cmim w=26u l=26u $ 1 pF holds the tap through the strobe kickback, which would otherwise move the thresholds by 35 mV
xdecl tap5 vssa cap_cmim w=26u l=26u

* comparators, tap3 = vcm + vref/8 and tap5 = vcm - vref/8
xcmph vinp vinn tap3 tap5 clk cmph vdda vssa subcomp
xcmpl vinp vinn tap5 tap3 clk cmpl vdda vssa subcomp

* wire loads, about 100 um of metal2 each
xwtap3 tap3 vssa cparasitic c=15f
xwtap5 tap5 vssa cparasitic c=15f
xwvinp vinp vssa cparasitic c=10f
xwvinn vinn vssa cparasitic c=10f
xwclk clk vssa cparasitic c=10f
.ends subadc
