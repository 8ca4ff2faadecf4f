noise: sha and mdac1 in their static phases, sampled noise referred to the converter input
.include $ROOT/spice/sha.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice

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

* clocks held at the levels of ph1; the control block swaps them for ph2
vph1 ph1_source 0 {vdd}
rph1 ph1_source ph1 50
vph1b ph1b_source 0 0
rph1b ph1b_source ph1b 50
vph1e ph1e_source 0 {vdd}
rph1e ph1e_source ph1e 50
vph1eb ph1eb_source 0 0
rph1eb ph1eb_source ph1eb 50
vph2 ph2_source 0 0
rph2 ph2_source ph2 50
vph2b ph2b_source 0 {vdd}
rph2b ph2b_source ph2b 50
vph2e ph2e_source 0 0
rph2e ph2e_source ph2e 50
vph2eb ph2eb_source 0 {vdd}
rph2eb ph2eb_source ph2eb 50

* strobes, reset and decisions at rest; the dac code is mid scale, every unit at vcm
vhi hi_source 0 {vdd}
rhi hi_source hi 50
vlo lo_source 0 0
rlo lo_source lo 50

* front end and both stages as in the converter
xsha vinp vinn shap shan ph1 ph1b ph1e ph1eb ph2 ph2b vcm vcmi ib_sha lo vdda vssa sha
xsub1 shap shan tap3 tap5 tap7 tap9 tap11 tap13 lo q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 vdda vssa subadc
xmdac1 shap shan res1p res1n hi hi hi lo lo lo ph2 ph2b ph2e ph2eb ph1 ph1b
+ vrefp vrefn vcm vcmi ib_mdac1 lo vdda vssa mdac
xsub2 res1p res1n tap3 tap5 tap7 tap9 tap11 tap13 lo q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 vdda vssa subadc
xmdac2 res1p res1n res2p res2n hi hi hi lo lo lo ph1 ph1b ph1e ph1eb ph2 ph2b
+ vrefp vrefn vcm vcmi ib_mdac2 lo vdda vssa mdac
cwshap shap vssa 20f
cwshan shan vssa 20f
cwr1p res1p vssa 20f
cwr1n res1n vssa 20f
cwr2p res2p vssa 30f
cwr2n res2n vssa 30f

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
vsp_sha sp_sha shap dc 0.2
rsp_sha sp_sha sl_sha 1e18 noisy=0
lsp_sha sl_sha xsha.xp 1e9
vsn_sha sn_sha shan dc 0.2
rsn_sha sn_sha nl_sha 1e18 noisy=0
lsn_sha nl_sha xsha.xn 1e9
vsp_m1 sp_m1 res1p dc 0.2
rsp_m1 sp_m1 sl_m1 1e-3 noisy=0
lsp_m1 sl_m1 xmdac1.xp 1e9
vsn_m1 sn_m1 res1n dc 0.2
rsn_m1 sn_m1 nl_m1 1e-3 noisy=0
lsn_m1 nl_m1 xmdac1.xn 1e9
vsp_m2 sp_m2 res2p dc 0.2
rsp_m2 sp_m2 sl_m2 1e18 noisy=0
lsp_m2 sl_m2 xmdac2.xp 1e9
vsn_m2 sn_m2 res2n dc 0.2
rsn_m2 sn_m2 nl_m2 1e18 noisy=0
lsn_m2 nl_m2 xmdac2.xn 1e9

* charge left on each sampling node when its top-plate switch opens, divided by the
* sampling capacitance and taken differentially; the top plate's own parasitic is left out
bsha frozen_sha 0 v = v(xsha.ap) - v(xsha.xp) - v(xsha.an) + v(xsha.xn)
bm1 frozen_m1 0 v = (v(xmdac1.bf_p) + v(xmdac1.b1_p) + v(xmdac1.b2_p) + v(xmdac1.b3_p)
+ - v(xmdac1.bf_n) - v(xmdac1.b1_n) - v(xmdac1.b2_n) - v(xmdac1.b3_n)) / 4 - v(xmdac1.xp) + v(xmdac1.xn)
bm2 frozen_m2 0 v = (v(xmdac2.bf_p) + v(xmdac2.b1_p) + v(xmdac2.b2_p) + v(xmdac2.b3_p)
+ - v(xmdac2.bf_n) - v(xmdac2.b1_n) - v(xmdac2.b2_n) - v(xmdac2.b3_n)) / 4 - v(xmdac2.xp) + v(xmdac2.xn)

* resistor probes: the comparator gate filter and the clock generator delay
irgate 0 rgate dc 1u ac 1
xrgate rgate 0 0 sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
irclk 0 rclk dc 1u ac 1
xrclk rclk 0 0 sky130_fd_pr__res_high_po W=0.35 L=26 mult=1 m=1

* switch probes: one transmission gate on at the top-plate and the signal level
vswtop swtop 0 1.0
iswtop 0 swtopb dc 1u ac 1
xswtop swtop swtopb hi lo vdda vssa tgate
vswmid swmid 0 0.8
iswmid 0 swmidb dc 1u ac 1
xswmid swmid swmidb hi lo vdda vssa tgate

* capacitor probes: the sha sampling capacitor and one mdac unit
vcsha csha 0 dc 0 ac 1
xcsha csha 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1 m=1
vcunit cunit 0 dc 0 ac 1
xcunit cunit 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1

btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1

op
set op_plot = $curplot
let boltzmann = 1.380649e-23
let kt = boltzmann * v(kelvin)
let r_gate = v(rgate) / 1u
let r_clk = v(rclk) / 1u
let r_top = (v(swtopb) - v(swtop)) / 1u
let r_mid = (v(swmidb) - v(swmid)) / 1u
let ocm_error_mv = 1000 * ((v(res1p) + v(res1n)) / 2 - v(vcm))
if abs(ocm_error_mv) > 50
  echo "error: mdac1 output common mode $&ocm_error_mv mV from vcm while amplifying"
  quit 1
end

* resistor and switch densities against 4kTR, from the noise in 1 to 2 MHz
noise v(rgate) irgate lin 11 1meg 2meg
let ratio = onoise_total ^ 2 / 1meg / (4 * {$op_plot}.kt * {$op_plot}.r_gate)
echo "res_noise_ratio = $&ratio"
noise v(rclk) irclk lin 11 1meg 2meg
let ratio = onoise_total ^ 2 / 1meg / (4 * {$op_plot}.kt * {$op_plot}.r_clk)
echo "res_noise_ratio_clkgen = $&ratio"
noise v(swtopb) iswtop lin 11 1meg 2meg
let ratio = onoise_total ^ 2 / 1meg / (4 * {$op_plot}.kt * {$op_plot}.r_top)
echo "switch_noise_ratio_top = $&ratio"
noise v(swmidb) iswmid lin 11 1meg 2meg
let ratio = onoise_total ^ 2 / 1meg / (4 * {$op_plot}.kt * {$op_plot}.r_mid)
echo "switch_noise_ratio_signal = $&ratio"

* switch-limited sampling noise is kT/C of the sampling capacitance, because the kit's
* native nmos gives negative channel noise when on at zero drain bias (switch ratios above)
ac lin 1 1meg 1meg
let c_sha = mag(i(vcsha)) / (2 * pi * 1meg)
let c_unit = mag(i(vcunit)) / (2 * pi * 1meg)
let sha_track_uv = 1e6 * sqrt(2 * {$op_plot}.kt / c_sha)
let mdac1_sample_uv = 1e6 * sqrt(2 * {$op_plot}.kt / (4 * c_unit))
let mdac2_sample_uv = mdac1_sample_uv / 4
let c_sha_ff = 1e15 * c_sha
let c_unit_ff = 1e15 * c_unit
echo "c_sha_ff = $&c_sha_ff"
echo "c_unit_ff = $&c_unit_ff"
echo "sha_track_uv = $&sha_track_uv"
echo "mdac1_sample_uv = $&mdac1_sample_uv"
echo "mdac2_sample_uv = $&mdac2_sample_uv"

* a phase ends when a switch opens and freezes every frequency of the noise on the
* capacitor, so each output is integrated from 1 kHz to 100 GHz; the upper end lies a
* decade above the fastest switch pole, and below 1 kHz flicker noise is an offset
* within one video line

* ph1: the sha tracks, mdac1 amplifies into mdac2
noise v(frozen_sha) vinp dec 20 1k 100g
let sha_track_sim_uv = 1e6 * onoise_total
echo "sha_track_sim_uv = $&sha_track_sim_uv"
noise v(frozen_m2) vinp dec 20 1k 100g 1
let amp_sim_uv = 1e6 * onoise_total / 4
echo "amp_sim_uv = $&amp_sim_uv"
print all > noise_amp.txt

* ph2: the sha holds, mdac1 samples
let supply = {$op_plot}.v(vdda)
alter @vph1[dc] = 0
alter @vph1b[dc] = $&supply
alter @vph1e[dc] = 0
alter @vph1eb[dc] = $&supply
alter @vph2[dc] = $&supply
alter @vph2b[dc] = 0
alter @vph2e[dc] = $&supply
alter @vph2eb[dc] = 0
alter rsp_sha = 1e-3
alter rsn_sha = 1e-3
alter rsp_m1 = 1e18
alter rsn_m1 = 1e18
alter rsp_m2 = 1e-3
alter rsn_m2 = 1e-3
op
let ocm_error_mv = 1000 * ((v(shap) + v(shan)) / 2 - v(vcm))
if abs(ocm_error_mv) > 50
  echo "error: sha output common mode $&ocm_error_mv mV from vcm while holding"
  quit 1
end
noise v(frozen_m1) vinp dec 20 1k 100g 1
let hold_sim_uv = 1e6 * onoise_total
echo "hold_sim_uv = $&hold_sim_uv"
print all > noise_hold.txt
.endc
.end
