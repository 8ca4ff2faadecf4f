v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {long: outputs sit near 1.1 v} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=ib_sha}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vssa}
T {20 ua} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ib_mdac1}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vssa}
T {20 ua} 1060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=ib_mdac2}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vssa}
T {20 ua} 1560 -70 0 0 0.2 0.2 {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=ib_sha}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=ib_mdac1}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=ib_mdac2}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=vssa}
