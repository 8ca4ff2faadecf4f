v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=refp}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=refn}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=clk}
C {opin.sym} -300 0 0 0 {name=p6 lab=q}
C {opin.sym} -300 20 0 0 {name=p7 lab=qb}
C {iopin.sym} -300 40 0 0 {name=p8 lab=vdda}
C {iopin.sym} -300 60 0 0 {name=p9 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um strobe switch: a small node under the pair, so it starts on its tail current} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=lt1a lab=tailp}
C {lab_pin.sym} -20 600 0 0 {name=lt1b lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=lt1c lab=sinkp}
C {lab_pin.sym} 20 600 0 1 {name=lt1d lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M26 L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M1} 340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=lt2a lab=tailn}
C {lab_pin.sym} 280 600 0 0 {name=lt2b lab=clk}
C {lab_pin.sym} 320 630 0 1 {name=lt2c lab=sinkn}
C {lab_pin.sym} 320 600 0 1 {name=lt2d lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M27 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8/1 tail source: equal currents give both pairs equal gm at any common mode} 40 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=lt3a lab=sinkp}
C {lab_pin.sym} -20 800 0 0 {name=lt3b lab=bias}
C {lab_pin.sym} 20 830 0 1 {name=lt3c lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=lt3d lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M28 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M27} 340 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 0 1 {name=lt4a lab=sinkn}
C {lab_pin.sym} 280 800 0 0 {name=lt4b lab=bias}
C {lab_pin.sym} 320 830 0 1 {name=lt4c lab=vssa}
C {lab_pin.sym} 320 800 0 1 {name=lt4d lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M29 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/1 diode, 1:8 to each tail} 640 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 0 1 {name=lt5a lab=bias}
C {lab_pin.sym} 580 800 0 0 {name=lt5b lab=bias}
C {lab_pin.sym} 620 830 0 1 {name=lt5c lab=vssa}
C {lab_pin.sym} 620 800 0 1 {name=lt5d lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R5 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
T {150 k: about 7 uA, always on} 640 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 1 {name=lt6a lab=vdda}
C {lab_pin.sym} 600 630 0 1 {name=lt6b lab=bias}
C {lab_pin.sym} 580 600 0 0 {name=lt6c lab=vssa}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -300 400 0 0 {name=M2 L=1 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
T {5 V native: on at the low taps, saturated at the high ones, 12 um2 for sigma} -260 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 370 0 1 {name=li1a lab=left}
C {lab_pin.sym} -320 400 0 0 {name=li1b lab=ginp}
C {lab_pin.sym} -280 430 0 1 {name=li1c lab=tailp}
C {lab_pin.sym} -280 400 0 1 {name=li1d lab=vssa}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -100 400 0 0 {name=M3 L=1 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
T {matches the signal pair} -60 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 370 0 1 {name=li2a lab=left}
C {lab_pin.sym} -120 400 0 0 {name=li2b lab=grefn}
C {lab_pin.sym} -80 430 0 1 {name=li2c lab=tailn}
C {lab_pin.sym} -80 400 0 1 {name=li2d lab=vssa}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 400 0 0 {name=M4 L=1 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
T {matches the signal pair} 140 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 370 0 1 {name=li3a lab=right}
C {lab_pin.sym} 80 400 0 0 {name=li3b lab=grefp}
C {lab_pin.sym} 120 430 0 1 {name=li3c lab=tailp}
C {lab_pin.sym} 120 400 0 1 {name=li3d lab=vssa}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 400 0 0 {name=M5 L=1 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
T {5 V native: on at the low taps, saturated at the high ones, 12 um2 for sigma} 340 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 1 {name=li4a lab=right}
C {lab_pin.sym} 280 400 0 0 {name=li4b lab=ginn}
C {lab_pin.sym} 320 430 0 1 {name=li4c lab=tailn}
C {lab_pin.sym} 320 400 0 1 {name=li4d lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 200 0 0 {name=M6 L=0.3 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt latch n: short drain swing before the latch, 8/0.3 for matching} -160 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 170 0 1 {name=ln1a lab=out_left}
C {lab_pin.sym} -220 200 0 0 {name=ln1b lab=out_right}
C {lab_pin.sym} -180 230 0 1 {name=ln1c lab=left}
C {lab_pin.sym} -180 200 0 1 {name=ln1d lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M7 L=0.3 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt latch n: short drain swing before the latch, 8/0.3 for matching} 240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=ln2a lab=out_right}
C {lab_pin.sym} 180 200 0 0 {name=ln2b lab=out_left}
C {lab_pin.sym} 220 230 0 1 {name=ln2c lab=right}
C {lab_pin.sym} 220 200 0 1 {name=ln2d lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M8 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch p, wide for matching} -160 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -30 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} -220 0 0 0 {name=l30 lab=out_right}
C {lab_pin.sym} -180 30 0 1 {name=l31 lab=out_left}
C {lab_pin.sym} -180 0 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M9 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch p, wide for matching} 240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=out_left}
C {lab_pin.sym} 220 30 0 1 {name=l35 lab=out_right}
C {lab_pin.sym} 220 0 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -600 0 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge} -560 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -30 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} -620 0 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -580 30 0 1 {name=l39 lab=out_left}
C {lab_pin.sym} -580 0 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge} 640 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=out_right}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -600 200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge} -560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 170 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} -620 200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} -580 230 0 1 {name=l47 lab=left}
C {lab_pin.sym} -580 200 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge} 640 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 620 230 0 1 {name=l51 lab=right}
C {lab_pin.sym} 620 200 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {p half of n: losing side dips first} -160 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -330 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} -220 -300 0 0 {name=l54 lab=out_left}
C {lab_pin.sym} -180 -270 0 1 {name=l55 lab=set}
C {lab_pin.sym} -180 -300 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter n} -160 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -180 0 1 {name=l57 lab=set}
C {lab_pin.sym} -220 -150 0 0 {name=l58 lab=out_left}
C {lab_pin.sym} -180 -120 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} -180 -150 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {p half of n: losing side dips first} 240 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 180 -300 0 0 {name=l62 lab=out_right}
C {lab_pin.sym} 220 -270 0 1 {name=l63 lab=reset}
C {lab_pin.sym} 220 -300 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter n} 240 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -180 0 1 {name=l65 lab=reset}
C {lab_pin.sym} 180 -150 0 0 {name=l66 lab=out_right}
C {lab_pin.sym} 220 -120 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 220 -150 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor series p} 840 -510 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -530 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 780 -500 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 820 -470 0 1 {name=l71 lab=nor_q}
C {lab_pin.sym} 820 -500 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=M19 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor series p} 840 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -380 0 1 {name=l73 lab=nor_q}
C {lab_pin.sym} 780 -350 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 820 -320 0 1 {name=l75 lab=q}
C {lab_pin.sym} 820 -350 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor n} 840 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l77 lab=q}
C {lab_pin.sym} 780 -200 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 820 -170 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 820 -200 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor n} 1040 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 1 {name=l81 lab=q}
C {lab_pin.sym} 980 -200 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1020 -170 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1020 -200 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor series p} 1340 -510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -530 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1280 -500 0 0 {name=l86 lab=set}
C {lab_pin.sym} 1320 -470 0 1 {name=l87 lab=nor_qb}
C {lab_pin.sym} 1320 -500 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -350 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor series p} 1340 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -380 0 1 {name=l89 lab=nor_qb}
C {lab_pin.sym} 1280 -350 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1320 -320 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 1320 -350 0 1 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor n} 1340 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -230 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 1280 -200 0 0 {name=l94 lab=set}
C {lab_pin.sym} 1320 -170 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 1320 -200 0 1 {name=l96 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor n} 1540 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -230 0 1 {name=l97 lab=qb}
C {lab_pin.sym} 1480 -200 0 0 {name=l98 lab=q}
C {lab_pin.sym} 1520 -170 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 1520 -200 0 1 {name=l100 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -1400 400 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {100 k: near the stage's crossover a branch is about this resistor alone} -1360 420 0 0 0.2 0.2 {}
C {lab_pin.sym} -1400 370 0 1 {name=lr0a lab=inp}
C {lab_pin.sym} -1400 430 0 1 {name=lr0b lab=ginp}
C {lab_pin.sym} -1420 400 0 0 {name=lr0c lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 600 0 0 {name=C1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {32 fF: three times the gate, 4.4 ns with it, 5.8 ns at ss_hot} -1360 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -1400 570 0 1 {name=lc0a lab=ginp}
C {lab_pin.sym} -1400 630 0 1 {name=lc0b lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -1200 400 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {equal on every gate, so the four move together} -1160 420 0 0 0.2 0.2 {}
C {lab_pin.sym} -1200 370 0 1 {name=lr1a lab=inn}
C {lab_pin.sym} -1200 430 0 1 {name=lr1b lab=ginn}
C {lab_pin.sym} -1220 400 0 0 {name=lr1c lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 600 0 0 {name=C2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {equal on every gate, so each takes the same kick} -1160 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -1200 570 0 1 {name=lc1a lab=ginn}
C {lab_pin.sym} -1200 630 0 1 {name=lc1b lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -1000 400 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {equal on every gate, so the four move together} -960 420 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 370 0 1 {name=lr2a lab=refp}
C {lab_pin.sym} -1000 430 0 1 {name=lr2b lab=grefp}
C {lab_pin.sym} -1020 400 0 0 {name=lr2c lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 600 0 0 {name=C3 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {equal on every gate, so each takes the same kick} -960 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 570 0 1 {name=lc2a lab=grefp}
C {lab_pin.sym} -1000 630 0 1 {name=lc2b lab=vssa}
C {sky130_fd_pr/res_high_po.sym} -800 400 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {equal on every gate, so the four move together} -760 420 0 0 0.2 0.2 {}
C {lab_pin.sym} -800 370 0 1 {name=lr3a lab=refn}
C {lab_pin.sym} -800 430 0 1 {name=lr3b lab=grefn}
C {lab_pin.sym} -820 400 0 0 {name=lr3c lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 600 0 0 {name=C4 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {equal on every gate, so each takes the same kick} -760 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -800 570 0 1 {name=lc3a lab=grefn}
C {lab_pin.sym} -800 630 0 1 {name=lc3b lab=vssa}
