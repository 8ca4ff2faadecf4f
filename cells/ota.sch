v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB0 L=1 W=30 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {reference diode, 20 ua} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MB1 L=1 W=30 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdda}
T {20 ua into nmos diode} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB2 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vssa}
T {nmos bias diode} 1060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MB7 L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=pcas_level}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vssa}
T {10 ua} 1560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MB8 L=0.35 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=xrefn}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=pcas_level}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=pcas_level}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vdda}
T {pmos cascode replica} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MB9 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=pcas_level}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=xrefn}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vdda}
T {triode, sets fold node vds} 2560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MB10 L=1 W=15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=ncas_level}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdda}
T {10 ua} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MB11 L=0.3 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=ncas_level}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=ncas_level}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=xrefp}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vssa}
T {nmos cascode replica} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MB12 L=1 W=0.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=xrefp}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=ncas_level}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vssa}
T {triode, sets sink vds} 1060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MR1 L=1 W=44 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=pfold}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=xcm}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=vdda}
T {fold source diode, 1/10} 1560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MR2 L=0.35 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=xcm}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=pcas_level}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=pfold}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=vdda}
T {cascode replica} 2060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 300 0 0 {name=MR3 L=0.3 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l45 lab=pfold}
C {lab_pin.sym} 2480 300 0 0 {name=l46 lab=ncas_level}
C {lab_pin.sym} 2520 330 0 1 {name=l47 lab=zcm}
C {lab_pin.sym} 2520 300 0 1 {name=l48 lab=vssa}
T {cascode replica} 2560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MR4 L=1 W=6.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=zcm}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vssa}
T {sink replica, 1/10} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MR5 L=1 W=6.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=zcm}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vssa}
T {half tail replica, 1/10} 560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=M1 L=0.3 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=fold1}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vssa}
T {gm for crossover} 1060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=M2 L=0.3 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=fold2}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vssa}
T {gm for crossover} 1560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M3 L=1 W=125 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 2020 630 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=vssa}
T {tail} 2060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 600 0 0 {name=M4 L=1 W=440 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 2480 600 0 0 {name=l70 lab=pfold}
C {lab_pin.sym} 2520 630 0 1 {name=l71 lab=fold1}
C {lab_pin.sym} 2520 600 0 1 {name=l72 lab=vdda}
T {fixed bias, so vdda ripple leaves the current alone} 2560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M5 L=1 W=440 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=pfold}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=fold2}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vdda}
T {1 um: output resistance at 1.62 v and 85 c} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=M6 L=0.35 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l77 lab=fold1}
C {lab_pin.sym} 480 900 0 0 {name=l78 lab=pcg1}
C {lab_pin.sym} 520 930 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 520 900 0 1 {name=l80 lab=vdda}
T {lvt: gate within booster range} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=M7 L=0.35 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l81 lab=fold2}
C {lab_pin.sym} 980 900 0 0 {name=l82 lab=pcg2}
C {lab_pin.sym} 1020 930 0 1 {name=l83 lab=outp}
C {lab_pin.sym} 1020 900 0 1 {name=l84 lab=vdda}
T {wide: low vdsat at the ends of the swing} 1060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=M8 L=0.3 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1480 900 0 0 {name=l86 lab=ncg1}
C {lab_pin.sym} 1520 930 0 1 {name=l87 lab=src1}
C {lab_pin.sym} 1520 900 0 1 {name=l88 lab=vssa}
T {cascode} 1560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=M9 L=0.3 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1980 900 0 0 {name=l90 lab=ncg2}
C {lab_pin.sym} 2020 930 0 1 {name=l91 lab=src2}
C {lab_pin.sym} 2020 900 0 1 {name=l92 lab=vssa}
T {cascode} 2060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=M10 L=1 W=62 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l93 lab=src1}
C {lab_pin.sym} 2480 900 0 0 {name=l94 lab=cmc}
C {lab_pin.sym} 2520 930 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 2520 900 0 1 {name=l96 lab=vssa}
T {cmfb control, referred to vssa} 2560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M11 L=1 W=62 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=src2}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=cmc}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vssa}
T {cmfb control, referred to vssa} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MN1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l101 lab=nbf1}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=fold1}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=nbt}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=vssa}
T {booster pair} 560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MN2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l105 lab=nbf2}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=fold2}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 lab=nbt}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vssa}
T {large: its offset moves the fold nodes} 1060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MN3 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l109 lab=nbt}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 1520 1230 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vssa}
T {20 ua} 1560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MN4 L=1 W=37.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 2020 1230 0 1 {name=l115 lab=nbf1}
C {lab_pin.sym} 2020 1200 0 1 {name=l116 lab=vdda}
T {25 ua} 2060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1200 0 0 {name=MN5 L=1 W=37.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 2480 1200 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 2520 1230 0 1 {name=l119 lab=nbf2}
C {lab_pin.sym} 2520 1200 0 1 {name=l120 lab=vdda}
T {25 ua} 2560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MN6 L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=nbf1}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=pcas_level}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=bno1}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=vdda}
T {fast cascode node} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1500 0 0 {name=MN7 L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l125 lab=nbf2}
C {lab_pin.sym} 480 1500 0 0 {name=l126 lab=pcas_level}
C {lab_pin.sym} 520 1530 0 1 {name=l127 lab=bno2}
C {lab_pin.sym} 520 1500 0 1 {name=l128 lab=vdda}
T {fast cascode node} 560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=MN8 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l129 lab=bno1}
C {lab_pin.sym} 980 1500 0 0 {name=l130 lab=ncas_level}
C {lab_pin.sym} 1020 1530 0 1 {name=l131 lab=nbs1}
C {lab_pin.sym} 1020 1500 0 1 {name=l132 lab=vssa}
T {cascode} 1060 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1500 0 0 {name=MN9 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l133 lab=bno2}
C {lab_pin.sym} 1480 1500 0 0 {name=l134 lab=ncas_level}
C {lab_pin.sym} 1520 1530 0 1 {name=l135 lab=nbs2}
C {lab_pin.sym} 1520 1500 0 1 {name=l136 lab=vssa}
T {cascode} 1560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MN10 L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l137 lab=nbs1}
C {lab_pin.sym} 1980 1500 0 0 {name=l138 lab=bnc_i}
C {lab_pin.sym} 2020 1530 0 1 {name=l139 lab=vssa}
C {lab_pin.sym} 2020 1500 0 1 {name=l140 lab=vssa}
T {equals cmfb diode} 2060 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=MN11 L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l141 lab=nbs2}
C {lab_pin.sym} 2480 1500 0 0 {name=l142 lab=bnc_i}
C {lab_pin.sym} 2520 1530 0 1 {name=l143 lab=vssa}
C {lab_pin.sym} 2520 1500 0 1 {name=l144 lab=vssa}
T {equals cmfb diode} 2560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CN1 W=7.8 L=7.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l145 lab=bno1}
C {lab_pin.sym} 0 1830 0 1 {name=l146 lab=vdda}
T {sets booster crossover} 60 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1800 0 0 {name=CN2 W=7.8 L=7.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l147 lab=bno2}
C {lab_pin.sym} 500 1830 0 1 {name=l148 lab=vdda}
T {sets booster crossover} 560 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1800 0 0 {name=MC1 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l149 lab=nbta}
C {lab_pin.sym} 980 1800 0 0 {name=l150 lab=bno1}
C {lab_pin.sym} 1020 1830 0 1 {name=l151 lab=nbx}
C {lab_pin.sym} 1020 1800 0 1 {name=l152 lab=vdda}
T {cm sense} 1060 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1800 0 0 {name=MC2 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l153 lab=nbta}
C {lab_pin.sym} 1480 1800 0 0 {name=l154 lab=pcas_level}
C {lab_pin.sym} 1520 1830 0 1 {name=l155 lab=bnc_o}
C {lab_pin.sym} 1520 1800 0 1 {name=l156 lab=vdda}
T {cm sense} 1560 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MC3 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l157 lab=nbtb}
C {lab_pin.sym} 1980 1800 0 0 {name=l158 lab=bno2}
C {lab_pin.sym} 2020 1830 0 1 {name=l159 lab=nbx}
C {lab_pin.sym} 2020 1800 0 1 {name=l160 lab=vdda}
T {cm sense} 2060 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1800 0 0 {name=MC4 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l161 lab=nbtb}
C {lab_pin.sym} 2480 1800 0 0 {name=l162 lab=pcas_level}
C {lab_pin.sym} 2520 1830 0 1 {name=l163 lab=bnc_o}
C {lab_pin.sym} 2520 1800 0 1 {name=l164 lab=vdda}
T {cm sense} 2560 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MC5 L=1 W=22.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l165 lab=vdda}
C {lab_pin.sym} -20 2100 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 20 2130 0 1 {name=l167 lab=nbta}
C {lab_pin.sym} 20 2100 0 1 {name=l168 lab=vdda}
T {15 ua} 60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2100 0 0 {name=MC6 L=1 W=22.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 2070 0 1 {name=l169 lab=vdda}
C {lab_pin.sym} 480 2100 0 0 {name=l170 lab=ibias}
C {lab_pin.sym} 520 2130 0 1 {name=l171 lab=nbtb}
C {lab_pin.sym} 520 2100 0 1 {name=l172 lab=vdda}
T {15 ua} 560 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=MC7 L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l173 lab=nbx}
C {lab_pin.sym} 980 2100 0 0 {name=l174 lab=nbx}
C {lab_pin.sym} 1020 2130 0 1 {name=l175 lab=vssa}
C {lab_pin.sym} 1020 2100 0 1 {name=l176 lab=vssa}
T {dump diode} 1060 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MC8 L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l177 lab=bnc_o}
C {lab_pin.sym} 1480 2100 0 0 {name=l178 lab=bnc_o}
C {lab_pin.sym} 1520 2130 0 1 {name=l179 lab=vssa}
C {lab_pin.sym} 1520 2100 0 1 {name=l180 lab=vssa}
T {control diode} 1560 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2100 0 0 {name=MP1 L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l181 lab=pbt}
C {lab_pin.sym} 1980 2100 0 0 {name=l182 lab=src1}
C {lab_pin.sym} 2020 2130 0 1 {name=l183 lab=pbf1}
C {lab_pin.sym} 2020 2100 0 1 {name=l184 lab=vdda}
T {lvt pair at 0.25 v} 2060 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 2100 0 0 {name=MP2 L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 2070 0 1 {name=l185 lab=pbt}
C {lab_pin.sym} 2480 2100 0 0 {name=l186 lab=src2}
C {lab_pin.sym} 2520 2130 0 1 {name=l187 lab=pbf2}
C {lab_pin.sym} 2520 2100 0 1 {name=l188 lab=vdda}
T {wide: gm and area against offset} 2560 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MP3 L=1 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l189 lab=vdda}
C {lab_pin.sym} -20 2400 0 0 {name=l190 lab=ibias}
C {lab_pin.sym} 20 2430 0 1 {name=l191 lab=pbt}
C {lab_pin.sym} 20 2400 0 1 {name=l192 lab=vdda}
T {20 ua} 60 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=MP4 L=1 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l193 lab=pbf1}
C {lab_pin.sym} 480 2400 0 0 {name=l194 lab=vbn}
C {lab_pin.sym} 520 2430 0 1 {name=l195 lab=vssa}
C {lab_pin.sym} 520 2400 0 1 {name=l196 lab=vssa}
T {25 ua} 560 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MP5 L=1 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l197 lab=pbf2}
C {lab_pin.sym} 980 2400 0 0 {name=l198 lab=vbn}
C {lab_pin.sym} 1020 2430 0 1 {name=l199 lab=vssa}
C {lab_pin.sym} 1020 2400 0 1 {name=l200 lab=vssa}
T {25 ua} 1060 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2400 0 0 {name=MP6 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l201 lab=bpo1}
C {lab_pin.sym} 1480 2400 0 0 {name=l202 lab=ncas_level}
C {lab_pin.sym} 1520 2430 0 1 {name=l203 lab=pbf1}
C {lab_pin.sym} 1520 2400 0 1 {name=l204 lab=vssa}
T {fast cascode node} 1560 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2400 0 0 {name=MP7 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l205 lab=bpo2}
C {lab_pin.sym} 1980 2400 0 0 {name=l206 lab=ncas_level}
C {lab_pin.sym} 2020 2430 0 1 {name=l207 lab=pbf2}
C {lab_pin.sym} 2020 2400 0 1 {name=l208 lab=vssa}
T {fast cascode node} 2060 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 2400 0 0 {name=MP8 L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 1 {name=l209 lab=pbs1}
C {lab_pin.sym} 2480 2400 0 0 {name=l210 lab=pcas_level}
C {lab_pin.sym} 2520 2430 0 1 {name=l211 lab=bpo1}
C {lab_pin.sym} 2520 2400 0 1 {name=l212 lab=vdda}
T {cascode} 2560 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2700 0 0 {name=MP9 L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l213 lab=pbs2}
C {lab_pin.sym} -20 2700 0 0 {name=l214 lab=pcas_level}
C {lab_pin.sym} 20 2730 0 1 {name=l215 lab=bpo2}
C {lab_pin.sym} 20 2700 0 1 {name=l216 lab=vdda}
T {cascode} 60 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2700 0 0 {name=MP10 L=0.5 W=11 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 2670 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 480 2700 0 0 {name=l218 lab=bpc_i}
C {lab_pin.sym} 520 2730 0 1 {name=l219 lab=pbs1}
C {lab_pin.sym} 520 2700 0 1 {name=l220 lab=vdda}
T {equals cmfb diode} 560 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2700 0 0 {name=MP11 L=0.5 W=11 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 1 {name=l221 lab=vdda}
C {lab_pin.sym} 980 2700 0 0 {name=l222 lab=bpc_i}
C {lab_pin.sym} 1020 2730 0 1 {name=l223 lab=pbs2}
C {lab_pin.sym} 1020 2700 0 1 {name=l224 lab=vdda}
T {equals cmfb diode} 1060 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2700 0 0 {name=CP1 W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 1 {name=l225 lab=bpo1}
C {lab_pin.sym} 1500 2730 0 1 {name=l226 lab=vssa}
T {sets booster crossover} 1560 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2700 0 0 {name=CP2 W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 1 {name=l227 lab=bpo2}
C {lab_pin.sym} 2000 2730 0 1 {name=l228 lab=vssa}
T {sets booster crossover} 2060 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2700 0 0 {name=MD1 L=0.3 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 2670 0 1 {name=l229 lab=pbx}
C {lab_pin.sym} 2480 2700 0 0 {name=l230 lab=bpo1}
C {lab_pin.sym} 2520 2730 0 1 {name=l231 lab=pbta}
C {lab_pin.sym} 2520 2700 0 1 {name=l232 lab=vssa}
T {cm sense, tracks the cascode vgs} 2560 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=MD2 L=0.3 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l233 lab=bpc_o}
C {lab_pin.sym} -20 3000 0 0 {name=l234 lab=ncas_level}
C {lab_pin.sym} 20 3030 0 1 {name=l235 lab=pbta}
C {lab_pin.sym} 20 3000 0 1 {name=l236 lab=vssa}
T {cm sense, tracks the cascode vgs} 60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 3000 0 0 {name=MD3 L=0.3 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 2970 0 1 {name=l237 lab=pbx}
C {lab_pin.sym} 480 3000 0 0 {name=l238 lab=bpo2}
C {lab_pin.sym} 520 3030 0 1 {name=l239 lab=pbtb}
C {lab_pin.sym} 520 3000 0 1 {name=l240 lab=vssa}
T {cm sense, tracks the cascode vgs} 560 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3000 0 0 {name=MD4 L=0.3 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 1 {name=l241 lab=bpc_o}
C {lab_pin.sym} 980 3000 0 0 {name=l242 lab=ncas_level}
C {lab_pin.sym} 1020 3030 0 1 {name=l243 lab=pbtb}
C {lab_pin.sym} 1020 3000 0 1 {name=l244 lab=vssa}
T {cm sense, tracks the cascode vgs} 1060 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3000 0 0 {name=MD5 L=1 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l245 lab=pbta}
C {lab_pin.sym} 1480 3000 0 0 {name=l246 lab=vbn}
C {lab_pin.sym} 1520 3030 0 1 {name=l247 lab=vssa}
C {lab_pin.sym} 1520 3000 0 1 {name=l248 lab=vssa}
T {15 ua} 1560 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3000 0 0 {name=MD6 L=1 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l249 lab=pbtb}
C {lab_pin.sym} 1980 3000 0 0 {name=l250 lab=vbn}
C {lab_pin.sym} 2020 3030 0 1 {name=l251 lab=vssa}
C {lab_pin.sym} 2020 3000 0 1 {name=l252 lab=vssa}
T {15 ua} 2060 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 3000 0 0 {name=MD7 L=0.5 W=11 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 2970 0 1 {name=l253 lab=vdda}
C {lab_pin.sym} 2480 3000 0 0 {name=l254 lab=pbx}
C {lab_pin.sym} 2520 3030 0 1 {name=l255 lab=pbx}
C {lab_pin.sym} 2520 3000 0 1 {name=l256 lab=vdda}
T {dump diode} 2560 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3300 0 0 {name=MD8 L=0.5 W=11 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l257 lab=vdda}
C {lab_pin.sym} -20 3300 0 0 {name=l258 lab=bpc_o}
C {lab_pin.sym} 20 3330 0 1 {name=l259 lab=bpc_o}
C {lab_pin.sym} 20 3300 0 1 {name=l260 lab=vdda}
T {control diode} 60 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 3300 0 0 {name=MV1 L=1 W=45 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 3270 0 1 {name=l261 lab=vdda}
C {lab_pin.sym} 480 3300 0 0 {name=l262 lab=ibias}
C {lab_pin.sym} 520 3330 0 1 {name=l263 lab=vcmref}
C {lab_pin.sym} 520 3300 0 1 {name=l264 lab=vdda}
T {30 ua, three fingers of the mirror} 560 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3300 0 0 {name=MV2 L=0.3 W=4.8 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 3270 0 1 {name=l265 lab=vcmref}
C {lab_pin.sym} 980 3300 0 0 {name=l266 lab=ncas_level}
C {lab_pin.sym} 1020 3330 0 1 {name=l267 lab=zv}
C {lab_pin.sym} 1020 3300 0 1 {name=l268 lab=vssa}
T {sink cascode replica, three fingers} 1060 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3300 0 0 {name=MV3 L=1 W=15.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 1 {name=l269 lab=zv}
C {lab_pin.sym} 1480 3300 0 0 {name=l270 lab=vcmref}
C {lab_pin.sym} 1520 3330 0 1 {name=l271 lab=vssa}
C {lab_pin.sym} 1520 3300 0 1 {name=l272 lab=vssa}
T {sink replica: the sink finger, 1/4 of its fingers} 1560 3230 0 0 0.2 0.2 {}
C {ipin.sym} -400 -620 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -600 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -580 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -560 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=cmc}
C {ipin.sym} -400 -520 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 -500 0 0 {name=p7 lab=vcmref}
C {opin.sym} -400 -480 0 0 {name=p8 lab=bno1}
C {opin.sym} -400 -460 0 0 {name=p9 lab=bno2}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=pcg1}
C {ipin.sym} -400 -420 0 0 {name=p11 lab=pcg2}
C {opin.sym} -400 -400 0 0 {name=p12 lab=bpo1}
C {opin.sym} -400 -380 0 0 {name=p13 lab=bpo2}
C {ipin.sym} -400 -360 0 0 {name=p14 lab=ncg1}
C {ipin.sym} -400 -340 0 0 {name=p15 lab=ncg2}
C {opin.sym} -400 -320 0 0 {name=p16 lab=bnc_o}
C {ipin.sym} -400 -300 0 0 {name=p17 lab=bnc_i}
C {opin.sym} -400 -280 0 0 {name=p18 lab=bpc_o}
C {ipin.sym} -400 -260 0 0 {name=p19 lab=bpc_i}
C {iopin.sym} -400 -240 0 0 {name=p20 lab=vdda}
C {iopin.sym} -400 -220 0 0 {name=p21 lab=vssa}
