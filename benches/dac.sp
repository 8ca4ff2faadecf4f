dac: reference selection of the three mdac units over every decision pattern, bubbles included

.include $ROOT/spice/mdac.spice

vdda vdda 0 {vdd}
vssa vssa 0 0
vamp amp_source 0 {vdd}
ramp amp_source amp 50

* references through 10 ohm
vrefp vrefp_source 0 1.1
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10

* decision k toggles every 2^k steps of 10 ns, so 64 steps hold every pattern
vd0 d0 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
vd1 d1 0 pulse(0 {vdd} 15n 0.2n 0.2n 19.8n 40n)
vd2 d2 0 pulse(0 {vdd} 35n 0.2n 0.2n 39.8n 80n)
vd3 d3 0 pulse(0 {vdd} 75n 0.2n 0.2n 79.8n 160n)
vd4 d4 0 pulse(0 {vdd} 155n 0.2n 0.2n 159.8n 320n)
vd5 d5 0 pulse(0 {vdd} 315n 0.2n 0.2n 319.8n 640n)

xdac1 b1_p b1_n d3 d2 amp vrefp vrefn vcm vdda vssa mdac_unit
xdac2 b2_p b2_n d4 d1 amp vrefp vrefn vcm vdda vssa mdac_unit
xdac3 b3_p b3_n d5 d0 amp vrefp vrefn vcm vdda vssa mdac_unit

* unit caps seen from the bottom plates
xc1p b1_p vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc1n b1_n vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc2p b2_p vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc2n b2_n vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc3p b3_p vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1
xc3n b3_n vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=1 m=1

.control
set num_threads=1
save d0 d1 d2 d3 d4 d5 b1_p b1_n b2_p b2_n b3_p b3_n vdda vrefp vrefn
tran 20p 650n

* dac level in units of vref against the count of set decisions less three
let vref = v(vrefp) - v(vrefn)
let level = (v(b1_p) - v(b1_n) + v(b2_p) - v(b2_n) + v(b3_p) - v(b3_n)) / vref
let count = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5)) / v(vdda) - 3
let miss = abs(level - count)

* each pattern read 9 ns after its decisions change
let errors = 0
let worst = 0
let step = 0
repeat 64
  let t = step * 10n + 14n
  meas tran here find miss at=$&t
  if here gt 0.25
    let errors = errors + 1
  end
  if here gt worst
    let worst = here
  end
  let step = step + 1
end
echo "level_errors = $&errors"
echo "worst_level_miss = $&worst"
.endc
.end
