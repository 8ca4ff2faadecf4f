v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/clkinv_2.sym} 0 0 0 0 {name=x1 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=clk_b}
T {squares the 1 ns input edge} -40 25 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 0 100 0 0 {name=x2 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 100 0 0 {name=l3 lab=clk_b}
C {lab_pin.sym} 40 100 0 1 {name=l4 lab=clk_buf}
T {matches the clk_b load} -40 125 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 0 200 0 0 {name=x11 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 180 0 0 {name=l5 lab=clk_buf}
C {lab_pin.sym} -60 220 0 0 {name=l6 lab=ph2}
C {lab_pin.sym} 60 200 0 1 {name=l7 lab=ph1_nor}
T {waits for ph2, x2 drives the delay} -40 225 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 300 0 0 {name=x12 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 300 0 0 {name=l8 lab=ph1_nor}
C {lab_pin.sym} 40 300 0 1 {name=l9 lab=ph1_gap}
T {first half of the 1 ns gap} -40 325 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 400 0 0 {name=x13 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 400 0 0 {name=l10 lab=ph1_gap}
C {lab_pin.sym} 40 400 0 1 {name=l11 lab=ph1_gapd}
T {second half of the gap} -40 425 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 0 500 0 0 {name=x14 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 500 0 0 {name=l12 lab=ph1_gapd}
C {lab_pin.sym} 40 500 0 1 {name=l13 lab=ph1_early}
T {fans out to early and lead} -40 525 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 0 600 0 0 {name=x15 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l14 lab=ph1_early}
C {lab_pin.sym} 40 600 0 1 {name=l15 lab=ph1_early_n}
T {predrives early phase and strobe} -40 625 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_12.sym} 0 700 0 0 {name=x16 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 700 0 0 {name=l16 lab=ph1_early_n}
C {lab_pin.sym} 40 700 0 1 {name=l17 lab=ph1e}
T {top-plate switches, 0.2 ns edge} -40 725 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_12.sym} 0 800 0 0 {name=x17 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 800 0 0 {name=l18 lab=ph1_early}
C {lab_pin.sym} 40 800 0 1 {name=l19 lab=ph1eb}
T {top-plate switches, 0.2 ns edge} -40 825 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 0 1000 0 0 {name=x19 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1000 0 0 {name=l22 lab=ph1_lead}
C {lab_pin.sym} 40 1000 0 1 {name=l23 lab=ph1_main}
T {drives the predriver and ph1b} -40 1025 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 0 1100 0 0 {name=x100 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1100 0 0 {name=l24 lab=ph1_main}
C {lab_pin.sym} 40 1100 0 1 {name=l25 lab=ph1_main_n}
T {predriver} -40 1125 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 400 0 0 0 {name=x101 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 0 0 0 {name=l26 lab=ph1_main_n}
C {lab_pin.sym} 440 0 0 1 {name=l27 lab=ph1}
T {one: 32 switches, about 0.5 ns edges} 360 25 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 400 400 0 0 {name=x105 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 400 0 0 {name=l34 lab=ph1_main}
C {lab_pin.sym} 440 400 0 1 {name=l35 lab=ph1b}
T {one: lighter pmos gate load} 360 425 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 400 700 0 0 {name=x21 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 680 0 0 {name=l40 lab=clk_b}
C {lab_pin.sym} 340 720 0 0 {name=l41 lab=ph1}
C {lab_pin.sym} 460 700 0 1 {name=l42 lab=ph2_nor}
T {waits for ph1, x2 drives the delay} 360 725 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 800 0 0 {name=x22 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 800 0 0 {name=l43 lab=ph2_nor}
C {lab_pin.sym} 440 800 0 1 {name=l44 lab=ph2_gap}
T {first half of the 1 ns gap} 360 825 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 900 0 0 {name=x23 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 900 0 0 {name=l45 lab=ph2_gap}
C {lab_pin.sym} 440 900 0 1 {name=l46 lab=ph2_gapd}
T {second half of the gap} 360 925 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 400 1000 0 0 {name=x24 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1000 0 0 {name=l47 lab=ph2_gapd}
C {lab_pin.sym} 440 1000 0 1 {name=l48 lab=ph2_early}
T {fans out to early and lead} 360 1025 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 400 1100 0 0 {name=x25 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1100 0 0 {name=l49 lab=ph2_early}
C {lab_pin.sym} 440 1100 0 1 {name=l50 lab=ph2_early_n}
T {predrives early phase and strobe} 360 1125 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_12.sym} 800 0 0 0 {name=x26 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 0 0 0 {name=l51 lab=ph2_early_n}
C {lab_pin.sym} 840 0 0 1 {name=l52 lab=ph2e}
T {top-plate switches, 0.2 ns edge} 760 25 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_12.sym} 800 100 0 0 {name=x27 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 100 0 0 {name=l53 lab=ph2_early}
C {lab_pin.sym} 840 100 0 1 {name=l54 lab=ph2eb}
T {top-plate switches, 0.2 ns edge} 760 125 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 800 300 0 0 {name=x29 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 300 0 0 {name=l57 lab=ph2_lead}
C {lab_pin.sym} 840 300 0 1 {name=l58 lab=ph2_main}
T {drives the predriver and ph2b} 760 325 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 800 400 0 0 {name=x200 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 400 0 0 {name=l59 lab=ph2_main}
C {lab_pin.sym} 840 400 0 1 {name=l60 lab=ph2_main_n}
T {predriver} 760 425 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 800 500 0 0 {name=x201 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 500 0 0 {name=l61 lab=ph2_main_n}
C {lab_pin.sym} 840 500 0 1 {name=l62 lab=ph2}
T {one: 32 switches, about 0.5 ns edges} 760 525 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 800 900 0 0 {name=x205 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 900 0 0 {name=l69 lab=ph2_main}
C {lab_pin.sym} 840 900 0 1 {name=l70 lab=ph2b}
T {one: lighter pmos gate load} 760 925 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1200 0 0 0 {name=x31 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 0 0 0 {name=l75 lab=ph1_strobe_wait}
C {lab_pin.sym} 1240 0 0 1 {name=l76 lab=lat1_pre}
T {predriver} 1160 25 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_12.sym} 1200 100 0 0 {name=x32 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 100 0 0 {name=l77 lab=lat1_pre}
C {lab_pin.sym} 1240 100 0 1 {name=l78 lab=lat1}
T {six comparators, 0.2 ns rise} 1160 125 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1200 200 0 0 {name=x41 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 200 0 0 {name=l79 lab=ph2_strobe_wait}
C {lab_pin.sym} 1240 200 0 1 {name=l80 lab=lat2_pre}
T {predriver} 1160 225 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1200 300 0 0 {name=x42 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 300 0 0 {name=l81 lab=lat2_pre}
C {lab_pin.sym} 1240 300 0 1 {name=l82 lab=lat2}
T {two: 21 comparators} 1160 325 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1200 400 0 0 {name=x43 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 400 0 0 {name=l83 lab=lat2_pre}
C {lab_pin.sym} 1240 400 0 1 {name=l84 lab=lat2}
T {parallel copy} 1160 425 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -80 0 0 {name=p2 lab=ph1}
C {opin.sym} -300 -60 0 0 {name=p3 lab=ph1b}
C {opin.sym} -300 -40 0 0 {name=p4 lab=ph1e}
C {opin.sym} -300 -20 0 0 {name=p5 lab=ph1eb}
C {opin.sym} -300 0 0 0 {name=p6 lab=ph2}
C {opin.sym} -300 20 0 0 {name=p7 lab=ph2b}
C {opin.sym} -300 40 0 0 {name=p8 lab=ph2e}
C {opin.sym} -300 60 0 0 {name=p9 lab=ph2eb}
C {opin.sym} -300 80 0 0 {name=p10 lab=lat1}
C {opin.sym} -300 100 0 0 {name=p11 lab=lat2}
C {iopin.sym} -300 120 0 0 {name=p12 lab=vdda}
C {iopin.sym} -300 140 0 0 {name=p13 lab=vssa}
C {sky130_stdcells/or2_2.sym} 1600 1300 0 0 {name=x18o VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 1280 0 0 {name=lx18oa lab=ph1_early}
C {lab_pin.sym} 1540 1320 0 0 {name=lx18ob lab=ph1_late}
C {lab_pin.sym} 1660 1300 0 1 {name=lx18oc lab=ph1_lead}
T {rises with the early phase, falls late} 1560 1325 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_2.sym} 2400 600 0 0 {name=x28o VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2340 580 0 0 {name=lx28oa lab=ph2_early}
C {lab_pin.sym} 2340 620 0 0 {name=lx28ob lab=ph2_late}
C {lab_pin.sym} 2460 600 0 1 {name=lx28oc lab=ph2_lead}
T {rises with the early phase, falls late} 2360 625 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 3200 0 0 0 {name=x31w VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 0 0 0 {name=lx31wa lab=ph1_early_n}
C {lab_pin.sym} 3240 0 0 1 {name=lx31wb lab=ph1_strobe_wait}
T {strobe waits for the top-plate switch to open} 3160 25 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 3200 200 0 0 {name=x41w VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 200 0 0 {name=lx41wa lab=ph2_early_n}
C {lab_pin.sym} 3240 200 0 1 {name=lx41wb lab=ph2_strobe_wait}
T {strobe waits for the top-plate switch to open} 3160 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R18 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
T {26 k and 100 fF, main phase falls after every decision on the node} 1640 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 870 0 1 {name=lx18ra lab=ph1_early}
C {lab_pin.sym} 1600 930 0 1 {name=lx18rb lab=ph1_ramp}
C {lab_pin.sym} 1580 900 0 0 {name=lx18rc lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=C18 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 1 {name=lx18ca lab=ph1_ramp}
C {lab_pin.sym} 1600 1130 0 1 {name=lx18cb lab=vssa}
C {sky130_stdcells/buf_2.sym} 1900 1000 0 0 {name=x18b VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1860 1000 0 0 {name=lx18ba lab=ph1_ramp}
C {lab_pin.sym} 1940 1000 0 1 {name=lx18bb lab=ph1_late}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=R28 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
T {26 k and 100 fF, main phase falls after every decision on the node} 2440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 170 0 1 {name=lx28ra lab=ph2_early}
C {lab_pin.sym} 2400 230 0 1 {name=lx28rb lab=ph2_ramp}
C {lab_pin.sym} 2380 200 0 0 {name=lx28rc lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=C28 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=lx28ca lab=ph2_ramp}
C {lab_pin.sym} 2400 430 0 1 {name=lx28cb lab=vssa}
C {sky130_stdcells/buf_2.sym} 2700 300 0 0 {name=x28b VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2660 300 0 0 {name=lx28ba lab=ph2_ramp}
C {lab_pin.sym} 2740 300 0 1 {name=lx28bb lab=ph2_late}
