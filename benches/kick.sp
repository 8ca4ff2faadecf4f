kick: the flash bank and SUB1 on MDAC2's real output, strobed by the clock generator
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

.param period = {1/fclk}
.param first_period = 3
.param steps = 4

* the clock load of the sha and mdac1, which this bench leaves out, and of sub2
.include $ROOT/benches/clock_loads.spice

* supplies and references as the converter sees them
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
vssa vssa 0 0
bvrefp vrefp_source 0 v = 1.1 + v(shift)
rrefp vrefp_source vrefp 10
bvrefn vrefn_source 0 v = 0.5 + v(shift)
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

* the common-mode error is applied by moving the ladder, not mdac2, so it does
* not depend on the ota's own offset. mdac2's output common mode less the ladder
* midpoint is held until 0.6 ns before each strobe, and 25 ns after the strobe the ladder
* moves by its difference from the target, so the ladder is still at the strobe.
* the midpoint sits a few mV off the references' mean, and that is corrected
* too. the target is -20 mV for the first half of the run and +20 mV for the
* second
bapplied applied_now 0 v = (v(res2p) + v(res2n)) / 2 - v(tap8) - v(cm_error)
vhold hold 0 pulse(0 1 {period - 1.2n} 0.1n 0.1n 0.9n {period})
shold applied_now applied_held hold 0 sampler
.model sampler sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
capplied_held applied_held 0 1p
rapplied_held applied_held 0 1e15
vupdate update 0 pulse(0 1 {25n} 0.1n 0.1n 4.8n {period})
bupdate 0 shift i = v(update) * 1n * v(applied_held) / 4.9n
cshift shift 0 1n
rshift shift 0 1e12
verror cm_error 0 pwl(0 -0.02 {(first_period + 4 * steps + 0.5) * period} -0.02 {(first_period + 4 * steps + 0.5) * period + 1n} 0.02)

* clock, reset for the first half period; mdac2's output common mode then takes three
* periods to settle within a few mV of its steady level at ss_cold
vclk clk_source 0 pulse(0 {vdd} {period / 2 - 0.5n} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50
vrst rst_source 0 pulse({vdd} 0 {0.5 * period} 1n 1n 1 2)
rrst rst_source rst 50

xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 vdda vssa clkgen
xbias ibias ib_sha ib_mdac1 ib_mdac2 vdda vssa bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa ladder

* clock load of the stages left out: sha tracks on ph1, mdac1 samples on ph2,
* sub2 strobes on lat1
xsha_load ph1 ph1b ph2 ph2b ph1e ph1eb vcm vdda vssa stage_switches
xmdac1_load ph2 ph2b ph1 ph1b ph2e ph2eb vcm vdda vssa stage_switches
xsub2_load lat1 vdda vssa strobe_load units=6
cwph1 ph1 vssa 40f
cwph1b ph1b vssa 40f
cwph2 ph2 vssa 40f
cwph2b ph2b vssa 40f
cwlat1 lat1 vssa 30f
cwlat2 lat2 vssa 60f

* mdac2 on its middle code, so its output is four times its input
vhigh dac_high 0 {vdd}
vlow dac_low 0 0
xmdac2 res1p res1n res2p res2n dac_high dac_high dac_high dac_low dac_low dac_low ph1 ph1b ph1e ph1eb ph2 ph2b
+ vrefp vrefn vcm vcmi ib_mdac2 rst vdda vssa mdac
cwr1p res1p vssa 20f
cwr1n res1n vssa 20f
cwr2p res2p vssa 30f
cwr2n res2n vssa 30f

* the flash on mdac2, and sub1 on the same taps; sub1 sits 150 mV above its
* m = +1 threshold, behind the sha's closed-loop output and mdac1's 0.42 pF
xflash res2p res2n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lat2
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 vdda vssa flash
bshap shap_source 0 v = v(tap8) + v(cm_error) + 0.075
bshan shan_source 0 v = v(tap8) + v(cm_error) - 0.075
rshap shap_source shap 1k
rshan shan_source shan 1k
cshap shap vssa 420f
cshan shan vssa 420f
xsub1 shap shan tap3 tap5 tap7 tap9 tap11 tap13 lat2 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 vdda vssa subadc

* successive approximation of one unit's trip point, one decision a period.
* each search takes four periods. the first sets the flash input to the unit's
* nominal threshold, and its decision is not used: it lets the ladder take up
* the common mode of the new input. the second decides at the nominal threshold
* and the next two step it by 24 and 12 mV against the decision of the strobe
* that ended the period before. searches 0 to 3 take the units at m = +7, -7, +1
* and -1, and 4 to 7 repeat them at the other sign of the error.
* the brackets are 12 mV wide and one of their edges sits at 36 mV, so a trip
* error past it reads 42 mV; the row takes the bracket edge farthest from the
* threshold, so it can only err on the failing side
vwindow window 0 pulse(0 1 {10n} 1n 1n 10n {period})
rwindow window 0 1meg
bperiod count 0 v = floor((time - 5n) / {period}) - {first_period}
bsearch search 0 v = v(count) < -0.5 ? -1 : floor((v(count) + 0.5) / {steps})
bstep stepno 0 v = v(count) - {steps} * v(search)
bunit unit 0 v = v(search) - 4 * floor((v(search) + 0.5) / 4)
bnominal nominal 0 v = v(unit) < 0.5 ? v(tap15) - v(tap1) : v(unit) < 1.5 ? v(tap1) - v(tap15) :
+ v(unit) < 2.5 ? v(tap9) - v(tap7) : v(tap7) - v(tap9)
bdecision decision 0 v = v(unit) < 0.5 ? v(d3_14) : v(unit) < 1.5 ? v(d3_0) : v(unit) < 2.5 ? v(d3_8) : v(d3_6)
bsar 0 target i = v(window) * (v(search) < 0 || v(search) > 7.5 ? 0 : v(stepno) < 0.5 ? 1n * (v(nominal) - v(target)) / 0.5n :
+ v(stepno) < 1.5 ? 0 : 1n * (v(decision) > {vdd / 2} ? -0.024 : 0.024) * pow(2, 2 - v(stepno)) / 11n)
ctarget target 0 1n
rtarget target 0 1e12

* mdac2's input, a quarter of the target split over the two sides
bres1p res1p_source 0 v = 0.8 + v(target) / 8
bres1n res1n_source 0 v = 0.8 - v(target) / 8
rres1p res1p_source res1p 50
rres1n res1n_source res1n 50

vperiod period_node 0 {period}
rperiod period_node 0 1meg

.save v(shift) v(nominal) v(lat2) v(ph2) v(res2p) v(res2n) v(tap1) v(tap7) v(tap8) v(tap9) v(tap15) v(cm_error)
+ v(d3_0) v(d3_6) v(d3_8) v(d3_14) v(vdda)
+ v(xflash.x14.ginp) v(xflash.x14.ginn) v(xflash.x14.grefp) v(xflash.x14.grefn)


* klu takes about 40 % off the run time
.options klu

.control
set num_threads=1
let period = @vperiod[dc]
let supply = @vdda[dc]
let half = supply / 2
let first = 3
let steps = 4
* the last decision is read 5 ns after its strobe, a few ns into the period
let stop = (first + 8 * steps) * period + 20n
* trtol 1, because the default of 7 moves the outer trip points by up to 15 mV
option trtol=1
tran 1n $&stop 0 5n
rusage trantime

let cm = (v(res2p) + v(res2n)) / 2
let diff = v(res2p) - v(res2n)
let offset = cm - v(tap8)
let gate_lag = v(xflash.x14.ginp) - v(xflash.x14.ginn) - diff
let gate_split = (v(xflash.x14.ginp) + v(xflash.x14.ginn) - v(xflash.x14.grefp) - v(xflash.x14.grefn)) / 2
let worst_trip = 0
let worst_applied = 0
let counted = steps - 1
let worst_dip = 0
let worst_split = 0
let worst_lag = 0
let cm_least = 1
let cm_most = -1

* searches 0 to 7, each bracketed between the highest input that left its
* unit low and the lowest that set it
let k = 0
foreach unit d3_14 d3_0 d3_8 d3_6 d3_14 d3_0 d3_8 d3_6
  let low_side = -10
  let high_side = 10
  let s = 1
  repeat $&counted
    let after = (first + 1 + k * steps + s) * period - 10n
    meas tran strobe_at when v(lat2)=0.4 rise=1 td=$&after
    if strobe_at lt after
      echo "error: no strobe after $&after s"
      quit 1
    end
    let before = strobe_at - 0.05n
    let settled = strobe_at + 5n
    let window_end = strobe_at + 2n
    meas tran input find diff at=$&before
    meas tran level find cm at=$&before
    meas tran error find offset at=$&before
    meas tran target_now find v(cm_error) at=$&before
    let applied_off = 1000 * (error - target_now)
    echo "search $&k, strobe $&s: applied error $&applied_off mV from its target"
    if abs(error - target_now) gt worst_applied
      let worst_applied = abs(error - target_now)
    end
    meas tran lowest min cm from=$&strobe_at to=$&window_end
    meas tran split_low min gate_split from=$&before to=$&window_end
    meas tran split_high max gate_split from=$&before to=$&window_end
    meas tran decided find v($unit) at=$&settled
    meas tran lag find gate_lag at=$&before
    if abs(lag) gt worst_lag
      let worst_lag = abs(lag)
    end
    if decided gt half
      if input lt high_side
        let high_side = input
      end
    else
      if input gt low_side
        let low_side = input
      end
    end
    if level - lowest gt worst_dip
      let worst_dip = level - lowest
    end
    if abs(split_low) gt worst_split
      let worst_split = abs(split_low)
    end
    if abs(split_high) gt worst_split
      let worst_split = abs(split_high)
    end
    if error lt cm_least
      let cm_least = error
    end
    if error gt cm_most
      let cm_most = error
    end
    let s = s + 1
  end

  * a search whose decisions all agree puts its trip point half a bracket
  * beyond its last input, so an error past the window still fails the row
  if high_side gt 5
    let high_side = low_side + 0.012
    echo "search $&k on $unit: trip point above its window"
  end
  if low_side lt -5
    let low_side = high_side - 0.012
    echo "search $&k on $unit: trip point below its window"
  end
  let after = (first + 2 + k * steps) * period - 10n
  meas tran strobe_at when v(lat2)=0.4 rise=1 td=$&after
  let before = strobe_at - 0.05n
  meas tran threshold find v(nominal) at=$&before
  meas tran applied find v(cm_error) at=$&before
  let trip_low = 1000 * (low_side - threshold)
  let trip_high = 1000 * (high_side - threshold)
  let applied_mv = 1000 * applied
  echo "search $&k, $unit at $&applied_mv mV of common-mode error: trip point $&trip_low to $&trip_high mV from its threshold"
  if abs(trip_low) gt abs(worst_trip)
    let worst_trip = trip_low
  end
  if abs(trip_high) gt abs(worst_trip)
    let worst_trip = trip_high
  end
  let k = k + 1
end

* the main phase must stay high for the slowest decision after each strobe
let after = (first + 1) * period - 10n
meas tran strobe_mid when v(lat2)=$&half rise=1 td=$&after
meas tran main_fall when v(ph2)=$&half fall=1 td=$&strobe_mid

let cm_dip_mv = 1000 * worst_dip
let gate_split_mv = 1000 * worst_split
let gate_lag_mv = 1000 * worst_lag
let main_after_strobe_ns = 1e9 * (main_fall - strobe_mid)
let cm_error_min_mv = 1000 * cm_least
let cm_error_max_mv = 1000 * cm_most
let applied_error_mv = 1000 * worst_applied
if worst_applied gt 0.003
  echo "error: the applied common-mode error is $&applied_error_mv mV from its target at a strobe"
  quit 1
end
echo "trip_error_mv = $&worst_trip"
echo "cm_dip_mv = $&cm_dip_mv"
echo "gate_split_mv = $&gate_split_mv"
echo "gate_lag_mv = $&gate_lag_mv"
echo "main_after_strobe_ns = $&main_after_strobe_ns"
echo "cm_error_min_mv = $&cm_error_min_mv"
echo "cm_error_max_mv = $&cm_error_max_mv"
echo "applied_error_mv = $&applied_error_mv"
.endc
.end
