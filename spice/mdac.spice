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
xinvup up vssa vssa vdda vdda upb sky130_fd_sc_hd__inv_1
xinvlow low vssa vssa vdda vdda lowb sky130_fd_sc_hd__inv_1
xxor up low vssa vssa vdda vdda odd sky130_fd_sc_hd__xor2_1
xnpos amp up low vssa vssa vdda vdda posb sky130_fd_sc_hd__nand3_1
xnneg amp lowb upb vssa vssa vdda vdda negb sky130_fd_sc_hd__nand3_1
xnmid amp odd vssa vssa vdda vdda midb sky130_fd_sc_hd__nand2_1
xipos posb vssa vssa vdda vdda pos sky130_fd_sc_hd__inv_1
xineg negb vssa vssa vdda vdda neg sky130_fd_sc_hd__inv_1
xinmid midb vssa vssa vdda vdda mid sky130_fd_sc_hd__inv_1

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
