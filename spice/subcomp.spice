.subckt subcomp inp inn refp refn clk outp vdda vssa

* clock buffer with a late falling edge
* the reset kickback is held off about 10 ns past the falling clk edge, so that it lands on vin
* after phi1e has opened on the same edge and the input is already sampled
xdel1n clkdb clk vssa vssa sg13_lv_nmos w=0.3u l=4u ng=1 $ slow stages, about 5 ns each at typical
xdel1p clkdb clk vdda vdda sg13_lv_pmos w=0.3u l=4u ng=1
xdel2n clkd clkdb vssa vssa sg13_lv_nmos w=0.3u l=4u ng=1
xdel2p clkd clkdb vdda vdda sg13_lv_pmos w=0.3u l=4u ng=1
xnorn1 clkb clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor of clk and its delayed copy
xnorn2 clkb clkd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xnorp1 normid clk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xnorp2 clkb clkd normid vdda sg13_lv_pmos w=2u l=0.13u ng=1
xclkn clki clkb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the tail and four reset gates in about 1 ns
xclkp clki clkb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* input pairs on one tail, signal against reference
xtail tail clki vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1 $ long channel limits the tail current, which also bounds the kickback
xinp intn inp tail vssa sg13_lv_nmos w=2u l=0.5u ng=1 $ 1 um2, offset of a few mV against 125 mV of redundancy
xrefn intn refn tail vssa sg13_lv_nmos w=2u l=0.5u ng=1
xinn intp inn tail vssa sg13_lv_nmos w=2u l=0.5u ng=1
xrefp intp refp tail vssa sg13_lv_nmos w=2u l=0.5u ng=1

* latch
xlatnn latn latp intn vssa sg13_lv_nmos w=2u l=0.5u ng=1 $ low vth at l = 0.5 um for headroom at slow_cold
xlatpn latp latn intp vssa sg13_lv_nmos w=2u l=0.5u ng=1
xlatnp latn latp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xlatpp latp latn vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1

* reset to vdda while clk is low
xrstln latn clki vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 $ resets in a few ns
xrstlp latp clki vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstin intn clki vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstip intp clki vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* nand sr latch, holds the decision while clk is low
xsetn1 setmid latn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum logic, symmetric loads on latn and latp
xsetn2 q qb setmid vssa sg13_lv_nmos w=1u l=0.13u ng=1
xsetp1 q latn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xsetp2 q qb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstn1 rstmid latp vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xrstn2 qb q rstmid vssa sg13_lv_nmos w=1u l=0.13u ng=1
xrstp1 qb latp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstp2 qb q vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* output buffer
* q alone carries the buffer, so that the latch powers up with outp low instead of balanced
xbuf1n outb q vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf1p outb q vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xbuf2n outp outb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the logic's input bridge
xbuf2p outp outb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
.ends subcomp
