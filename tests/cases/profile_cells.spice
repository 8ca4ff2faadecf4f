.subckt inner a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=4
xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 m=3
xc a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends inner

.subckt yanpipe a b vdd vss
x1 a b vdd vss inner
x2 a b vdd vss
+ inner
xn3 a vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
r1 a b 1k
.ends yanpipe
