settling: mdac1 residue 40 ns into a stretched amplify phase, full-scale step
.include $ROOT/spice/sha.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice

.param period = {1/fclk}
.param full = {0.3 * 10 ** (-0.1 / 20)}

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

* the low phase after the sixth rise is stretched to 2.5 periods
vclkpulse clk_pulse 0 pulse(0 {vdd} {period / 2 - 0.5n} 1n 1n {period / 2 - 1n} {period})
rclkpulse clk_pulse 0 1meg
bclk clk_source 0 v = (time > 6.25 * {period} && time < 8 * {period} + 5n) ? 0 : v(clk_pulse)
rclk clk_source clk 50

* reset presets the common-mode control for the first period and a half
vrst rst_source 0 pulse({vdd} 0 {1.5 * period} 1n 1n 1 2)
rrst rst_source rst 50

* the sample taken at the sixth rise is full scale, the one before negative full scale
vinp vinp_source 0 pwl(0 {0.8 - full} {5 * period} {0.8 - full} {5 * period + 1n} {0.8 + full})
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 {0.8 + full} {5 * period} {0.8 + full} {5 * period + 1n} {0.8 - full})
rinn vinn_source vinn 50

xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 vdda vssa clkgen
xbias ibias ib_sha ib_mdac1 ib_mdac2 vdda vssa bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa ladder
xsha vinp vinn shap shan ph1 ph1b ph1e ph1eb ph2 ph2b vcm vcmi ib_sha rst vdda vssa sha
xsub1 shap shan tap3 tap5 tap7 tap9 tap11 tap13 lat2 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 vdda vssa subadc
xmdac1 shap shan res1p res1n d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vrefp vrefn vcm vcmi ib_mdac1 rst vdda vssa mdac

* load: the second stage sampling, with its sub-ADC
xsub2 res1p res1n tap3 tap5 tap7 tap9 tap11 tap13 lat1 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 vdda vssa subadc
xmdac2 res1p res1n res2p res2n d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vrefp vrefn vcm vcmi ib_mdac2 rst vdda vssa mdac
cwr1p res1p vssa 20f
cwr1n res1n vssa 20f
cwr2p res2p vssa 30f
cwr2n res2n vssa 30f

vperiod period_node 0 {period}
rperiod period_node 0 1meg

.save v(ph1) v(ph1e) v(res1p) v(res1n) v(shap) v(shan) v(vcm) v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5)
+ v(lat1) v(xsub2.x0.ginp) v(xsub2.x0.ginn)

* klu takes a third off the run time with the same figures
.options klu

.control
set num_threads=1
let period = @vperiod[dc]
let stop = 8.6 * period
* a 2 ns step rings with the trapezoidal rule and reads the tail short
* (0.11 % against 0.155 % at 0.2 ns, ss_hot)
let step = period / 500
tran $&step $&stop
rusage trantime
let residue = v(res1p) - v(res1n)

* amplify begins where ph1 crosses half supply after the sixth rise
let supply = @vdda[dc]
let half = supply / 2
let after = 6 * period
meas tran amplify_start when v(ph1)=$&half rise=1 td=$&after
* the final value is the one mdac2 takes as ph1e falls; sub2 strobes just after
* and its kick reaches res1 before ph1 itself falls
meas tran amplify_end when v(ph1e)=$&half fall=1 td=$&after
let at40 = amplify_start + 40n
let atend = amplify_end - 1n
meas tran residue40 find residue at=$&at40
meas tran residue_final find residue at=$&atend
meas tran vocm find v(res1p) at=$&atend
meas tran vocm_n find v(res1n) at=$&atend
meas tran vcm_pin find v(vcm) at=$&atend
meas tran decision find v(d1_5) at=$&atend

* sub2's gates against the residue just before each strobe from the third period on
let gate_lag = v(xsub2.x0.ginp) - v(xsub2.x0.ginn) - residue
let worst_lag = 0
let strobe_at = 0
let after = 2 * period
while after lt stop - period
  meas tran strobe_at when v(lat1)=0.4 rise=1 td=$&after
  if strobe_at lt after
    echo "error: no strobe after $&after s"
    quit 1
  end
  let before = strobe_at - 0.05n
  meas tran lag find gate_lag at=$&before
  if abs(lag) gt worst_lag
    let worst_lag = abs(lag)
  end
  let after = strobe_at + period / 2
end

let length_ns = (amplify_end - amplify_start) * 1e9
let error_pct = 100 * abs(residue40 - residue_final) / abs(residue_final)
let ocm_error_mv = 1000 * ((vocm + vocm_n) / 2 - vcm_pin)
let decided = decision / supply
let gate_lag_mv = 1000 * worst_lag
echo "error_pct = $&error_pct"
echo "residue_final_v = $&residue_final"
echo "amplify_ns = $&length_ns"
echo "ocm_error_mv = $&ocm_error_mv"
echo "top_decision = $&decided"
echo "gate_lag_mv = $&gate_lag_mv"
.endc
.end
