model clocked: mdac1 and mdac2 transfers at the bench's clock, with their own switches, clocks and loads
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

.param period = {1/fclk}

vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
vssa vssa 0 0
vrefp vrefp_source 0 1.1
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10
vvcmi vcmi_source 0 1.0
rvcmi vcmi_source vcmi 10
iibias 0 ibias 20u
cibias ibias 0 1p
xdecp vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdecn vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdecm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdeci vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=3
xbias ibias ib_sha ib_mdac1 ib_mdac2 vdda vssa bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa ladder

* the clock rises at period/2 + n period, and reset presets the common-mode controls for the
* first period and a half, as in the converter benches
vclk clk_source 0 pulse(0 {vdd} {period / 2 - 0.5n} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 vdda vssa clkgen
vrst rst_source 0 pulse({vdd} 0 {1.5 * period} 1n 1n 1 2)
rrst rst_source rst 50

* mdac1 samples the held level n during ph2 of period n + 2, through 1 kohm of the sha's
* closed-loop output impedance, and amplifies it with decisions that reach the dac 1.5 ns
* after ph2 ends, as sub1's would. the points pair a level with a thermometer count that
* puts the first residue 25 to 75 mV from sub2's thresholds: 0.05 V at count 3, -0.05 V at 3,
* 0.1875 V at 4, 0.375 V at 5, 0.5625 V at 6 and -0.1875 V at 2, so that residues 0.2, -0.2,
* 0.15, 0.3, 0.45 and -0.15 V give sub2 counts 4, 2, 4, 5, 6 and 2
.param level0 = 0.05
.param level1 = -0.05
.param level2 = 0.1875
.param level3 = 0.375
.param level4 = 0.5625
.param level5 = -0.1875
.param change = 5n
.param decide = 1.5n
.param edge = 0.2n
bheld held 0 v = time < {3 * period + change} ? {level0} : time < {4 * period + change} ? {level1} :
+ time < {5 * period + change} ? {level2} : time < {6 * period + change} ? {level3} :
+ time < {7 * period + change} ? {level4} : {level5}
rheld held 0 1meg
bshap shap_source 0 v = 0.8 + v(held) / 2
bshan shan_source 0 v = 0.8 - v(held) / 2
rshap shap_source shap 1k
rshan shan_source shan 1k
cwshap shap vssa 20f
cwshan shan vssa 20f

* counts 3, 3, 4, 5, 6, 2 from period 3 on, each bit a thermometer step
vd1_0 d1_0_source 0 {vdd}
rd1_0 d1_0_source d1_0 50
vd1_1 d1_1_source 0 {vdd}
rd1_1 d1_1_source d1_1 50
vd1_2 d1_2_source 0 pwl(0 {vdd} {8 * period + decide} {vdd} {8 * period + decide + edge} 0)
rd1_2 d1_2_source d1_2 50
vd1_3 d1_3_source 0 pwl(0 0 {5 * period + decide} 0 {5 * period + decide + edge} {vdd}
+ {8 * period + decide} {vdd} {8 * period + decide + edge} 0)
rd1_3 d1_3_source d1_3 50
vd1_4 d1_4_source 0 pwl(0 0 {6 * period + decide} 0 {6 * period + decide + edge} {vdd}
+ {8 * period + decide} {vdd} {8 * period + decide + edge} 0)
rd1_4 d1_4_source d1_4 50
vd1_5 d1_5_source 0 pwl(0 0 {7 * period + decide} 0 {7 * period + decide + edge} {vdd}
+ {8 * period + decide} {vdd} {8 * period + decide + edge} 0)
rd1_5 d1_5_source d1_5 50

* mdac1 into mdac2 and sub2, mdac2 into the flash, as in the converter
xmdac1 shap shan res1p res1n d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vrefp vrefn vcm vcmi ib_mdac1 rst vdda vssa mdac
xsub2 res1p res1n tap3 tap5 tap7 tap9 tap11 tap13 lat1 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 vdda vssa subadc
xmdac2 res1p res1n res2p res2n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vrefp vrefn vcm vcmi ib_mdac2 rst vdda vssa mdac
xflash res2p res2n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lat2
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 vdda vssa flash

* estimated clock and residue wiring, as in the converter
cwph1 ph1 vssa 40f
cwph1b ph1b vssa 40f
cwph2 ph2 vssa 40f
cwph2b ph2b vssa 40f
cwlat1 lat1 vssa 30f
cwlat2 lat2 vssa 60f
cwr1p res1p vssa 20f
cwr1n res1n vssa 20f
cwr2p res2p vssa 30f
cwr2n res2n vssa 30f

vperiod period_node 0 {period}
rperiod period_node 0 1meg

.options klu

.control
set num_threads=1
save v(shap) v(shan) v(res1p) v(res1n) v(res2p) v(res2n) v(ph1e) v(ph2e) v(lat2)
+ v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5)
let period = @vperiod[dc]
let stop = 9 * period + 5n
let step = period / 20
tran $&step $&stop
rusage all
let period = @vperiod[dc]
let supply = @vdda[dc]
let half = supply / 2
echo "clocked_supply_v = $&supply"

* point n: the level that mdac1 holds as ph2e falls in period n + 2, the first residue as
* ph1e falls half a period later (mdac2 holds it, sub2 strobes just after), and the second
* residue 50 ps before the flash's strobe reaches 0.4 V half a period after that
let held = v(shap) - v(shan)
let residue1 = v(res1p) - v(res1n)
let residue2 = v(res2p) - v(res2n)
foreach n 0 1 2 3 4 5
  let after = ($n + 2.5) * period
  meas tran held_at when v(ph2e)=$&half fall=1 td=$&after
  meas tran level find held at=$&held_at
  let after = held_at + 5n
  meas tran first_at when v(ph1e)=$&half fall=1 td=$&after
  meas tran first find residue1 at=$&first_at
  let read_at = first_at - 2n
  let count1 = 0
  foreach k 0 1 2 3 4 5
    meas tran bit find v(d1_$k) at=$&read_at
    if bit gt half
      let count1 = count1 + 1
    end
  end
  let read_at = first_at + 5n
  let count2 = 0
  foreach k 0 1 2 3 4 5
    meas tran bit find v(d2_$k) at=$&read_at
    if bit gt half
      let count2 = count2 + 1
    end
  end
  let after = first_at + 5n
  meas tran second_at when v(lat2)=0.4 rise=1 td=$&after
  let before = second_at - 0.05n
  meas tran second find residue2 at=$&before
  echo "point $n $&level $&count1 $&first $&count2 $&second"
end
.endc
.end
