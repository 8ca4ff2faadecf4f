v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
T {edges and delays from the clkgen bench on the schematic, at tt unless a corner is named} 0 0 0 0 0.3 0.3 {}
T {ph2 starts from ph1b, which leads ph1 by about 0.2 ns, so that a nand on clk needs no clock inverter. The non-overlap delay covers the lead.} 0 200 0 0 0.3 0.3 {}
T {ph1 family, on while clk is low and ph2 has ended} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mph1_nor_clk_p L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 6/0.15 nf 2, in series: lifts ph1_enable, the ph1eb driver and the ramp gates in 0.6 ns behind the slow ph2_late} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=lmph1_nor_clk_p_0 lab=ph1_stack}
C {lab_pin.sym} -20 600 0 0 {name=lmph1_nor_clk_p_1 lab=clk}
C {lab_pin.sym} 20 570 0 1 {name=lmph1_nor_clk_p_2 lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=lmph1_nor_clk_p_3 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=Mph1_nor_late_p L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 6/0.15 nf 2: matches its series partner} 740 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 630 0 1 {name=lmph1_nor_late_p_0 lab=ph1_enable}
C {lab_pin.sym} 680 600 0 0 {name=lmph1_nor_late_p_1 lab=ph2_late}
C {lab_pin.sym} 720 570 0 1 {name=lmph1_nor_late_p_2 lab=ph1_stack}
C {lab_pin.sym} 720 600 0 1 {name=lmph1_nor_late_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=Mph1_nor_clk_n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 2/0.15: ph1e falls 0.42 ns after the clock's mid-swing} 1440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 570 0 1 {name=lmph1_nor_clk_n_0 lab=ph1_enable}
C {lab_pin.sym} 1380 600 0 0 {name=lmph1_nor_clk_n_1 lab=clk}
C {lab_pin.sym} 1420 630 0 1 {name=lmph1_nor_clk_n_2 lab=vssa}
C {lab_pin.sym} 1420 600 0 1 {name=lmph1_nor_clk_n_3 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=Mph1_nor_late_n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 2/0.15: matches the clock input} 2140 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 1 {name=lmph1_nor_late_n_0 lab=ph1_enable}
C {lab_pin.sym} 2080 600 0 0 {name=lmph1_nor_late_n_1 lab=ph2_late}
C {lab_pin.sym} 2120 630 0 1 {name=lmph1_nor_late_n_2 lab=vssa}
C {lab_pin.sym} 2120 600 0 1 {name=lmph1_nor_late_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mph1eb_p L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 12/0.15 nf 4: 0.14 ns rise into four top-plate pfets, the ph1e driver and 50 fF} 40 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 830 0 1 {name=lmph1eb_p_0 lab=ph1eb}
C {lab_pin.sym} -20 800 0 0 {name=lmph1eb_p_1 lab=ph1_enable}
C {lab_pin.sym} 20 770 0 1 {name=lmph1eb_p_2 lab=vdda}
C {lab_pin.sym} 20 800 0 1 {name=lmph1eb_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=Mph1eb_n L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 6/0.15 nf 2: 0.18 ns fall} 740 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 770 0 1 {name=lmph1eb_n_0 lab=ph1eb}
C {lab_pin.sym} 680 800 0 0 {name=lmph1eb_n_1 lab=ph1_enable}
C {lab_pin.sym} 720 830 0 1 {name=lmph1eb_n_2 lab=vssa}
C {lab_pin.sym} 720 800 0 1 {name=lmph1eb_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=Mph1e_p L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 12/0.15 nf 4: 0.2 ns rise into four native gates, the lat1 driver and 50 fF} 1440 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 830 0 1 {name=lmph1e_p_0 lab=ph1e}
C {lab_pin.sym} 1380 800 0 0 {name=lmph1e_p_1 lab=ph1eb}
C {lab_pin.sym} 1420 770 0 1 {name=lmph1e_p_2 lab=vdda}
C {lab_pin.sym} 1420 800 0 1 {name=lmph1e_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=Mph1e_n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 4/0.15: a 0.16 ns fall, since a slower fall leaves lat1 more time after ph1e passes 1.0 V} 2140 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 770 0 1 {name=lmph1e_n_0 lab=ph1e}
C {lab_pin.sym} 2080 800 0 0 {name=lmph1e_n_1 lab=ph1eb}
C {lab_pin.sym} 2120 830 0 1 {name=lmph1e_n_2 lab=vssa}
C {lab_pin.sym} 2120 800 0 1 {name=lmph1e_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mlat1_p L=0.15 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 10/0.15 nf 4: six comparators and 50 fF, 0.18 ns rise} 40 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1030 0 1 {name=lmlat1_p_0 lab=lat1}
C {lab_pin.sym} -20 1000 0 0 {name=lmlat1_p_1 lab=ph1e}
C {lab_pin.sym} 20 970 0 1 {name=lmlat1_p_2 lab=vdda}
C {lab_pin.sym} 20 1000 0 1 {name=lmlat1_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=Mlat1_n L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 10/0.15 nf 2: as wide as the pfet, so lat1 starts only once ph1e is near 0.5 V} 740 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 970 0 1 {name=lmlat1_n_0 lab=lat1}
C {lab_pin.sym} 680 1000 0 0 {name=lmlat1_n_1 lab=ph1e}
C {lab_pin.sym} 720 1030 0 1 {name=lmlat1_n_2 lab=vssa}
C {lab_pin.sym} 720 1000 0 1 {name=lmlat1_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=Mph1_ramp_p L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 3/0.15: under a kilohm beside the 26 kohm} 1440 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1030 0 1 {name=lmph1_ramp_p_0 lab=ph1_pull}
C {lab_pin.sym} 1380 1000 0 0 {name=lmph1_ramp_p_1 lab=ph1_enable}
C {lab_pin.sym} 1420 970 0 1 {name=lmph1_ramp_p_2 lab=vdda}
C {lab_pin.sym} 1420 1000 0 1 {name=lmph1_ramp_p_3 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 2100 1000 0 0 {name=Rph1_delay W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
T {26 kohm with about 140 fF: ph1 falls 3.5 ns after lat1 at tt and 2.5 ns at ff_cold} 2140 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 970 0 1 {name=lrph1_delay_0 lab=ph1_pull}
C {lab_pin.sym} 2100 1030 0 1 {name=lrph1_delay_1 lab=ph1_ramp}
C {lab_pin.sym} 2080 1000 0 0 {name=lrph1_delay_2 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mph1_ramp_n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 4/0.15: empties the delay node in 0.24 ns, so ph1 rises with ph1e} 40 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=lmph1_ramp_n_0 lab=ph1_ramp}
C {lab_pin.sym} -20 1200 0 0 {name=lmph1_ramp_n_1 lab=ph1_enable}
C {lab_pin.sym} 20 1230 0 1 {name=lmph1_ramp_n_2 lab=vssa}
C {lab_pin.sym} 20 1200 0 1 {name=lmph1_ramp_n_3 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=Cph1_delay W=8.3 L=8.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 140 fF, sets the main-phase delay with the 26 kohm} 740 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1170 0 1 {name=lcph1_delay_0 lab=ph1_ramp}
C {lab_pin.sym} 700 1230 0 1 {name=lcph1_delay_1 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=Mph1_main_p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 4/0.15: twice the nfet, a threshold near mid-supply on the slow ramp} 1440 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1230 0 1 {name=lmph1_main_p_0 lab=ph1_main}
C {lab_pin.sym} 1380 1200 0 0 {name=lmph1_main_p_1 lab=ph1_ramp}
C {lab_pin.sym} 1420 1170 0 1 {name=lmph1_main_p_2 lab=vdda}
C {lab_pin.sym} 1420 1200 0 1 {name=lmph1_main_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=Mph1_main_n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 2/0.15: drives the ph1b driver's gates, 1 ns fall on the slow ramp} 2140 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1170 0 1 {name=lmph1_main_n_0 lab=ph1_main}
C {lab_pin.sym} 2080 1200 0 0 {name=lmph1_main_n_1 lab=ph1_ramp}
C {lab_pin.sym} 2120 1230 0 1 {name=lmph1_main_n_2 lab=vssa}
C {lab_pin.sym} 2120 1200 0 1 {name=lmph1_main_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=Mph1b_p L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 24/0.15 nf 8: 32 switch pfets, the ph1 driver and 150 fF, 0.38 ns rise} 40 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1430 0 1 {name=lmph1b_p_0 lab=ph1b}
C {lab_pin.sym} -20 1400 0 0 {name=lmph1b_p_1 lab=ph1_main}
C {lab_pin.sym} 20 1370 0 1 {name=lmph1b_p_2 lab=vdda}
C {lab_pin.sym} 20 1400 0 1 {name=lmph1b_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=Mph1b_n L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 12/0.15 nf 4: 0.18 ns fall} 740 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1370 0 1 {name=lmph1b_n_0 lab=ph1b}
C {lab_pin.sym} 680 1400 0 0 {name=lmph1b_n_1 lab=ph1_main}
C {lab_pin.sym} 720 1430 0 1 {name=lmph1b_n_2 lab=vssa}
C {lab_pin.sym} 720 1400 0 1 {name=lmph1b_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=Mph1_p L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 24/0.15 nf 8: 32 native switch gates and 150 fF, 0.42 ns rise} 1440 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1430 0 1 {name=lmph1_p_0 lab=ph1}
C {lab_pin.sym} 1380 1400 0 0 {name=lmph1_p_1 lab=ph1b}
C {lab_pin.sym} 1420 1370 0 1 {name=lmph1_p_2 lab=vdda}
C {lab_pin.sym} 1420 1400 0 1 {name=lmph1_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=Mph1_n L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 12/0.15 nf 4: 0.27 ns fall} 2140 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1370 0 1 {name=lmph1_n_0 lab=ph1}
C {lab_pin.sym} 2080 1400 0 0 {name=lmph1_n_1 lab=ph1b}
C {lab_pin.sym} 2120 1430 0 1 {name=lmph1_n_2 lab=vssa}
C {lab_pin.sym} 2120 1400 0 1 {name=lmph1_n_3 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=Rph1b_late W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
T {26 kohm with about 50 fF: ph2 starts 1.1 ns after ph1 ends at tt and 0.78 ns at ff_cold} 40 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1570 0 1 {name=lrph1b_late_0 lab=ph1b}
C {lab_pin.sym} 0 1630 0 1 {name=lrph1b_late_1 lab=ph1b_late}
C {lab_pin.sym} -20 1600 0 0 {name=lrph1b_late_2 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1600 0 0 {name=Cph1b_late W=4.8 L=4.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 50 fF, the non-overlap delay with the 26 kohm} 740 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1570 0 1 {name=lcph1b_late_0 lab=ph1b_late}
C {lab_pin.sym} 700 1630 0 1 {name=lcph1b_late_1 lab=vssa}
T {ph2 family, on while clk is high and ph1 has ended} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=Mph2_nand_clk_p L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 3/0.15: lifts ph2_enable_n, the ph2e driver and the ramp gates, so ph2e falls 0.47 ns after the clock's mid-swing} 40 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2030 0 1 {name=lmph2_nand_clk_p_0 lab=ph2_enable_n}
C {lab_pin.sym} -20 2000 0 0 {name=lmph2_nand_clk_p_1 lab=clk}
C {lab_pin.sym} 20 1970 0 1 {name=lmph2_nand_clk_p_2 lab=vdda}
C {lab_pin.sym} 20 2000 0 1 {name=lmph2_nand_clk_p_3 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 700 2000 0 0 {name=Mph2_nand_late_p L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 3/0.15: matches the clock input} 740 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 2030 0 1 {name=lmph2_nand_late_p_0 lab=ph2_enable_n}
C {lab_pin.sym} 680 2000 0 0 {name=lmph2_nand_late_p_1 lab=ph1b_late}
C {lab_pin.sym} 720 1970 0 1 {name=lmph2_nand_late_p_2 lab=vdda}
C {lab_pin.sym} 720 2000 0 1 {name=lmph2_nand_late_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=Mph2_nand_late_n L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 6/0.15 nf 2, in series: pulls ph2_enable_n down in 0.5 ns behind the slow ph1b_late} 1440 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1970 0 1 {name=lmph2_nand_late_n_0 lab=ph2_enable_n}
C {lab_pin.sym} 1380 2000 0 0 {name=lmph2_nand_late_n_1 lab=ph1b_late}
C {lab_pin.sym} 1420 2030 0 1 {name=lmph2_nand_late_n_2 lab=ph2_stack}
C {lab_pin.sym} 1420 2000 0 1 {name=lmph2_nand_late_n_3 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=Mph2_nand_clk_n L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 6/0.15 nf 2: matches its series partner} 2140 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1970 0 1 {name=lmph2_nand_clk_n_0 lab=ph2_stack}
C {lab_pin.sym} 2080 2000 0 0 {name=lmph2_nand_clk_n_1 lab=clk}
C {lab_pin.sym} 2120 2030 0 1 {name=lmph2_nand_clk_n_2 lab=vssa}
C {lab_pin.sym} 2120 2000 0 1 {name=lmph2_nand_clk_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=Mph2e_p L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 16/0.15 nf 4: 0.22 ns rise into two native gates, the ph2eb and lat2 drivers and 50 fF} 40 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2230 0 1 {name=lmph2e_p_0 lab=ph2e}
C {lab_pin.sym} -20 2200 0 0 {name=lmph2e_p_1 lab=ph2_enable_n}
C {lab_pin.sym} 20 2170 0 1 {name=lmph2e_p_2 lab=vdda}
C {lab_pin.sym} 20 2200 0 1 {name=lmph2e_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 2200 0 0 {name=Mph2e_n L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 8/0.15 nf 2: 0.14 ns fall} 740 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 2170 0 1 {name=lmph2e_n_0 lab=ph2e}
C {lab_pin.sym} 680 2200 0 0 {name=lmph2e_n_1 lab=ph2_enable_n}
C {lab_pin.sym} 720 2230 0 1 {name=lmph2e_n_2 lab=vssa}
C {lab_pin.sym} 720 2200 0 1 {name=lmph2e_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2200 0 0 {name=Mph2eb_p L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 12/0.15 nf 4: 0.1 ns rise into two top-plate pfets and 50 fF} 1440 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2230 0 1 {name=lmph2eb_p_0 lab=ph2eb}
C {lab_pin.sym} 1380 2200 0 0 {name=lmph2eb_p_1 lab=ph2e}
C {lab_pin.sym} 1420 2170 0 1 {name=lmph2eb_p_2 lab=vdda}
C {lab_pin.sym} 1420 2200 0 1 {name=lmph2eb_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2200 0 0 {name=Mph2eb_n L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 6/0.15 nf 2: 0.1 ns fall} 2140 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2170 0 1 {name=lmph2eb_n_0 lab=ph2eb}
C {lab_pin.sym} 2080 2200 0 0 {name=lmph2eb_n_1 lab=ph2e}
C {lab_pin.sym} 2120 2230 0 1 {name=lmph2eb_n_2 lab=vssa}
C {lab_pin.sym} 2120 2200 0 1 {name=lmph2eb_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mlat2_p L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 24/0.15 nf 8: 21 comparators and 100 fF, 0.18 ns rise} 40 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2430 0 1 {name=lmlat2_p_0 lab=lat2}
C {lab_pin.sym} -20 2400 0 0 {name=lmlat2_p_1 lab=ph2e}
C {lab_pin.sym} 20 2370 0 1 {name=lmlat2_p_2 lab=vdda}
C {lab_pin.sym} 20 2400 0 1 {name=lmlat2_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 2400 0 0 {name=Mlat2_n L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 20/0.15 nf 4: nearly as wide as the pfet, so lat2 starts only once ph2e is near 0.5 V} 740 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 2370 0 1 {name=lmlat2_n_0 lab=lat2}
C {lab_pin.sym} 680 2400 0 0 {name=lmlat2_n_1 lab=ph2e}
C {lab_pin.sym} 720 2430 0 1 {name=lmlat2_n_2 lab=vssa}
C {lab_pin.sym} 720 2400 0 1 {name=lmlat2_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2400 0 0 {name=Mph2_ramp_p L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 8/0.15 nf 2: fills the delay node in 0.32 ns, so ph2 rises with ph2e} 1440 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2430 0 1 {name=lmph2_ramp_p_0 lab=ph2_ramp}
C {lab_pin.sym} 1380 2400 0 0 {name=lmph2_ramp_p_1 lab=ph2_enable_n}
C {lab_pin.sym} 1420 2370 0 1 {name=lmph2_ramp_p_2 lab=vdda}
C {lab_pin.sym} 1420 2400 0 1 {name=lmph2_ramp_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2400 0 0 {name=Mph2_ramp_n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 2/0.15: under a kilohm beside the 26 kohm} 2140 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2370 0 1 {name=lmph2_ramp_n_0 lab=ph2_pull}
C {lab_pin.sym} 2080 2400 0 0 {name=lmph2_ramp_n_1 lab=ph2_enable_n}
C {lab_pin.sym} 2120 2430 0 1 {name=lmph2_ramp_n_2 lab=vssa}
C {lab_pin.sym} 2120 2400 0 1 {name=lmph2_ramp_n_3 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=Rph2_delay W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
T {26 kohm with about 140 fF: ph2 falls 3.4 ns after lat2 at tt and 2.5 ns at ff_cold} 40 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2570 0 1 {name=lrph2_delay_0 lab=ph2_ramp}
C {lab_pin.sym} 0 2630 0 1 {name=lrph2_delay_1 lab=ph2_pull}
C {lab_pin.sym} -20 2600 0 0 {name=lrph2_delay_2 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2600 0 0 {name=Cph2_delay W=8.3 L=8.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 140 fF, sets the main-phase delay with the 26 kohm} 740 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 2570 0 1 {name=lcph2_delay_0 lab=ph2_ramp}
C {lab_pin.sym} 700 2630 0 1 {name=lcph2_delay_1 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2600 0 0 {name=Mph2_main_p L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 10/0.15 nf 2: drives the ph2 driver's gates, 1.1 ns rise on the slow ramp} 1440 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2630 0 1 {name=lmph2_main_p_0 lab=ph2_main_n}
C {lab_pin.sym} 1380 2600 0 0 {name=lmph2_main_p_1 lab=ph2_ramp}
C {lab_pin.sym} 1420 2570 0 1 {name=lmph2_main_p_2 lab=vdda}
C {lab_pin.sym} 1420 2600 0 1 {name=lmph2_main_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=Mph2_main_n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 2/0.15: against the 10 um pfet the stage trips above mid-supply on the falling ramp} 2140 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2570 0 1 {name=lmph2_main_n_0 lab=ph2_main_n}
C {lab_pin.sym} 2080 2600 0 0 {name=lmph2_main_n_1 lab=ph2_ramp}
C {lab_pin.sym} 2120 2630 0 1 {name=lmph2_main_n_2 lab=vssa}
C {lab_pin.sym} 2120 2600 0 1 {name=lmph2_main_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=Mph2_p L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 24/0.15 nf 8: 28 native switch gates, the ph2b driver and 150 fF, 0.4 ns rise} 40 2720 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 1 {name=lmph2_p_0 lab=ph2}
C {lab_pin.sym} -20 2800 0 0 {name=lmph2_p_1 lab=ph2_main_n}
C {lab_pin.sym} 20 2770 0 1 {name=lmph2_p_2 lab=vdda}
C {lab_pin.sym} 20 2800 0 1 {name=lmph2_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 2800 0 0 {name=Mph2_n L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 16/0.15 nf 4: 0.32 ns fall} 740 2720 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 2770 0 1 {name=lmph2_n_0 lab=ph2}
C {lab_pin.sym} 680 2800 0 0 {name=lmph2_n_1 lab=ph2_main_n}
C {lab_pin.sym} 720 2830 0 1 {name=lmph2_n_2 lab=vssa}
C {lab_pin.sym} 720 2800 0 1 {name=lmph2_n_3 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2800 0 0 {name=Mph2b_p L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 24/0.15 nf 8: 28 switch pfets and 150 fF, 0.23 ns rise} 1440 2720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2830 0 1 {name=lmph2b_p_0 lab=ph2b}
C {lab_pin.sym} 1380 2800 0 0 {name=lmph2b_p_1 lab=ph2}
C {lab_pin.sym} 1420 2770 0 1 {name=lmph2b_p_2 lab=vdda}
C {lab_pin.sym} 1420 2800 0 1 {name=lmph2b_p_3 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2800 0 0 {name=Mph2b_n L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 12/0.15 nf 4: 0.22 ns fall} 2140 2720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2770 0 1 {name=lmph2b_n_0 lab=ph2b}
C {lab_pin.sym} 2080 2800 0 0 {name=lmph2b_n_1 lab=ph2}
C {lab_pin.sym} 2120 2830 0 1 {name=lmph2b_n_2 lab=vssa}
C {lab_pin.sym} 2120 2800 0 1 {name=lmph2b_n_3 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=Rph2_late W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
T {26 kohm with about 40 fF: ph1 starts 1.1 ns after ph2 ends at tt and 0.85 ns at ff_cold} 40 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2970 0 1 {name=lrph2_late_0 lab=ph2}
C {lab_pin.sym} 0 3030 0 1 {name=lrph2_late_1 lab=ph2_late}
C {lab_pin.sym} -20 3000 0 0 {name=lrph2_late_2 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3000 0 0 {name=Cph2_late W=4.2 L=4.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 40 fF, the non-overlap delay with the 26 kohm} 740 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 2970 0 1 {name=lcph2_late_0 lab=ph2_late}
C {lab_pin.sym} 700 3030 0 1 {name=lcph2_late_1 lab=vssa}
