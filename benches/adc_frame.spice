* converter under test with its bench sources; a deck sets ripple_vpp, ripple_start and noise_uv and includes this

* klu cuts the transient's CPU time by about a third here
.options klu
.include $ROOT/spice/sha.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/rsd_logic.spice
.include $ROOT/spice/yanpipe.spice

.param period = {1/fclk}
.param fin = {29 / 64 * fclk}
.param amplitude = {0.3 * 10 ** (-0.5 / 20)}
.param ripple_period = {1 / 1.40625e6}

* supplies; the ripple sits in series with vdda and starts at ripple_start
vdda vdda_clean 0 {vdd}
vwave wave 0 pulse({-ripple_vpp / 2} {ripple_vpp / 2} 10n 1n 1n {ripple_period / 2 - 1n} {ripple_period})
rwave wave 0 1meg
vgate gate 0 pwl(0 0 {ripple_start + 1n} 0 {ripple_start + 2n} 1)
rgate gate 0 1meg
bripple vdda_ripple vdda_clean v = v(wave) * v(gate)
rdda vdda_ripple vdda 0.2
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.2
vssa vssa 0 0
vssd vssd 0 0

* references and common modes through 10 ohm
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

* -0.5 dBFS sine through 50 ohm a side, which leaves 33.5 mV for the untrimmed offsets; the clock rises at period/2 + n period
vinp vinp_source 0 sin(0.8 {amplitude} {fin} 0 0 0)
rinp vinp_noisy vinp 50
vinn vinn_source 0 sin(0.8 {-amplitude} {fin} 0 0 0)
rinn vinn_noisy vinn 50

* input-referred noise of the sampling stages as seeded gaussian steps, one a period at the start of track
vnoisep vinp_noisy vinp_source dc 0 trrandom(2 {period} 0 {noise_uv * 1e-6 / sqrt(2)} 0)
vnoisen vinn_noisy vinn_source dc 0 trrandom(2 {period} 0 {noise_uv * 1e-6 / sqrt(2)} 0)
vclk clk_source 0 pulse(0 {vdd} {period / 2 - 0.5n} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50
vrst rst_source 0 pulse(0 {vddd} {1.5 * period} 1n 1n 1 2)
rrst rst_source rst_n 50
vtest test_source 0 0
rtest test_source test_mode 50

xdut vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n test_mode
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdda vssa vddd vssd yanpipe

* bus loads
cdout0 dout0 0 100f
cdout1 dout1 0 100f
cdout2 dout2 0 100f
cdout3 dout3 0 100f
cdout4 dout4 0 100f
cdout5 dout5 0 100f
cdout6 dout6 0 100f
cdout7 dout7 0 100f
cdout8 dout8 0 100f
cdout9 dout9 0 100f

* period as a device value, for the control block
vperiod period_node 0 {period}
rperiod period_node 0 1meg

* recorded nodes
.save v(xdut.d1_0) v(xdut.d1_1) v(xdut.d1_2) v(xdut.d1_3) v(xdut.d1_4) v(xdut.d1_5) v(xdut.d2_0) v(xdut.d2_1) v(xdut.d2_2) v(xdut.d2_3) v(xdut.d2_4) v(xdut.d2_5) v(xdut.d3_0) v(xdut.d3_1) v(xdut.d3_2) v(xdut.d3_3) v(xdut.d3_4) v(xdut.d3_5) v(xdut.d3_6) v(xdut.d3_7) v(xdut.d3_8) v(xdut.d3_9) v(xdut.d3_10) v(xdut.d3_11) v(xdut.d3_12) v(xdut.d3_13) v(xdut.d3_14)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.save v(xdut.shap) v(xdut.shan) v(xdut.res1p) v(xdut.res1n) v(xdut.res2p) v(xdut.res2n) v(vcm) v(vdda)
.save v(xdut.lat1) v(xdut.lat2) i(vdda)
.save v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
