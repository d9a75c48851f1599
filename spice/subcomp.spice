.subckt subcomp inp inn refp refn clk outp vdda vssa

* clock buffer
* the logic holds clk high until phi1 falls, half a period after the input is sampled, so the
* reset kickback never reaches a sampling edge
xclk1n clkb clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic-level input, minimum
xclk1p clkb clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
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
