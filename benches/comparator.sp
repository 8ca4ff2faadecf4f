comparator trip points in the flash bank, with sub1 on the same taps and the clock generator's strobe driver
.param period = {1/fclk}
.param first_period = 1
.param steps = 7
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

* lat2 from a copy of the clock generator's strobe driver (buf_2, inv_4 and
* two inv_16 drivers), fed by an edge as its inv_4 predriver gives it; the rest of
* the clock generator would triple the cost of every sample
vwait wait_source 0 pulse({vdd} 0 {period / 2} 0.15n 0.15n {period / 2 - 0.15n} {period})
xwait wait_source vssa vssa vdda vdda strobe_wait sky130_fd_sc_hd__buf_2
xpre strobe_wait vssa vssa vdda vdda lat2_pre sky130_fd_sc_hd__inv_4
* the two inv_16 drivers, each as the clock generator draws it: the cell's 16
* fingers as one device of m = 16, with the cell netlist's diffusion (no areas,
* the kit's default contact resistance)
xdrive1p lat2 lat2_pre vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=16 m=16
xdrive1n lat2 lat2_pre vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.2154 nrs=0.2154 sa=0 sb=0 sd=0 mult=16 m=16
xdrive2p lat2 lat2_pre vdda vdda sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=16 m=16
xdrive2n lat2 lat2_pre vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.2154 nrs=0.2154 sa=0 sb=0 sd=0 mult=16 m=16
cwlat2 lat2 vssa 60f

* the common mode sits 20 mV below the ladder midpoint for the first two
* searches and 20 mV above it for the last two
verror cm_error 0 pwl(0 -0.02 {(first_period + 2 * steps + 0.5) * period} -0.02 {(first_period + 2 * steps + 0.5) * period + 1n} 0.02)

* mdac2's output as the flash sees it at the strobe: 1 kohm of closed-loop
* output impedance and 0.3 pF of ota drains, cmfb sense caps, Cf(1-beta) and wire
bflashp flashp_source 0 v = v(tap8) + v(cm_error) + v(target) / 2
bflashn flashn_source 0 v = v(tap8) + v(cm_error) - v(target) / 2
rflashp flashp_source res2p 1k
rflashn flashn_source res2n 1k
cflashp res2p vssa 300f
cflashn res2n vssa 300f
xflash res2p res2n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lat2
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 vdda vssa flash

* sub1 150 mV above its m = +1 threshold, with the same common-mode error,
* behind the sha's closed-loop output and mdac1's 0.42 pF
bshap shap_source 0 v = v(tap8) + v(cm_error) + 0.075
bshan shan_source 0 v = v(tap8) + v(cm_error) - 0.075
rshap shap_source shap 1k
rshan shan_source shan 1k
cshap shap vssa 420f
cshan shan vssa 420f
xsub1 shap shan tap3 tap5 tap7 tap9 tap11 tap13 lat2 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 vdda vssa subadc

* successive approximation of a unit's trip point, one decision a period.
* a search takes seven periods: the first sets the flash input to the
* unit's nominal threshold and the next six step it by 32 mV down to 1 mV
* against the decision of the strobe before, which reaches 63 mV either side
* with a 1 mV bracket. searches 0 to 3 take the units at m = 0 (d3_7) and
* m = 7 (d3_14) at each sign. three more periods put the input 5 mV below,
* above and below the point that the last search reached, for the m = 7
* unit's decision time
vwindow window 0 pulse(0 1 {10n} 0.1n 0.1n 10n {period})
rwindow window 0 1meg
bperiod count 0 v = floor((time - 5n) / {period}) - {first_period}
bsearch search 0 v = v(count) < -0.5 ? -1 : floor((v(count) + 0.5) / {steps})
bstep stepno 0 v = v(count) - {steps} * v(search)
bunit unit 0 v = v(search) - 2 * floor((v(search) + 0.5) / 2)
bnominal nominal 0 v = v(unit) < 0.5 ? 0 : v(tap15) - v(tap1)
bdecision decision 0 v = v(unit) < 0.5 ? v(d3_7) : v(d3_14)
bsar 0 target i = v(window) * (v(search) < 0 || v(search) > 4.5 ? 0 :
+ v(search) > 3.5 ? 1n * (v(stepno) < 0.5 ? -0.005 : v(stepno) < 1.5 ? 0.01 : -0.01) / 10.1n :
+ v(stepno) < 0.5 ? 1n * (v(nominal) - v(target)) / 0.5n :
+ 1n * (v(decision) > {vdd / 2} ? -0.032 : 0.032) * pow(2, 1 - v(stepno)) / 10.1n)
ctarget target 0 1n
rtarget target 0 1e12

vperiod period_node 0 {period}
rperiod period_node 0 1meg

* klu takes a third off the run time and leaves every trip point the same
.options klu

.control
set num_threads=1
save v(lat2) v(res2p) v(res2n) v(nominal) v(cm_error) v(tap8) v(d3_7) v(d3_14) v(vdda)
let period = @vperiod[dc]
let half = @vdda[dc] / 2
let first = 1
let steps = 7
* the record ends 20 ns after the last strobe
let stop = (first + 4 * steps + 3) * period + 20n
* the default trtol of 7 moved the m = 7 trip by 15 mV at a 0.5 ns step;
* trtol 1 agrees with a 50 ps step within 0.5 mV at less than half the cost
option trtol=1
tran 0.5n $&stop
rusage trantime

let diff = v(res2p) - v(res2n)
let offset = (v(res2p) + v(res2n)) / 2 - v(tap8)
let worst = 0
let k = 0
foreach unit d3_7 d3_14 d3_7 d3_14
  let low_side = -10
  let high_side = 10
  let s = 0
  repeat $&steps
    let after = (first + 1 + k * steps + s) * period - 10n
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
  if low_side lt -5 or high_side gt 5
    echo "error: search $&k on $unit never crossed its trip point"
    quit 1
  end
  let after = (first + 1 + k * steps) * period - 10n
  meas tran strobe_at when v(lat2)=0.4 rise=1 td=$&after
  let before = strobe_at - 0.05n
  meas tran threshold find v(nominal) at=$&before
  meas tran applied find offset at=$&before
  let error = 1000 * ((low_side + high_side) / 2 - threshold)
  let bracket = 1000 * (high_side - low_side)
  let applied_mv = 1000 * applied
  echo "search $&k, $unit at $&applied_mv mV of common-mode error: trip error $&error mV within $&bracket mV"
  if abs(error) gt abs(worst)
    let worst = error
  end
  if k = 0
    let offset_m0_low_mv = error
  end
  if k = 1
    let offset_m7_low_mv = error
  end
  if k = 2
    let offset_m0_high_mv = error
  end
  if k = 3
    let offset_m7_high_mv = error
  end

  let k = k + 1
end

* decision time of the m = 7 unit 5 mV above and below its trip point, and
* the decision held to the next strobe
let rising = (first + 1 + 4 * steps + 1) * period - 10n
let falling = rising + period
meas tran rise_time trig v(lat2) val=$&half rise=1 td=$&rising targ v(d3_14) val=$&half rise=1 td=$&rising
meas tran fall_time trig v(lat2) val=$&half rise=1 td=$&falling targ v(d3_14) val=$&half fall=1 td=$&falling
let hold_start = rising + 20n
let hold_stop = falling + 5n
meas tran hold min v(d3_14) from=$&hold_start to=$&hold_stop
if hold lt 1.6 * half
  echo "error: d3_14 lost its decision before the next strobe"
  quit 1
end
let slowest = rise_time
if fall_time gt slowest
  let slowest = fall_time
end
let decision_ns = 1e9 * slowest
echo "offset_m0_low_mv = $&offset_m0_low_mv"
echo "offset_m0_high_mv = $&offset_m0_high_mv"
echo "offset_m7_low_mv = $&offset_m7_low_mv"
echo "offset_m7_high_mv = $&offset_m7_high_mv"
echo "offset_mv = $&worst"
echo "decision_ns = $&decision_ns"
.endc
.end
