model trips: trip points of all 27 comparators on the real ladder, each on its own input, fixed-seed mismatch
.param period = {1/fclk}
.param steps = 7
.param first_step = 0.024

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

* both strobes from copies of the clock generator's drivers, each fed through 50 ohm by an
* early phase with 0.3 ns edges; lat2 rises at n periods for sub1 and the flash, lat1
* half a period later for sub2, and each starts low so that no latch decides in the
* operating point
vearly2 early2_source 0 pulse({vdd} 0 {period} 0.3n 0.3n {period / 2 - 0.3n} {period})
rearly2 early2_source ph2e 50
xlat2p lat2 ph2e vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0.012083 nrs=0.012083 sa=0 sb=0 sd=0 mult=1 m=1
xlat2n lat2 ph2e vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
cwlat2 lat2 vssa 60f
vearly1 early1_source 0 pulse({vdd} 0 {period / 2} 0.3n 0.3n {period / 2 - 0.3n} {period})
rearly1 early1_source ph1e 50
xlat1p lat1 ph1e vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xlat1n lat1 ph1e vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
cwlat1 lat1 vssa 30f

* successive approximation, one decision a strobe. every unit's input starts 0.375 mV, half
* the last step, above its own threshold from the taps, about the ladder midpoint, and after
* each decision a window steps it against that decision by 24 mV, then 12 mV and so on down
* to 0.75 mV; seven decisions reach 47 mV either side and leave a 0.75 mV bracket. every
* trial then sits half a step off a 0.75 mV grid about the threshold, never on it: a unit of
* nominal devices balances there, and its latch stayed undecided through the whole window.
* each window is a triangle from 10 to 30 ns after its strobe, of unit height and 10 ns area,
* whose corners are breakpoints, so every step lands within 0.2 %; windows of sin^2 shape
* left the steps 2 to 4 % short, and square ones with 0.1 ns edges took half the run's time
* points
vwindow2 window2 0 pulse(0 1 10n 10n 10n 1p {period})
rwindow2 window2 0 1meg
vwindow1 window1 0 pulse(0 1 {period / 2 + 10n} 10n 10n 1p {period})
rwindow1 window1 0 1meg
bstep2 step2 0 v = floor(time / {period}) < 0.5 || floor(time / {period}) > {steps - 0.5} ? 0 :
+ {first_step} * pow(2, 1 - floor(time / {period}))
bstep1 step1 0 v = floor(time / {period} + 0.5) < 0.5 || floor(time / {period} + 0.5) > {steps - 0.5} ? 0 :
+ {first_step} * pow(2, 1 - floor(time / {period} + 0.5))

* one unit on its own input: 1 kohm of closed-loop output impedance and the stage's load
.subckt trip_search refp refn mid lat window step q vdda vssa load=300f
bp p_source 0 v = v(mid) + (v(refp) - v(refn) + v(offset)) / 2
bn n_source 0 v = v(mid) - (v(refp) - v(refn) + v(offset)) / 2
rp p_source p 1k
rn n_source n 1k
cp p vssa {load}
cn n vssa {load}
xunit p n refp refn lat q qb vdda vssa comparator
bsearch 0 offset i = v(window) * v(step) * (v(q) > {vdd / 2} ? -1n : 1n) / 10.001n
coffset offset 0 1n
roffset offset start 1e12
vstart start 0 {first_step / 64}
.ends trip_search

* sub1 behind the sha's output with mdac1's 0.42 pF
xs1_0 tap3 tap13 tap8 lat2 window2 step2 s1_0 vdda vssa trip_search load=420f
xs1_1 tap5 tap11 tap8 lat2 window2 step2 s1_1 vdda vssa trip_search load=420f
xs1_2 tap7 tap9 tap8 lat2 window2 step2 s1_2 vdda vssa trip_search load=420f
xs1_3 tap9 tap7 tap8 lat2 window2 step2 s1_3 vdda vssa trip_search load=420f
xs1_4 tap11 tap5 tap8 lat2 window2 step2 s1_4 vdda vssa trip_search load=420f
xs1_5 tap13 tap3 tap8 lat2 window2 step2 s1_5 vdda vssa trip_search load=420f

* sub2 behind mdac1's output: 0.3 pF of ota drains, cmfb sense caps, Cf(1-beta) and wire, with
* mdac2's 0.42 pF
xs2_0 tap3 tap13 tap8 lat1 window1 step1 s2_0 vdda vssa trip_search load=720f
xs2_1 tap5 tap11 tap8 lat1 window1 step1 s2_1 vdda vssa trip_search load=720f
xs2_2 tap7 tap9 tap8 lat1 window1 step1 s2_2 vdda vssa trip_search load=720f
xs2_3 tap9 tap7 tap8 lat1 window1 step1 s2_3 vdda vssa trip_search load=720f
xs2_4 tap11 tap5 tap8 lat1 window1 step1 s2_4 vdda vssa trip_search load=720f
xs2_5 tap13 tap3 tap8 lat1 window1 step1 s2_5 vdda vssa trip_search load=720f

* the flash behind mdac2's output
xf_0 tap1 tap15 tap8 lat2 window2 step2 f_0 vdda vssa trip_search load=300f
xf_1 tap2 tap14 tap8 lat2 window2 step2 f_1 vdda vssa trip_search load=300f
xf_2 tap3 tap13 tap8 lat2 window2 step2 f_2 vdda vssa trip_search load=300f
xf_3 tap4 tap12 tap8 lat2 window2 step2 f_3 vdda vssa trip_search load=300f
xf_4 tap5 tap11 tap8 lat2 window2 step2 f_4 vdda vssa trip_search load=300f
xf_5 tap6 tap10 tap8 lat2 window2 step2 f_5 vdda vssa trip_search load=300f
xf_6 tap7 tap9 tap8 lat2 window2 step2 f_6 vdda vssa trip_search load=300f
xf_7 tap8 tap8 tap8 lat2 window2 step2 f_7 vdda vssa trip_search load=300f
xf_8 tap9 tap7 tap8 lat2 window2 step2 f_8 vdda vssa trip_search load=300f
xf_9 tap10 tap6 tap8 lat2 window2 step2 f_9 vdda vssa trip_search load=300f
xf_10 tap11 tap5 tap8 lat2 window2 step2 f_10 vdda vssa trip_search load=300f
xf_11 tap12 tap4 tap8 lat2 window2 step2 f_11 vdda vssa trip_search load=300f
xf_12 tap13 tap3 tap8 lat2 window2 step2 f_12 vdda vssa trip_search load=300f
xf_13 tap14 tap2 tap8 lat2 window2 step2 f_13 vdda vssa trip_search load=300f
xf_14 tap15 tap1 tap8 lat2 window2 step2 f_14 vdda vssa trip_search load=300f

* with its strobe low every sr latch holds either state, so each starts low
.nodeset v(s1_0)=0 v(s1_1)=0 v(s1_2)=0 v(s1_3)=0 v(s1_4)=0 v(s1_5)=0
+ v(s2_0)=0 v(s2_1)=0 v(s2_2)=0 v(s2_3)=0 v(s2_4)=0 v(s2_5)=0
+ v(f_0)=0 v(f_1)=0 v(f_2)=0 v(f_3)=0 v(f_4)=0 v(f_5)=0 v(f_6)=0 v(f_7)=0
+ v(f_8)=0 v(f_9)=0 v(f_10)=0 v(f_11)=0 v(f_12)=0 v(f_13)=0 v(f_14)=0
+ v(xs1_0.qb)={vdd} v(xs1_1.qb)={vdd} v(xs1_2.qb)={vdd} v(xs1_3.qb)={vdd} v(xs1_4.qb)={vdd} v(xs1_5.qb)={vdd}
+ v(xs2_0.qb)={vdd} v(xs2_1.qb)={vdd} v(xs2_2.qb)={vdd} v(xs2_3.qb)={vdd} v(xs2_4.qb)={vdd} v(xs2_5.qb)={vdd}
+ v(xf_0.qb)={vdd} v(xf_1.qb)={vdd} v(xf_2.qb)={vdd} v(xf_3.qb)={vdd} v(xf_4.qb)={vdd} v(xf_5.qb)={vdd}
+ v(xf_6.qb)={vdd} v(xf_7.qb)={vdd} v(xf_8.qb)={vdd} v(xf_9.qb)={vdd} v(xf_10.qb)={vdd} v(xf_11.qb)={vdd}
+ v(xf_12.qb)={vdd} v(xf_13.qb)={vdd} v(xf_14.qb)={vdd}

* period and decision count as device values, for the control block
vperiod period_node 0 {period}
rperiod period_node 0 1meg
vsteps steps_node 0 {steps}
rsteps steps_node 0 1meg

.options klu

.control
set num_threads=1
let period = @vperiod[dc]
let steps = @vsteps[dc]
* the last decision of the lat2 units is read 5 ns after their seventh strobe
let stop = steps * period + 10n
save v(lat1) v(lat2)
+ v(xs1_0.offset) v(s1_0) v(xs1_1.offset) v(s1_1) v(xs1_2.offset) v(s1_2)
+ v(xs1_3.offset) v(s1_3) v(xs1_4.offset) v(s1_4) v(xs1_5.offset) v(s1_5)
+ v(xs2_0.offset) v(s2_0) v(xs2_1.offset) v(s2_1) v(xs2_2.offset) v(s2_2)
+ v(xs2_3.offset) v(s2_3) v(xs2_4.offset) v(s2_4) v(xs2_5.offset) v(s2_5)
+ v(xf_0.offset) v(f_0) v(xf_1.offset) v(f_1) v(xf_2.offset) v(f_2)
+ v(xf_3.offset) v(f_3) v(xf_4.offset) v(f_4) v(xf_5.offset) v(f_5)
+ v(xf_6.offset) v(f_6) v(xf_7.offset) v(f_7) v(xf_8.offset) v(f_8)
+ v(xf_9.offset) v(f_9) v(xf_10.offset) v(f_10) v(xf_11.offset) v(f_11)
+ v(xf_12.offset) v(f_12) v(xf_13.offset) v(f_13) v(xf_14.offset) v(f_14)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11)
+ v(tap12) v(tap13) v(tap14) v(tap15)


tran 0.5n $&stop 0 10n
rusage all

* the vectors made before the transient stay with the plot that was current then
let period = @vperiod[dc]
let steps = @vsteps[dc]

* every decision with the unit's input less its threshold from the taps, 1 ns before its
* strobe, which is the search's own offset node; the taps' own levels move by about 0.2 mV
* once the strobes run, and the input follows them. a strobe's decision is read 9 ns after it,
* just before its window opens, which gives a trial close to its trip point the most time
let supply = @vdda[dc]
let half = supply / 2
echo "trip_supply_v = $&supply"
foreach group lat2 lat1
  if $group = lat2
    let shift = 0
    set units = ( s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 f_0 f_1 f_2 f_3 f_4 f_5 f_6 f_7 f_8 f_9 f_10 f_11 f_12 f_13 f_14 )
  else
    let shift = 0.5
    set units = ( s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 )
  end
  let s = 1
  while s le steps
    let after = (s - shift) * period - 5n
    meas tran strobe_at when v($group)=$&half rise=1 td=$&after
    let before = strobe_at - 1n
    let settled = strobe_at + 9n
    foreach unit $units
      meas tran offset find v(x{$unit}.offset) at=$&before
      meas tran decided find v($unit) at=$&settled
      echo "trial $unit $&s $&offset $&decided"
    end
    let s = s + 1
  end
end

* the ladder settled before the last strobe
let before = steps * period - 1n
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tap find v(tap$k) at=$&before
  echo "tap $k $&tap"
end
.endc
.end
