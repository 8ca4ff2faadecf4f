* sha, mdac1 and mdac2 in one static phase with their real loads; a deck sets phase and unit
* and includes this

.include $ROOT/spice/sha.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

* supplies, references and bias as the converter sees them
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

* input at mid scale through 50 ohm a side
vinp vinp_source 0 dc 0.8 ac 1
rinp vinp_source vinp 50
vinn vinn_source 0 dc 0.8 ac -1
rinn vinn_source vinn 50

* clocks held at the levels of one phase: ph1 for phase = 1, ph2 for phase = 2
.param phase = 1
vph1 ph1_source 0 {phase == 1 ? vdd : 0}
rph1 ph1_source ph1 50
vph1b ph1b_source 0 {phase == 1 ? 0 : vdd}
rph1b ph1b_source ph1b 50
vph1e ph1e_source 0 {phase == 1 ? vdd : 0}
rph1e ph1e_source ph1e 50
vph1eb ph1eb_source 0 {phase == 1 ? 0 : vdd}
rph1eb ph1eb_source ph1eb 50
vph2 ph2_source 0 {phase == 2 ? vdd : 0}
rph2 ph2_source ph2 50
vph2b ph2b_source 0 {phase == 2 ? 0 : vdd}
rph2b ph2b_source ph2b 50
vph2e ph2e_source 0 {phase == 2 ? vdd : 0}
rph2e ph2e_source ph2e 50
vph2eb ph2eb_source 0 {phase == 2 ? 0 : vdd}
rph2eb ph2eb_source ph2eb 50

* strobes and reset at rest; the mdac1 code is mid scale (every unit at vcm) unless
* unit = k puts dac unit k alone on +vref
.param unit = 0
vhi hi_source 0 {vdd}
rhi hi_source hi 50
vlo lo_source 0 0
rlo lo_source lo 50
vd1_3 d1_3_source 0 {unit == 1 ? vdd : 0}
rd1_3 d1_3_source d1_3 50
vd1_4 d1_4_source 0 {unit == 2 ? vdd : 0}
rd1_4 d1_4_source d1_4 50
vd1_5 d1_5_source 0 {unit == 3 ? vdd : 0}
rd1_5 d1_5_source d1_5 50

* front end and both stages as in the converter
xsha vinp vinn shap shan ph1 ph1b ph1e ph1eb ph2 ph2b vcm vcmi ib_sha lo vdda vssa sha
xsub1 shap shan tap3 tap5 tap7 tap9 tap11 tap13 lo q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 vdda vssa subadc
xmdac1 shap shan res1p res1n hi hi hi d1_3 d1_4 d1_5 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vrefp vrefn vcm vcmi ib_mdac1 lo vdda vssa mdac
xsub2 res1p res1n tap3 tap5 tap7 tap9 tap11 tap13 lo q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 vdda vssa subadc
xmdac2 res1p res1n res2p res2n hi hi hi lo lo lo ph1 ph1b ph1e ph1eb ph2 ph2b
+ vrefp vrefn vcm vcmi ib_mdac2 lo vdda vssa mdac
xflash res2p res2n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lo
+ q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 q3_8 q3_9 q3_10 q3_11 q3_12 q3_13 q3_14 vdda vssa flash
cwshap shap vssa 20f
cwshan shan vssa 20f
cwr1p res1p vssa 20f
cwr1n res1n vssa 20f
cwr2p res2p vssa 30f
cwr2n res2n vssa 30f

* with its strobe low every comparator latch holds either state, and with mismatch the
* operating point can fail to find one, so each starts low
.nodeset v(q1_0)=0 v(q1_1)=0 v(q1_2)=0 v(q1_3)=0 v(q1_4)=0 v(q1_5)=0
+ v(q2_0)=0 v(q2_1)=0 v(q2_2)=0 v(q2_3)=0 v(q2_4)=0 v(q2_5)=0
+ v(q3_0)=0 v(q3_1)=0 v(q3_2)=0 v(q3_3)=0 v(q3_4)=0 v(q3_5)=0
+ v(q3_6)=0 v(q3_7)=0 v(q3_8)=0 v(q3_9)=0 v(q3_10)=0 v(q3_11)=0
+ v(q3_12)=0 v(q3_13)=0 v(q3_14)=0 v(xsub1.d0b)={vdd} v(xsub1.d1b)={vdd} v(xsub1.d2b)={vdd}
+ v(xsub1.d3b)={vdd} v(xsub1.d4b)={vdd} v(xsub1.d5b)={vdd} v(xsub2.d0b)={vdd} v(xsub2.d1b)={vdd} v(xsub2.d2b)={vdd}
+ v(xsub2.d3b)={vdd} v(xsub2.d4b)={vdd} v(xsub2.d5b)={vdd} v(xflash.d0b)={vdd} v(xflash.d1b)={vdd} v(xflash.d2b)={vdd}
+ v(xflash.d3b)={vdd} v(xflash.d4b)={vdd} v(xflash.d5b)={vdd} v(xflash.d6b)={vdd} v(xflash.d7b)={vdd} v(xflash.d8b)={vdd}
+ v(xflash.d9b)={vdd} v(xflash.d10b)={vdd} v(xflash.d11b)={vdd} v(xflash.d12b)={vdd} v(xflash.d13b)={vdd} v(xflash.d14b)={vdd}
.nodeset v(shap)=0.8 v(shan)=0.8 v(res1p)=0.8 v(res1n)=0.8 v(res2p)=0.8 v(res2n)=0.8
+ v(xsha.xp)=1.0 v(xsha.xn)=1.0 v(xmdac1.xp)=1.0 v(xmdac1.xn)=1.0 v(xmdac2.xp)=1.0 v(xmdac2.xn)=1.0

* the switched-capacitor cmfb leaves cmc without a dc path, so each cmc follows its
* settled level through 1e9 H, which is open above a millihertz
ecm_sha cmx_sha 0 vol='v(xsha.vcmref) + (v(shap) + v(shan)) / 2 - v(vcm)'
lcm_sha cmx_sha xsha.cmc 1e9
ecm_m1 cmx_m1 0 vol='v(xmdac1.vcmref) + (v(res1p) + v(res1n)) / 2 - v(vcm)'
lcm_m1 cmx_m1 xmdac1.cmc 1e9
ecm_m2 cmx_m2 0 vol='v(xmdac2.vcmref) + (v(res2p) + v(res2n)) / 2 - v(vcm)'
lcm_m2 cmx_m2 xmdac2.cmc 1e9

* a floating summing node gets its dc level 0.2 V above its own output through 1e9 H;
* the series resistor is 1 mohm in the phase that floats the node and 1e18 ohm otherwise
.param sha_path = {phase == 2 ? 1e-3 : 1e18}
.param mdac1_path = {phase == 1 ? 1e-3 : 1e18}
.param mdac2_path = {phase == 2 ? 1e-3 : 1e18}
vsp_sha sp_sha shap dc 0.2
rsp_sha sp_sha sl_sha {sha_path} noisy=0
lsp_sha sl_sha xsha.xp 1e9
vsn_sha sn_sha shan dc 0.2
rsn_sha sn_sha nl_sha {sha_path} noisy=0
lsn_sha nl_sha xsha.xn 1e9
vsp_m1 sp_m1 res1p dc 0.2
rsp_m1 sp_m1 sl_m1 {mdac1_path} noisy=0
lsp_m1 sl_m1 xmdac1.xp 1e9
vsn_m1 sn_m1 res1n dc 0.2
rsn_m1 sn_m1 nl_m1 {mdac1_path} noisy=0
lsn_m1 nl_m1 xmdac1.xn 1e9
vsp_m2 sp_m2 res2p dc 0.2
rsp_m2 sp_m2 sl_m2 {mdac2_path} noisy=0
lsp_m2 sl_m2 xmdac2.xp 1e9
vsn_m2 sn_m2 res2n dc 0.2
rsn_m2 sn_m2 nl_m2 {mdac2_path} noisy=0
lsn_m2 nl_m2 xmdac2.xn 1e9

* charge left on each sampling node when its top-plate switch opens, divided by the
* sampling capacitance and taken differentially; the top plate's own parasitic is left out
bsha frozen_sha 0 v = v(xsha.ap) - v(xsha.xp) - v(xsha.an) + v(xsha.xn)
bm1 frozen_m1 0 v = (v(xmdac1.bf_p) + v(xmdac1.b1_p) + v(xmdac1.b2_p) + v(xmdac1.b3_p)
+ - v(xmdac1.bf_n) - v(xmdac1.b1_n) - v(xmdac1.b2_n) - v(xmdac1.b3_n)) / 4 - v(xmdac1.xp) + v(xmdac1.xn)
bm2 frozen_m2 0 v = (v(xmdac2.bf_p) + v(xmdac2.b1_p) + v(xmdac2.b2_p) + v(xmdac2.b3_p)
+ - v(xmdac2.bf_n) - v(xmdac2.b1_n) - v(xmdac2.b2_n) - v(xmdac2.b3_n)) / 4 - v(xmdac2.xp) + v(xmdac2.xn)
