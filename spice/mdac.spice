* 2.5-bit multiplying DAC, gain 4, four 100 fF units a side
* sam/same sample the input, amp amplifies; cap k goes to +ref when d(2+k) and d(3-k) are both set,
* to -ref when neither is, else to vcm

.subckt mdac inp inn outp outn d0 d1 d2 d3 d4 d5 sam samb same sameb amp ampb
+ vrefp vrefn vcm vcmi ib rst vdda vssa

* sampling: every unit takes the input
xsf1 inp bf_p sam samb vdda vssa tgate
xsf2 inn bf_n sam samb vdda vssa tgate
xs11 inp b1_p sam samb vdda vssa tgate
xs12 inn b1_n sam samb vdda vssa tgate
xs21 inp b2_p sam samb vdda vssa tgate
xs22 inn b2_n sam samb vdda vssa tgate
xs31 inp b3_p sam samb vdda vssa tgate
xs32 inn b3_n sam samb vdda vssa tgate
xsump xp vcmi same sameb vdda vssa tgate
xsumn xn vcmi same sameb vdda vssa tgate

* unit caps, top plate on the summing node
xcfp xp bf_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xcfn xn bf_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc1p xp b1_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc1n xn b1_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc2p xp b2_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc2n xn b2_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc3p xp b3_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc3n xn b3_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1

* amplify: feedback unit flips onto the output
xffp bf_p outp amp ampb vdda vssa tgate
xffn bf_n outn amp ampb vdda vssa tgate

* dac units
xdac1 b1_p b1_n d3 d2 amp vrefp vrefn vcm vdda vssa mdac_unit
xdac2 b2_p b2_n d4 d1 amp vrefp vrefn vcm vdda vssa mdac_unit
xdac3 b3_p b3_n d5 d0 amp vrefp vrefn vcm vdda vssa mdac_unit

* outputs shorted while sampling
xreset outp outn sam samb vdda vssa tgate

* amplifier, every loop-break pair joined
xota xn xp outp outn cmc ib vcmref bn1 bn2 bn1 bn2 bp1 bp2 bp1 bp2 bnc bnc bpc bpc vdda vssa ota
xcmfb outp outn cmc vcm vcmref amp ampb sam samb vdda vssa cmfb

* cmc preset during reset, as in the sha
xpreset cmc rst vcmref vssa sky130_fd_pr__nfet_03v3_nvt l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* outputs held at vcm during reset, so the sense caps start at vcm less vcmref
xpresetp outp rst vcm vssa sky130_fd_pr__nfet_03v3_nvt l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xpresetn outn rst vcm vssa sky130_fd_pr__nfet_03v3_nvt l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* estimated wiring and bottom-plate parasitics
cwfp bf_p vssa 8f
cwfn bf_n vssa 8f
cw1p b1_p vssa 8f
cw1n b1_n vssa 8f
cw2p b2_p vssa 8f
cw2n b2_n vssa 8f
cw3p b3_p vssa 8f
cw3n b3_n vssa 8f
cwxp xp vssa 5f
cwxn xn vssa 5f
cwop outp vssa 10f
cwon outn vssa 10f
.ends mdac

* one dac unit pair: up = this unit goes positive, low = the threshold below is passed
* both select +ref, neither -ref, one of them vcm, so a bubble still gives the count less three
.subckt mdac_unit bp bn up low amp vrefp vrefn vcm vdda vssa
xselect up low amp pos posb neg negb mid midb vdda vssa dac_select

* positive unit: p side to vrefp, n side to vrefn
xpp bp vrefp pos posb vdda vssa tgate
xpn bn vrefn pos posb vdda vssa tgate

* negative unit
xnp bp vrefn neg negb vdda vssa tgate
xnn bn vrefp neg negb vdda vssa tgate

* zero unit
xmp bp vcm mid midb vdda vssa tgate
xmn bn vcm mid midb vdda vssa tgate
.ends mdac_unit

* one unit pair's select, each path as deep as through the kit gates it replaces
.subckt dac_select up low amp pos posb neg negb mid midb vdda vssa

* neither set
* W/L 0.65/0.15 n, 1/0.15 p: the kit's _1 drive, so the select keeps the kit gates' edges
xn1 neither up vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xn2 neither low vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xp1 neither_p up vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp2 neither low neither_p vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* exactly one set, the xor sharing the nor above
* W/L 0.65/0.15 n, 1/0.15 p: the kit's _1 drive
xn3 odd up both_n vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xn4 both_n low vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xn5 odd neither vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xp3 odd_p up vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp4 odd_p low vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp5 odd neither odd_p vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* positive select
* W/L 0.65/0.15 n, 1/0.15 p: the kit's _1 drive, the nand3 stack as in nand3_1
xn6 posb amp pos_n1 vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xn7 pos_n1 up pos_n2 vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xn8 pos_n2 low vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xp6 posb amp vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp7 posb up vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp8 posb low vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* W/L 0.65/0.15 n, 1/0.15 p: inv_1 drive into two switch gates
xn9 pos posb vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xp9 pos posb vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* negative select
* W/L 0.65/0.15 n, 1/0.15 p: the kit's _1 drive
xn10 negb amp neg_n vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xn11 neg_n neither vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xp10 negb amp vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp11 negb neither vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* W/L 0.65/0.15 n, 1/0.15 p: inv_1 drive into two switch gates
xn12 neg negb vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xp12 neg negb vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* mid select
* W/L 0.65/0.15 n, 1/0.15 p: the kit's _1 drive
xn13 midb amp mid_n vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xn14 mid_n odd vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xp13 midb amp vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp14 midb odd vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* W/L 0.65/0.15 n, 1/0.15 p: inv_1 drive into two switch gates
xn15 mid midb vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xp15 mid midb vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends dac_select

* reset inverter
.subckt reset_inverter in out vdda vssa
* W/L 1.3/0.15 nf 2, 2/0.15 nf 2: inv_2 drive into the presets of three amplifiers
xn out in vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends reset_inverter
