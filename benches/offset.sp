offset: ota input offset in the sha, mdac1 and mdac2 configurations, fixed-seed mismatch
.include $ROOT/benches/phase_frame.spice

* every operating point here needs gmin stepping, so ngspice's plain newton pass is skipped
.options noopiter

.control
set num_threads=1

* with each summing node held 0.2 V above its own output at dc, every ota runs at unity dc
* feedback in its real bias, so its differential output is its input-referred offset;
* the sign is that of the stage output (positive when outp is above outn)

* ph1: mdac1 amplifies
op
let vocm = (v(res1p) + v(res1n)) / 2 - v(vcm)
if abs(vocm) > 0.05
  echo "error: mdac1 output common mode $&vocm V from vcm"
  quit 1
end
let offset_mdac1_mv = 1000 * (v(res1p) - v(res1n))
echo "offset_mdac1_mv = $&offset_mdac1_mv"
set ph1_plot = $curplot

* ph2: the sha holds and mdac2 amplifies into the flash
alterparam phase = 2
reset
op
let vocm = (v(shap) + v(shan)) / 2 - v(vcm)
if abs(vocm) > 0.05
  echo "error: sha output common mode $&vocm V from vcm"
  quit 1
end
let vocm = (v(res2p) + v(res2n)) / 2 - v(vcm)
if abs(vocm) > 0.05
  echo "error: mdac2 output common mode $&vocm V from vcm"
  quit 1
end
let offset_sha_mv = 1000 * (v(shap) - v(shan))
let offset_mdac2_mv = 1000 * (v(res2p) - v(res2n))
echo "offset_sha_mv = $&offset_sha_mv"
echo "offset_mdac2_mv = $&offset_mdac2_mv"

* the three offsets at the converter input, through the drawn feedback factors
* (sha 0.84, mdacs 0.21) and the gain of four of each mdac
let offset_total_mv = offset_sha_mv / 0.84 + {$ph1_plot}.offset_mdac1_mv / (4 * 0.21) + offset_mdac2_mv / (16 * 0.21)
echo "offset_total_mv = $&offset_total_mv"
.endc
.end
