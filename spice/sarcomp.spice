.subckt sarcomp inp inn clk outp vdda vssa

* clock buffer
xclk1n clkb clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic-level input, minimum
xclk1p clkb clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xclk2n clki clkb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2 $ drives the tail and four reset gates in about 1 ns
xclk2p clki clkb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2

* input pair and tail
xtail tail vdda tailsw vssa sg13_lv_nmos w=0.5u l=10u ng=1 $ long channel limits the tail to about 5 uA, so the pair sits in weak inversion
xtailsw tailsw clki vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ strobe switch under the tail, whose gate stays on vdda so that the clock cannot kick the tail node
xinp intn inp tail vssa sg13_lv_nmos w=8u l=1u ng=4 $ weak inversion for gm/id, 8 um2 for offset and 1/f
xinn intp inn tail vssa sg13_lv_nmos w=8u l=1u ng=4

* integration capacitors
xcintn intn vssa cap_cmim w=7u l=7u $ 75 fF a side, sets the integration time and kT/C
xcintp intp vssa cap_cmim w=7u l=7u

* latch
xlatnn latn latp intn vssa sg13_lv_nmos w=12u l=0.5u ng=6 $ wide for low vgs: the pair keeps 43 mV of vds at balance at ss, 1.08 V, -40 C (13 mV at 4 um)
xlatpn latp latn intp vssa sg13_lv_nmos w=12u l=0.5u ng=6
xlatnp latn latp vdda vdda sg13_lv_pmos w=12u l=0.5u ng=6 $ low vsg for the same headroom, large for 1/f; 0.6 uA more than 4 um at a strobe a period
xlatpp latp latn vdda vdda sg13_lv_pmos w=12u l=0.5u ng=6

* reset to vdda while clk is low
xrstln latn clki vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ resets in well under half a period
xrstlp latp clki vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrstin intn clki vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrstip intp clki vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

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
.ends sarcomp
