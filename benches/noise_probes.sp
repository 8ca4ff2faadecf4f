noise probes: kit resistors, switches and sampling capacitors alone

* supplies and switch controls
vdda vdda 0 {vdd}
vssa vssa 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* resistor probes: the comparator gate filter and the clock generator delay
irgate 0 rgate dc 1u ac 1
xrgate rgate 0 0 sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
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

* resistor and switch densities against 4kTR, from the noise in 1 to 2 MHz; squared
* outputs keep the sign of a negative generator, which would otherwise print as nan
set sqrnoise
noise v(rgate) irgate lin 11 1meg 2meg
let ratio = onoise_total / 1meg / (4 * {$op_plot}.kt * {$op_plot}.r_gate)
echo "res_noise_ratio = $&ratio"
noise v(rclk) irclk lin 11 1meg 2meg
let ratio = onoise_total / 1meg / (4 * {$op_plot}.kt * {$op_plot}.r_clk)
echo "res_noise_ratio_clkgen = $&ratio"
noise v(swtopb) iswtop lin 11 1meg 2meg
let ratio = onoise_total / 1meg / (4 * {$op_plot}.kt * {$op_plot}.r_top)
echo "switch_noise_ratio_top = $&ratio"
noise v(swmidb) iswmid lin 11 1meg 2meg
let ratio = onoise_total / 1meg / (4 * {$op_plot}.kt * {$op_plot}.r_mid)
echo "switch_noise_ratio_signal = $&ratio"

* switch-limited sampling noise is kT/C of the sampling capacitance, because the kit's
* native nmos gives negative channel noise when on at zero drain bias (switch ratios above)
ac lin 1 1meg 1meg
set ac_plot = $curplot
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

.endc
.end
