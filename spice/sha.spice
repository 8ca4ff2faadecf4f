* flip-around sample-and-hold
* ph1 tracks, ph1e opens the summing nodes first, ph2 flips the sampling caps onto the outputs

.subckt sha vinp vinn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b vcm vcmi ib rst vdda vssa

* input switches, two gates in parallel for 0.4 pF
xinp1 vinp ap ph1 ph1b vdda vssa tgate
xinp2 vinp ap ph1 ph1b vdda vssa tgate
xinn1 vinn an ph1 ph1b vdda vssa tgate
xinn2 vinn an ph1 ph1b vdda vssa tgate

* sampling caps, top plate on the summing node
xcsp xp ap sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1 m=1
xcsn xn an sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1 m=1

* summing nodes to vcmi until ph1e falls
xsump xp vcmi ph1e ph1eb vdda vssa tgate
xsumn xn vcmi ph1e ph1eb vdda vssa tgate

* flip onto the outputs
xflipp ap outp ph2 ph2b vdda vssa tgate
xflipn an outn ph2 ph2b vdda vssa tgate

* outputs shorted while tracking
xreset outp outn ph1 ph1b vdda vssa tgate

* amplifier, every loop-break pair joined
xota xn xp outp outn cmc ib vcmref bn1 bn2 bn1 bn2 bp1 bp2 bp1 bp2 bnc bnc bpc bpc vdda vssa ota

* cmfb shares while tracking and refreshes while holding, as in the mdacs, because
* sharing that ended with the hold phase stored the kick of sub1's strobe on cmc
xcmfb outp outn cmc vcm vcmref ph2 ph2b ph1 ph1b vdda vssa cmfb

* cmc has no dc path, so reset presets it to the replica level; a minimum native
* device keeps the injection on release near 1 fC
xpreset cmc rst vcmref vssa sky130_fd_pr__nfet_03v3_nvt l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* outputs held at vcm during reset, so the sense caps start at vcm less vcmref
xpresetp outp rst vcm vssa sky130_fd_pr__nfet_03v3_nvt l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xpresetn outn rst vcm vssa sky130_fd_pr__nfet_03v3_nvt l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* estimated wiring and bottom-plate parasitics
cwap ap vssa 20f
cwan an vssa 20f
cwxp xp vssa 5f
cwxn xn vssa 5f
cwop outp vssa 10f
cwon outn vssa 10f
.ends sha
