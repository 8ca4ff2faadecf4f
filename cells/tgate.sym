v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist tgate"
template="name=x1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -10 -30 -10 -20 {}
L 4 10 20 10 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=en dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=enb dir=in}
B 5 -12.5 -32.5 -7.5 -27.5 {name=vdda dir=inout}
B 5 7.5 27.5 12.5 32.5 {name=vssa dir=inout}
T {@name} -15 -10 0 0 0.2 0.2 {}
