v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS1 W=4.82 L=4.82 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=cmc}
T {sense, 50 ff} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CS2 W=4.82 L=4.82 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=cmc}
T {sense, 50 ff} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CR1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=rp}
C {lab_pin.sym} 1000 30 0 1 {name=l6 lab=rc1}
T {refresh, 100 ff: a third of the error left each period} 1060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CR2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l7 lab=rn}
C {lab_pin.sym} 1500 30 0 1 {name=l8 lab=rc2}
T {refresh, 100 ff: a third of the error left each period} 1560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 0 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l9 lab=rp}
C {lab_pin.sym} 1980 0 0 0 {name=l10 lab=ph1}
C {lab_pin.sym} 2020 30 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 2020 0 0 1 {name=l12 lab=vssa}
T {minimum: charge injection sets the cm error} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MP1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l13 lab=rp}
C {lab_pin.sym} 2480 0 0 0 {name=l14 lab=ph1b}
C {lab_pin.sym} 2520 30 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 2520 0 0 1 {name=l16 lab=vdda}
T {charge to vcm} 2560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 300 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=rc1}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ph1}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vcmref}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vssa}
T {minimum: charge injection sets the cm error} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MP2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=rc1}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=ph1b}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=vcmref}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=vdda}
T {charge to vcmref} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 300 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=rn}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=ph1}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=vssa}
T {minimum: charge injection sets the cm error} 1060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MP3 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=rn}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=ph1b}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=vdda}
T {charge to vcm} 1560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 300 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l33 lab=rc2}
C {lab_pin.sym} 1980 300 0 0 {name=l34 lab=ph1}
C {lab_pin.sym} 2020 330 0 1 {name=l35 lab=vcmref}
C {lab_pin.sym} 2020 300 0 1 {name=l36 lab=vssa}
T {minimum: charge injection sets the cm error} 2060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 300 0 0 {name=MP4 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l37 lab=rc2}
C {lab_pin.sym} 2480 300 0 0 {name=l38 lab=ph1b}
C {lab_pin.sym} 2520 330 0 1 {name=l39 lab=vcmref}
C {lab_pin.sym} 2520 300 0 1 {name=l40 lab=vdda}
T {charge to vcmref} 2560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=rp}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=ph2}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vssa}
T {minimum: charge injection sets the cm error} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=MP5 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l45 lab=rp}
C {lab_pin.sym} 480 600 0 0 {name=l46 lab=ph2b}
C {lab_pin.sym} 520 630 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 520 600 0 1 {name=l48 lab=vdda}
T {share with sense} 560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MN6 L=0.18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l49 lab=rc1}
C {lab_pin.sym} 980 600 0 0 {name=l50 lab=ph2}
C {lab_pin.sym} 1020 630 0 1 {name=l51 lab=cmc}
C {lab_pin.sym} 1020 600 0 1 {name=l52 lab=vssa}
T {lvt, short: less channel charge on cmc; 0.18 keeps the m2 stubs apart} 1060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MP6 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l53 lab=rc1}
C {lab_pin.sym} 1480 600 0 0 {name=l54 lab=ph2b}
C {lab_pin.sym} 1520 630 0 1 {name=l55 lab=cmc}
C {lab_pin.sym} 1520 600 0 1 {name=l56 lab=vdda}
T {share with sense; twice the width to take back part of the nmos charge} 1560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 600 0 0 {name=MN7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l57 lab=rn}
C {lab_pin.sym} 1980 600 0 0 {name=l58 lab=ph2}
C {lab_pin.sym} 2020 630 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 2020 600 0 1 {name=l60 lab=vssa}
T {minimum: charge injection sets the cm error} 2060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 600 0 0 {name=MP7 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l61 lab=rn}
C {lab_pin.sym} 2480 600 0 0 {name=l62 lab=ph2b}
C {lab_pin.sym} 2520 630 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 2520 600 0 1 {name=l64 lab=vdda}
T {share with sense} 2560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MN8 L=0.18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l65 lab=rc2}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=ph2}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=cmc}
C {lab_pin.sym} 20 900 0 1 {name=l68 lab=vssa}
T {lvt, short: less channel charge on cmc; 0.18 keeps the m2 stubs apart} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=MP8 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l69 lab=rc2}
C {lab_pin.sym} 480 900 0 0 {name=l70 lab=ph2b}
C {lab_pin.sym} 520 930 0 1 {name=l71 lab=cmc}
C {lab_pin.sym} 520 900 0 1 {name=l72 lab=vdda}
T {share with sense; twice the width to take back part of the nmos charge} 560 830 0 0 0.2 0.2 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=outn}
C {opin.sym} -400 -380 0 0 {name=p3 lab=cmc}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=vcmref}
C {ipin.sym} -400 -320 0 0 {name=p6 lab=ph1}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=ph1b}
C {ipin.sym} -400 -280 0 0 {name=p8 lab=ph2}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=ph2b}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 -220 0 0 {name=p11 lab=vssa}
