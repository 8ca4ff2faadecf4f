tgate on-resistance, leakage and charge injection

.param vcmi=1.0
.param tedge=0.2n

* on-resistance, node swept through 50 ohm
xon a b en_on enb_on vdda vssa tgate
vdda vdda 0 {vdd}
vssa vssa 0 0
ven_on en_on 0 {vdd}
venb_on enb_on 0 0
vnode node 0 0.8
rnode node a 50
itest 0 b 10u

* leakage, switch off with the full range across it
xoff leak_lo leak_hi vssa vdda vdda vssa tgate
vleak_lo leak_lo 0 0.45
vleak_hi leak_hi 0 1.15

* charge injection onto one MDAC unit at vcmi
xinj top hold en_inj enb_inj vdda vssa tgate
vtop top_src 0 {vcmi}
rtop top_src top 50
chold hold 0 100f
cwire hold 0 5f
ven_inj en_src 0 pulse({vdd} 0 10n {tedge} {tedge} 20n 40n)
venb_inj enb_src 0 pulse(0 {vdd} 10n {tedge} {tedge} 20n 40n)
ren_inj en_src en_inj 50
renb_inj enb_src enb_inj 50

.control
set num_threads=1

* step of 10 mV, so index 55 is 1.0 V
dc vnode 0.45 1.15 0.01
let ron = (v(b) - v(a)) / 10u
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_spread = ron_max - ron_min
let ron_vcmi = ron[55]
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_spread_ohm = $&ron_spread"
echo "ron_vcmi_ohm = $&ron_vcmi"

op
let leak = abs(i(vleak_hi)) * 1e9
echo "leak_na = $&leak"

* 10 ps grid after linearize: index 990 is 9.9 ns, 1950 is 19.5 ns
tran 10p 20n
linearize v(hold)
let qinj = (v(hold)[1950] - v(hold)[990]) * 105
echo "qinj_fc = $&qinj"
.endc
.end
