CMFB alone: common-mode sense error once the refresh has settled, outputs held by sources

.param period = {1 / fclk}
.param swing = 0.6

vdda vdda 0 {vdd}
vssa vssa 0 0
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10
vvcmref vcmref_source 0 0.71
rvcmref vcmref_source vcmref 10
vperiod period_node 0 {period}

* ph1 refreshes the small caps, ph2 shares them with the sense caps; 1 ns edges, 1 ns apart
vph1 ph1_source 0 pulse(0 {vdd} 1n 1n 1n {period / 2 - 3n} {period})
rph1 ph1_source ph1 50
vph1b ph1b_source 0 pulse({vdd} 0 1n 1n 1n {period / 2 - 3n} {period})
rph1b ph1b_source ph1b 50
vph2 ph2_source 0 pulse(0 {vdd} {period / 2 + 1n} 1n 1n {period / 2 - 3n} {period})
rph2 ph2_source ph2 50
vph2b ph2b_source 0 pulse({vdd} 0 {period / 2 + 1n} 1n 1n {period / 2 - 3n} {period})
rph2b ph2b_source ph2b 50

* outputs at full scale either way and at zero; the common mode is vcm in all three
vouta outpa_source 0 {0.8 + swing / 2}
routa outpa_source outpa 50
voutb outna_source 0 {0.8 - swing / 2}
routb outna_source outna 50
voutz outz_source 0 0.8
routz outz_source outz 50
xdutp outpa outna cmca vcm vcmref ph1 ph1b ph2 ph2b vdda vssa cmfb
xdutn outna outpa cmcb vcm vcmref ph1 ph1b ph2 ph2b vdda vssa cmfb
xdutz outz outz cmcz vcm vcmref ph1 ph1b ph2 ph2b vdda vssa cmfb

.control
set num_threads=1
op
let period = v(period_node)
let stop = 40 * period
let step = period / 400
* the end of the last refresh phase, before ph2 shares again
let instant = 39.5 * period
set stop = "$&stop"
set step = "$&step"
set instant = "$&instant"
tran $step $stop
meas tran cmc_a find v(cmca) at=$instant
meas tran cmc_b find v(cmcb) at=$instant
meas tran cmc_z find v(cmcz) at=$instant
meas tran ref find v(vcmref) at=$instant
meas tran mid find v(vcm) at=$instant
meas tran out find v(outz) at=$instant
let full_scale = 1000 * (cmc_a - ref - out + mid)
let reversed = 1000 * (cmc_b - ref - out + mid)
let zero = 1000 * (cmc_z - ref - out + mid)
let worst = full_scale
if abs(reversed) > abs(worst)
  let worst = reversed
end
if abs(zero) > abs(worst)
  let worst = zero
end
echo "cm_error_mv = $&worst"
echo "cm_error_full_scale_mv = $&full_scale"
echo "cm_error_reversed_mv = $&reversed"
echo "cm_error_zero_mv = $&zero"
.endc
.end
