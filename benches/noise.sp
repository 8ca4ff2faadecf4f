noise: sha and mdac1 in their static phases, their sampled noise referred to the converter input
.include $ROOT/benches/phase_frame.spice

.control
set num_threads=1

op
let ocm_error_mv = 1000 * ((v(res1p) + v(res1n)) / 2 - v(vcm))
if abs(ocm_error_mv) > 50
  echo "error: mdac1 output common mode $&ocm_error_mv mV from vcm while amplifying"
  quit 1
end

* a phase ends when a switch opens and freezes every frequency of the noise on the
* capacitor, so each output is integrated from 1 kHz to 100 GHz; the upper end lies a
* decade above the fastest switch pole, and below 1 kHz flicker noise is an offset
* within one video line

* ph1: mdac1 amplifies into mdac2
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
