noise: sha and mdac1 in their static phases, sampled noise referred to the converter input
.include $ROOT/benches/phase_frame.spice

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
let ocm_error_mv = 1000 * ((v(res1p) + v(res1n)) / 2 - v(vcm))
if abs(ocm_error_mv) > 50
  echo "error: mdac1 output common mode $&ocm_error_mv mV from vcm while amplifying"
  quit 1
end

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

* a phase ends when a switch opens and freezes every frequency of the noise on the
* capacitor, so each output is integrated from 1 kHz to 100 GHz; the upper end lies a
* decade above the fastest switch pole, and below 1 kHz flicker noise is an offset
* within one video line

* ph1: the sha tracks, mdac1 amplifies into mdac2; the sha's simulated sampling noise is
* printed against its kT/C
noise v(frozen_sha) vinp dec 20 1k 100g
let ratio = onoise_total / (2 * {$op_plot}.kt / {$ac_plot}.c_sha)
echo "sha_track_sim_ratio = $&ratio"
unset sqrnoise
noise v(frozen_m2) vinp dec 20 1k 100g 1
let amp_sim_uv = 1e6 * onoise_total / 4
echo "amp_sim_uv = $&amp_sim_uv"
print all > noise_amp.txt

* ph2: the sha holds, mdac1 samples
alterparam phase = 2
reset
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
