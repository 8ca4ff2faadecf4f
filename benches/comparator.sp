comparator trip points in the flash bank, with sub1 on the same taps and the clock generator's strobe driver
.param period = {1/fclk}
.param first_period = 0
.param steps = 5
.param first_step = 0.024
.param block = {2 * steps + 2}
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* references, decoupled as in the converter
vrefp_source refp_source 0 1.1
vrefn_source refn_source 0 0.5
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10
xdecp vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xdecn vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=11
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa ladder

* lat2 from a copy of the clock generator's strobe driver, fed through 50 ohm by an
* edge as ph2e gives it (0.3 ns); the rest of the clock generator would triple the
* cost of every sample
vearly early_source 0 pulse(0 {vdd} {period / 2} 0.3n 0.3n {period / 2 - 0.3n} {period})
rearly early_source ph2e 50
xlat2p lat2 ph2e vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0.012083 nrs=0.012083 sa=0 sb=0 sd=0 mult=1 m=1
xlat2n lat2 ph2e vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
cwlat2 lat2 vssa 60f

* the converter's steady output common-mode error at this corner, worst stage
* over samples 16 to 63 (adc bench, extracted ota, signoff sim of commit b54fee8):
* 12.5 mV at tt, 10.8 mV at ss_hot and ss_cold, 15.3 mV at ff_cold, and 27.9 mV
* at tt and 20 MS/s (CI run of 9ef51fc).
* no corner parameter carries it, so the corner is told by its clock, supply and
* temperature. the error sits below the ladder midpoint for the first half of
* the run and above it for the second. it enters the input sources as a
* function, because a controlled source feeding them made the run about ten
* times slower
.func cm_error() {(time < {(first_period + block + 0.5) * period} ? -1 : 1) *
+ ({fclk} > 15e6 ? 0.0279 : {vdd} > 1.9 ? 0.0153 : {vdd} > 1.7 ? 0.0125 : 0.0108)}

* mdac2's output as the flash sees it at the strobe: 1 kohm of closed-loop
* output impedance and 0.3 pF of ota drains, cmfb sense caps, Cf(1-beta) and wire
bflashp flashp_source 0 v = v(tap8) + cm_error() + v(target) / 2
bflashn flashn_source 0 v = v(tap8) + cm_error() - v(target) / 2
rflashp flashp_source res2p 1k
rflashn flashn_source res2n 1k
cflashp res2p vssa 300f
cflashn res2n vssa 300f
xflash res2p res2n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lat2
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 vdda vssa flash

* sub1 150 mV above its m = +1 threshold, with the same common-mode error,
* behind the sha's closed-loop output and mdac1's 0.42 pF
bshap shap_source 0 v = v(tap8) + cm_error() + 0.075
bshan shan_source 0 v = v(tap8) + cm_error() - 0.075
rshap shap_source shap 1k
rshan shan_source shan 1k
cshap shap vssa 420f
cshan shan vssa 420f
xsub1 shap shan tap3 tap5 tap7 tap9 tap11 tap13 lat2 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 vdda vssa subadc

* successive approximation of a unit's trip point, one decision a period.
* a search takes five periods: the first sets the flash input to the
* unit's nominal threshold and the next four step it by 24 mV down to 3 mV
* against the decision of the strobe before, which reaches 48 mV either side
* with a 3 mV bracket. a bracket edge sits at 36 mV, so the row's verdict can
* only err on the failing side, for an error between 36 and 37.5 mV. each sign
* of the common-mode error takes the unit at m = 0 (d3_7), then the one at
* m = 7 (d3_14), then two periods that put the input 5 mV beyond the m = 7
* bracket's midpoint, on the far side from its last decision and then on the
* near side, for that unit's decision time
vwindow window 0 pulse(0 1 {10n} 0.1n 0.1n 10n {period})
rwindow window 0 1meg
bperiod count 0 v = floor((time - 5n) / {period}) - {first_period}
bpolarity polarity 0 v = v(count) < -0.5 ? -1 : floor((v(count) + 0.5) / {block})
bwithin within 0 v = v(count) - {block} * v(polarity)
bunit unit 0 v = v(within) < {steps - 0.5} ? 0 : 1
bstep stepno 0 v = v(within) - {steps} * v(unit)
bnominal nominal 0 v = v(unit) < 0.5 ? 0 : v(tap15) - v(tap1)
bdecision decision 0 v = v(unit) < 0.5 ? v(d3_7) : v(d3_14)
bsar 0 target i = v(window) * (v(polarity) < -0.5 || v(polarity) > 1.5 ? 0 :
+ v(stepno) > {steps + 0.5} ? 1n * (v(decision) > {vdd / 2} ? -0.01 : 0.01) / 10.1n :
+ v(stepno) > {steps - 0.5} ? 1n * (v(decision) > {vdd / 2} ? -1 : 1) * ({first_step} * pow(2, 1 - {steps}) + 0.005) / 10.1n :
+ v(stepno) < 0.5 ? 1n * (v(nominal) - v(target)) / 0.5n :
+ 1n * (v(decision) > {vdd / 2} ? -{first_step} : {first_step}) * pow(2, 1 - v(stepno)) / 10.1n)
ctarget target 0 1n
rtarget target 0 1e12

vperiod period_node 0 {period}
rperiod period_node 0 1meg

* klu takes a third off the run time and leaves every trip point the same
.options klu

.control
set num_threads=1
save v(lat2) v(res2p) v(res2n) v(nominal) v(tap8) v(d3_7) v(d3_14) v(vdda)
let period = @vperiod[dc]
let half = @vdda[dc] / 2
let first = 0
let steps = 5
let first_step = 0.024
let block = 2 * steps + 2
* the record ends 20 ns after the last strobe
let stop = (first + 2 * block) * period + 20n
* the default trtol of 7 moved the m = 7 trip by 15 mV at a 0.5 ns step;
* trtol 1 agrees with a 50 ps step within 0.5 mV at less than half the cost.
* steps of up to 5 ns between the strobes took a third off the run and moved
* no trip point or decision time by more than 0.03 mV or 1 ps at tt
option trtol=1
tran 0.5n $&stop 0 5n
rusage trantime

let diff = v(res2p) - v(res2n)
let offset = (v(res2p) + v(res2n)) / 2 - v(tap8)
let worst = 0
let slowest = 0
let sign = 0
while sign lt 2
  let k = 0
  foreach unit d3_7 d3_14
    let start = sign * block + k * steps
    let low_side = -10
    let high_side = 10
    let s = 0
    repeat $&steps
      let after = (first + 1 + start + s) * period - 10n
      meas tran strobe_at when v(lat2)=0.4 rise=1 td=$&after
      let before = strobe_at - 0.05n
      let settled = strobe_at + 5n
      meas tran input find diff at=$&before
      meas tran decided find v($unit) at=$&settled
      if decided gt half
        if input lt high_side
          let high_side = input
        end
      else
        if input gt low_side
          let low_side = input
        end
      end
      let s = s + 1
    end
    * a search whose decisions all agree puts its trip point half a bracket
    * beyond its last input
    if high_side gt 5
      let high_side = low_side + first_step * 2 ^ (2 - steps)
      echo "$unit: trip point above its window"
    end
    if low_side lt -5
      let low_side = high_side - first_step * 2 ^ (2 - steps)
      echo "$unit: trip point below its window"
    end
    let after = (first + 1 + start) * period - 10n
    meas tran strobe_at when v(lat2)=0.4 rise=1 td=$&after
    let before = strobe_at - 0.05n
    meas tran threshold find v(nominal) at=$&before
    meas tran applied find offset at=$&before
    let error = 1000 * ((low_side + high_side) / 2 - threshold)
    let bracket = 1000 * (high_side - low_side)
    let applied_mv = 1000 * applied
    echo "$unit at $&applied_mv mV of common-mode error: trip error $&error mV within $&bracket mV"
    if abs(error) gt abs(worst)
      let worst = error
    end
    if (sign eq 0) and (k eq 0)
      let offset_m0_low_mv = error
    end
    if (sign eq 0) and (k eq 1)
      let offset_m7_low_mv = error
      let trip_m7_low = (low_side + high_side) / 2
    end
    if (sign eq 1) and (k eq 0)
      let offset_m0_high_mv = error
    end
    if (sign eq 1) and (k eq 1)
      let offset_m7_high_mv = error
      let trip_m7_high = (low_side + high_side) / 2
    end
    let k = k + 1
  end

  * the m = 7 unit's decision 5 mV either side of its trip point, each of
  * which turns its output over; it must hold each to the next strobe
  if sign eq 0
    let trip = trip_m7_low
  else
    let trip = trip_m7_high
  end
  let side_slowest = 0
  let d = 0
  repeat 2
    let after = (first + 1 + sign * block + 2 * steps + d) * period - 10n
    meas tran strobe_at when v(lat2)=$&half rise=1 td=$&after
    let before = strobe_at - 0.05n
    let settled = strobe_at + 5n
    meas tran input find diff at=$&before
    meas tran decided find v(d3_14) at=$&settled
    meas tran turned when v(d3_14)=$&half cross=1 td=$&strobe_at
    let overdrive_mv = 1000 * (input - trip)
    let decision = turned - strobe_at
    if abs(abs(overdrive_mv) - 5) gt 1 or (decided gt half) ne (overdrive_mv gt 0) or decision gt 5n or decision lt 0
      echo "error: d3_14 made no decision 5 mV from its trip point after the strobe at $&strobe_at s"
      quit 1
    end
    let hold_start = strobe_at + 5n
    let hold_stop = strobe_at + period - 1n
    if hold_stop gt stop
      let hold_stop = stop
    end
    meas tran hold_min min v(d3_14) from=$&hold_start to=$&hold_stop
    meas tran hold_max max v(d3_14) from=$&hold_start to=$&hold_stop
    if hold_max - hold_min gt 0.2 * half
      echo "error: d3_14 lost its decision before the next strobe"
      quit 1
    end
    let decision_ns = 1e9 * decision
    echo "d3_14 $&overdrive_mv mV from its trip point: decision $&decision_ns ns"
    if decision gt side_slowest
      let side_slowest = decision
    end
    let d = d + 1
  end
  if sign eq 0
    let decision_low_ns = 1e9 * side_slowest
  else
    let decision_high_ns = 1e9 * side_slowest
  end
  if side_slowest gt slowest
    let slowest = side_slowest
  end
  let sign = sign + 1
end

let decision_ns = 1e9 * slowest
echo "offset_m0_low_mv = $&offset_m0_low_mv"
echo "offset_m0_high_mv = $&offset_m0_high_mv"
echo "offset_m7_low_mv = $&offset_m7_low_mv"
echo "offset_m7_high_mv = $&offset_m7_high_mv"
echo "offset_mv = $&worst"
echo "decision_low_ns = $&decision_low_ns"
echo "decision_high_ns = $&decision_high_ns"
echo "decision_ns = $&decision_ns"
.endc
.end
