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
C {sky130_stdcells/buf_4.sym} 0 1000 0 0 {name=x19 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1000 0 0 {name=l22 lab=ph1_lead}
C {lab_pin.sym} 40 1000 0 1 {name=l23 lab=ph1_main}
T {drives the predriver and ph1b} -40 1025 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 0 1100 0 0 {name=x100 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1100 0 0 {name=l24 lab=ph1_main}
C {lab_pin.sym} 40 1100 0 1 {name=l25 lab=ph1_main_n}
T {predriver} -40 1125 0 0 0.2 0.2 {}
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
C {sky130_stdcells/buf_4.sym} 800 300 0 0 {name=x29 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 300 0 0 {name=l57 lab=ph2_lead}
C {lab_pin.sym} 840 300 0 1 {name=l58 lab=ph2_main}
T {drives the predriver and ph2b} 760 325 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 800 400 0 0 {name=x200 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 400 0 0 {name=l59 lab=ph2_main}
C {lab_pin.sym} 840 400 0 1 {name=l60 lab=ph2_main_n}
T {predriver} 760 425 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1200 0 0 0 {name=x31 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 0 0 0 {name=l75 lab=ph1_strobe_wait}
C {lab_pin.sym} 1240 0 0 1 {name=l76 lab=lat1_pre}
T {predriver} 1160 25 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1200 200 0 0 {name=x41 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 200 0 0 {name=l79 lab=ph2_strobe_wait}
C {lab_pin.sym} 1240 200 0 1 {name=l80 lab=lat2_pre}
T {predriver} 1160 225 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5000 0 0 0 {name=Mx16p L=0.15 W=1 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {top-plate switches, 0.2 ns edge; the kit inv_12: 12 fingers as one device of m = 12, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 5040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 5020 30 0 1 {name=lx16p0 lab=ph1e}
C {lab_pin.sym} 4980 0 0 0 {name=lx16p1 lab=ph1_early_n}
C {lab_pin.sym} 5020 -30 0 1 {name=lx16p2 lab=vdda}
C {lab_pin.sym} 5020 0 0 1 {name=lx16p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 5000 200 0 0 {name=Mx16n L=0.15 W=0.65 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 170 0 1 {name=lx16n0 lab=ph1e}
C {lab_pin.sym} 4980 200 0 0 {name=lx16n1 lab=ph1_early_n}
C {lab_pin.sym} 5020 230 0 1 {name=lx16n2 lab=vssa}
C {lab_pin.sym} 5020 200 0 1 {name=lx16n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5600 0 0 0 {name=Mx17p L=0.15 W=1 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {top-plate switches, 0.2 ns edge; the kit inv_12: 12 fingers as one device of m = 12, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 5640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 5620 30 0 1 {name=lx17p0 lab=ph1eb}
C {lab_pin.sym} 5580 0 0 0 {name=lx17p1 lab=ph1_early}
C {lab_pin.sym} 5620 -30 0 1 {name=lx17p2 lab=vdda}
C {lab_pin.sym} 5620 0 0 1 {name=lx17p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 5600 200 0 0 {name=Mx17n L=0.15 W=0.65 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=lx17n0 lab=ph1eb}
C {lab_pin.sym} 5580 200 0 0 {name=lx17n1 lab=ph1_early}
C {lab_pin.sym} 5620 230 0 1 {name=lx17n2 lab=vssa}
C {lab_pin.sym} 5620 200 0 1 {name=lx17n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6200 0 0 0 {name=Mx101p L=0.15 W=1 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {one: 32 switches, about 0.5 ns edges; the kit inv_16: 16 fingers as one device of m = 16, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 6240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 6220 30 0 1 {name=lx101p0 lab=ph1}
C {lab_pin.sym} 6180 0 0 0 {name=lx101p1 lab=ph1_main_n}
C {lab_pin.sym} 6220 -30 0 1 {name=lx101p2 lab=vdda}
C {lab_pin.sym} 6220 0 0 1 {name=lx101p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 6200 200 0 0 {name=Mx101n L=0.15 W=0.65 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 170 0 1 {name=lx101n0 lab=ph1}
C {lab_pin.sym} 6180 200 0 0 {name=lx101n1 lab=ph1_main_n}
C {lab_pin.sym} 6220 230 0 1 {name=lx101n2 lab=vssa}
C {lab_pin.sym} 6220 200 0 1 {name=lx101n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6800 0 0 0 {name=Mx105p L=0.15 W=1 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {one: lighter pmos gate load; the kit inv_16: 16 fingers as one device of m = 16, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 6840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 6820 30 0 1 {name=lx105p0 lab=ph1b}
C {lab_pin.sym} 6780 0 0 0 {name=lx105p1 lab=ph1_main}
C {lab_pin.sym} 6820 -30 0 1 {name=lx105p2 lab=vdda}
C {lab_pin.sym} 6820 0 0 1 {name=lx105p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 6800 200 0 0 {name=Mx105n L=0.15 W=0.65 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 170 0 1 {name=lx105n0 lab=ph1b}
C {lab_pin.sym} 6780 200 0 0 {name=lx105n1 lab=ph1_main}
C {lab_pin.sym} 6820 230 0 1 {name=lx105n2 lab=vssa}
C {lab_pin.sym} 6820 200 0 1 {name=lx105n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7400 0 0 0 {name=Mx26p L=0.15 W=1 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {top-plate switches, 0.2 ns edge; the kit inv_12: 12 fingers as one device of m = 12, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 7440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 7420 30 0 1 {name=lx26p0 lab=ph2e}
C {lab_pin.sym} 7380 0 0 0 {name=lx26p1 lab=ph2_early_n}
C {lab_pin.sym} 7420 -30 0 1 {name=lx26p2 lab=vdda}
C {lab_pin.sym} 7420 0 0 1 {name=lx26p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 7400 200 0 0 {name=Mx26n L=0.15 W=0.65 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7420 170 0 1 {name=lx26n0 lab=ph2e}
C {lab_pin.sym} 7380 200 0 0 {name=lx26n1 lab=ph2_early_n}
C {lab_pin.sym} 7420 230 0 1 {name=lx26n2 lab=vssa}
C {lab_pin.sym} 7420 200 0 1 {name=lx26n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8000 0 0 0 {name=Mx27p L=0.15 W=1 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {top-plate switches, 0.2 ns edge; the kit inv_12: 12 fingers as one device of m = 12, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 8040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 8020 30 0 1 {name=lx27p0 lab=ph2eb}
C {lab_pin.sym} 7980 0 0 0 {name=lx27p1 lab=ph2_early}
C {lab_pin.sym} 8020 -30 0 1 {name=lx27p2 lab=vdda}
C {lab_pin.sym} 8020 0 0 1 {name=lx27p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 8000 200 0 0 {name=Mx27n L=0.15 W=0.65 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 170 0 1 {name=lx27n0 lab=ph2eb}
C {lab_pin.sym} 7980 200 0 0 {name=lx27n1 lab=ph2_early}
C {lab_pin.sym} 8020 230 0 1 {name=lx27n2 lab=vssa}
C {lab_pin.sym} 8020 200 0 1 {name=lx27n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8600 0 0 0 {name=Mx201p L=0.15 W=1 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {one: 32 switches, about 0.5 ns edges; the kit inv_16: 16 fingers as one device of m = 16, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 8640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 8620 30 0 1 {name=lx201p0 lab=ph2}
C {lab_pin.sym} 8580 0 0 0 {name=lx201p1 lab=ph2_main_n}
C {lab_pin.sym} 8620 -30 0 1 {name=lx201p2 lab=vdda}
C {lab_pin.sym} 8620 0 0 1 {name=lx201p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 8600 200 0 0 {name=Mx201n L=0.15 W=0.65 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8620 170 0 1 {name=lx201n0 lab=ph2}
C {lab_pin.sym} 8580 200 0 0 {name=lx201n1 lab=ph2_main_n}
C {lab_pin.sym} 8620 230 0 1 {name=lx201n2 lab=vssa}
C {lab_pin.sym} 8620 200 0 1 {name=lx201n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 9200 0 0 0 {name=Mx205p L=0.15 W=1 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {one: lighter pmos gate load; the kit inv_16: 16 fingers as one device of m = 16, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 9240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 9220 30 0 1 {name=lx205p0 lab=ph2b}
C {lab_pin.sym} 9180 0 0 0 {name=lx205p1 lab=ph2_main}
C {lab_pin.sym} 9220 -30 0 1 {name=lx205p2 lab=vdda}
C {lab_pin.sym} 9220 0 0 1 {name=lx205p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 9200 200 0 0 {name=Mx205n L=0.15 W=0.65 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9220 170 0 1 {name=lx205n0 lab=ph2b}
C {lab_pin.sym} 9180 200 0 0 {name=lx205n1 lab=ph2_main}
C {lab_pin.sym} 9220 230 0 1 {name=lx205n2 lab=vssa}
C {lab_pin.sym} 9220 200 0 1 {name=lx205n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 9800 0 0 0 {name=Mx32p L=0.15 W=1 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {six comparators, 0.2 ns rise; the kit inv_12: 12 fingers as one device of m = 12, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 9840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 9820 30 0 1 {name=lx32p0 lab=lat1}
C {lab_pin.sym} 9780 0 0 0 {name=lx32p1 lab=lat1_pre}
C {lab_pin.sym} 9820 -30 0 1 {name=lx32p2 lab=vdda}
C {lab_pin.sym} 9820 0 0 1 {name=lx32p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 9800 200 0 0 {name=Mx32n L=0.15 W=0.65 nf=1 mult=12
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9820 170 0 1 {name=lx32n0 lab=lat1}
C {lab_pin.sym} 9780 200 0 0 {name=lx32n1 lab=lat1_pre}
C {lab_pin.sym} 9820 230 0 1 {name=lx32n2 lab=vssa}
C {lab_pin.sym} 9820 200 0 1 {name=lx32n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 10400 0 0 0 {name=Mx42p L=0.15 W=1 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {two: 21 comparators; the kit inv_16: 16 fingers as one device of m = 16, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 10440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 10420 30 0 1 {name=lx42p0 lab=lat2}
C {lab_pin.sym} 10380 0 0 0 {name=lx42p1 lab=lat2_pre}
C {lab_pin.sym} 10420 -30 0 1 {name=lx42p2 lab=vdda}
C {lab_pin.sym} 10420 0 0 1 {name=lx42p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 10400 200 0 0 {name=Mx42n L=0.15 W=0.65 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 170 0 1 {name=lx42n0 lab=lat2}
C {lab_pin.sym} 10380 200 0 0 {name=lx42n1 lab=lat2_pre}
C {lab_pin.sym} 10420 230 0 1 {name=lx42n2 lab=vssa}
C {lab_pin.sym} 10420 200 0 1 {name=lx42n3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 11000 0 0 0 {name=Mx43p L=0.15 W=1 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {parallel copy; the kit inv_16: 16 fingers as one device of m = 16, with the cell netlist's diffusion (no areas, the kit's default contact resistance)} 11040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 11020 30 0 1 {name=lx43p0 lab=lat2}
C {lab_pin.sym} 10980 0 0 0 {name=lx43p1 lab=lat2_pre}
C {lab_pin.sym} 11020 -30 0 1 {name=lx43p2 lab=vdda}
C {lab_pin.sym} 11020 0 0 1 {name=lx43p3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 11000 200 0 0 {name=Mx43n L=0.15 W=0.65 nf=1 mult=16
ad=0 as=0 pd=0 ps=0 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11020 170 0 1 {name=lx43n0 lab=lat2}
C {lab_pin.sym} 10980 200 0 0 {name=lx43n1 lab=lat2_pre}
C {lab_pin.sym} 11020 230 0 1 {name=lx43n2 lab=vssa}
C {lab_pin.sym} 11020 200 0 1 {name=lx43n3 lab=vssa}
