startup: sha gain after the supplies ramp from 0 V in 1 us with clocks running
.include $ROOT/spice/sha.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice

.param period = {1/fclk}
.param step_input = 0.125

* supplies ramp together; the clock source follows vdda
vdda vdda_source 0 pwl(0 0 1u {vdd})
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
vclkunit clk_unit 0 pulse(0 1 {period / 2 - 0.5n} 1n 1n {period / 2 - 1n} {period})
rclkunit clk_unit 0 1meg
bclk clk_source 0 v = v(clk_unit) * v(vdda_source)
rclk clk_source clk 50

* reset is held through the ramp and released 100 ns after it
vrst rst_source 0 pwl(0 0 1u {vdd} 1.1u {vdd} 1.101u 0)
rrst rst_source rst 50

* +-0.25 V on alternate samples, changed as tracking begins
vinp vinp_source 0 pulse({0.8 + step_input} {0.8 - step_input} {period} 1n 1n {period - 1n} {2 * period})
rinp vinp_source vinp 50
vinn vinn_source 0 pulse({0.8 - step_input} {0.8 + step_input} {period} 1n 1n {period - 1n} {2 * period})
rinn vinn_source vinn 50

xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 vdda vssa clkgen
xbias ibias ib_sha ib_mdac1 ib_mdac2 vdda vssa bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa ladder
xsha vinp vinn shap shan ph1 ph1b ph1e ph1eb ph2 ph2b vcm vcmi ib_sha rst vdda vssa sha

* load: the first stage sampling, with its sub-ADC
xsub1 shap shan tap3 tap5 tap7 tap9 tap11 tap13 lat2 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 vdda vssa subadc
xmdac1 shap shan res1p res1n d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vrefp vrefn vcm vcmi ib_mdac1 rst vdda vssa mdac
cwshap shap vssa 20f
cwshan shan vssa 20f
cwr1p res1p vssa 50f
cwr1n res1n vssa 50f

vperiod period_node 0 {period}
rperiod period_node 0 1meg
.save v(shap) v(shan) v(vinp) v(vinn) v(clk)

* klu takes a third off the run time with the same figures
.options klu

.control
set num_threads=1
let period = @vperiod[dc]
let stop = 1u + 10 * period
* a 2 ns step rings with the trapezoidal rule: startup read 0.53 % at ss_hot,
* against 0.005 % at 0.2 ns
let step = period / 500
tran $&step $&stop
rusage trantime
let held = v(shap) - v(shan)
let applied = v(vinp) - v(vinn)

* the last two held samples, read just before each hold phase ends
let rise = floor((stop - 0.5 * period) / period) - 1
let hold_a = (rise - 1 + 0.5) * period + 0.45 * period
let hold_b = (rise + 0.5) * period + 0.45 * period
let sample_a = (rise - 1 + 0.5) * period
let sample_b = (rise + 0.5) * period
meas tran out_a find held at=$&hold_a
meas tran out_b find held at=$&hold_b
meas tran in_a find applied at=$&sample_a
meas tran in_b find applied at=$&sample_b

let gain = (out_a - out_b) / (in_a - in_b)
let gain_error_pct = 100 * abs(1 - gain)
echo "gain_error_pct = $&gain_error_pct"
echo "input_step_v = $&in_a"
.endc
.end
