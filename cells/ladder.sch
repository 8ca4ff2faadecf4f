v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vrefn}
C {opin.sym} -300 -60 0 0 {name=p3 lab=tap1}
C {opin.sym} -300 -40 0 0 {name=p4 lab=tap2}
C {opin.sym} -300 -20 0 0 {name=p5 lab=tap3}
C {opin.sym} -300 0 0 0 {name=p6 lab=tap4}
C {opin.sym} -300 20 0 0 {name=p7 lab=tap5}
C {opin.sym} -300 40 0 0 {name=p8 lab=tap6}
C {opin.sym} -300 60 0 0 {name=p9 lab=tap7}
C {opin.sym} -300 80 0 0 {name=p10 lab=tap8}
C {opin.sym} -300 100 0 0 {name=p11 lab=tap9}
C {opin.sym} -300 120 0 0 {name=p12 lab=tap10}
C {opin.sym} -300 140 0 0 {name=p13 lab=tap11}
C {opin.sym} -300 160 0 0 {name=p14 lab=tap12}
C {opin.sym} -300 180 0 0 {name=p15 lab=tap13}
C {opin.sym} -300 200 0 0 {name=p16 lab=tap14}
C {opin.sym} -300 220 0 0 {name=p17 lab=tap15}
C {iopin.sym} -300 240 0 0 {name=p18 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {2.85 um wide: few heads, good matching} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=tap1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vrefn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 1 {name=l4 lab=tap2}
C {lab_pin.sym} 200 30 0 1 {name=l5 lab=tap1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=tap3}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=tap2}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 1 {name=l10 lab=tap4}
C {lab_pin.sym} 600 30 0 1 {name=l11 lab=tap3}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=tap5}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=tap4}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R6 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 1040 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 1 {name=l16 lab=tap6}
C {lab_pin.sym} 1000 30 0 1 {name=l17 lab=tap5}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R7 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 1240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l19 lab=tap7}
C {lab_pin.sym} 1200 30 0 1 {name=l20 lab=tap6}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R8 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 1440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 1 {name=l22 lab=tap8}
C {lab_pin.sym} 1400 30 0 1 {name=l23 lab=tap7}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R9 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 1640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 1 {name=l25 lab=tap9}
C {lab_pin.sym} 1600 30 0 1 {name=l26 lab=tap8}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R10 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 1840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l28 lab=tap10}
C {lab_pin.sym} 1800 30 0 1 {name=l29 lab=tap9}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R11 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 2040 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 1 {name=l31 lab=tap11}
C {lab_pin.sym} 2000 30 0 1 {name=l32 lab=tap10}
C {lab_pin.sym} 1980 0 0 0 {name=l33 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R12 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 2240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -30 0 1 {name=l34 lab=tap12}
C {lab_pin.sym} 2200 30 0 1 {name=l35 lab=tap11}
C {lab_pin.sym} 2180 0 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R13 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 2440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 -30 0 1 {name=l37 lab=tap13}
C {lab_pin.sym} 2400 30 0 1 {name=l38 lab=tap12}
C {lab_pin.sym} 2380 0 0 0 {name=l39 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=R14 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 2640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 -30 0 1 {name=l40 lab=tap14}
C {lab_pin.sym} 2600 30 0 1 {name=l41 lab=tap13}
C {lab_pin.sym} 2580 0 0 0 {name=l42 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=R15 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 2840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 -30 0 1 {name=l43 lab=tap15}
C {lab_pin.sym} 2800 30 0 1 {name=l44 lab=tap14}
C {lab_pin.sym} 2780 0 0 0 {name=l45 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=R16 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
T {500 ohm segment} 3040 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 -30 0 1 {name=l46 lab=vrefp}
C {lab_pin.sym} 3000 30 0 1 {name=l47 lab=tap15}
C {lab_pin.sym} 2980 0 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C1 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF against kickback} 240 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 270 0 1 {name=l49 lab=tap1}
C {lab_pin.sym} 200 330 0 1 {name=l50 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C2 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 440 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 270 0 1 {name=l51 lab=tap2}
C {lab_pin.sym} 400 330 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C3 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 640 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l53 lab=tap3}
C {lab_pin.sym} 600 330 0 1 {name=l54 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C4 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 840 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 270 0 1 {name=l55 lab=tap4}
C {lab_pin.sym} 800 330 0 1 {name=l56 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C5 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 1040 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 270 0 1 {name=l57 lab=tap5}
C {lab_pin.sym} 1000 330 0 1 {name=l58 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C6 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 1240 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 1 {name=l59 lab=tap6}
C {lab_pin.sym} 1200 330 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C7 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 1440 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 270 0 1 {name=l61 lab=tap7}
C {lab_pin.sym} 1400 330 0 1 {name=l62 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C8 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 1640 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 270 0 1 {name=l63 lab=tap8}
C {lab_pin.sym} 1600 330 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C9 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 1840 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 270 0 1 {name=l65 lab=tap9}
C {lab_pin.sym} 1800 330 0 1 {name=l66 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C10 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 2040 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 270 0 1 {name=l67 lab=tap10}
C {lab_pin.sym} 2000 330 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=C11 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 2240 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 270 0 1 {name=l69 lab=tap11}
C {lab_pin.sym} 2200 330 0 1 {name=l70 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C12 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 2440 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 270 0 1 {name=l71 lab=tap12}
C {lab_pin.sym} 2400 330 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=C13 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 2640 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 270 0 1 {name=l73 lab=tap13}
C {lab_pin.sym} 2600 330 0 1 {name=l74 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=C14 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 2840 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 270 0 1 {name=l75 lab=tap14}
C {lab_pin.sym} 2800 330 0 1 {name=l76 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 0 0 {name=C15 W=22.2 L=22.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {1 pF} 3040 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 270 0 1 {name=l77 lab=tap15}
C {lab_pin.sym} 3000 330 0 1 {name=l78 lab=vssa}
