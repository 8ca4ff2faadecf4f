v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M1 L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {native, no dead zone at ss_cold, 12 um for ss_hot ron} 40 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.35 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, 12 um carries the top of the range} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdda}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vssa}
