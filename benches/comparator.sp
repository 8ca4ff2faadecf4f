comparator trip points on the shared ladder

vdda vdda 0 {vdd}
vssa vssa 0 0

* references
vrefp_source refp_source 0 1.1
vrefn_source refn_source 0 0.5
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa ladder

* strobe lat2, as a clock generator gate drives it
vlat lat_source 0 pulse(0 {vdd} 2n 0.3n 0.3n {0.5/fclk-1n} {1/fclk})
rlat lat_source lat 100
clat lat vssa 40f

* signal common mode 5 mV above the ladder midpoint
vcommon common 0 0.805

* flash input near m = 0 through the output impedance of MDAC2
* the pulses add the 10 mV step of the decision-time run
vhalf0p half0p common dc 0
vhalf0n common half0n dc 0
vstep0p step0p half0p pulse(0 5m {2n+0.75/fclk} 1n 1n {1/fclk} {10/fclk})
vstep0n half0n step0n pulse(0 5m {2n+0.75/fclk} 1n 1n {1/fclk} {10/fclk})
rout0p step0p in0p 1.5k
rout0n step0n in0n 1.5k
cout0p in0p vssa 500f
cout0n in0n vssa 500f

* flash input near m = 7
vhalf7p half7p common dc 0
vhalf7n common half7n dc 0
vstep7p step7p half7p pulse(0 5m {2n+0.75/fclk} 1n 1n {1/fclk} {10/fclk})
vstep7n half7n step7n pulse(0 5m {2n+0.75/fclk} 1n 1n {1/fclk} {10/fclk})
rout7p step7p in7p 1.5k
rout7n step7n in7n 1.5k
cout7p in7p vssa 500f
cout7n in7n vssa 500f

* SUB1 input, 150 mV above its m = +1 threshold
vsubp subp_source 0 0.9175
vsubn subn_source 0 0.6925
rsubp subp_source subp 1.5k
rsubn subn_source subn 1.5k
csubp subp vssa 500f
csubn subn vssa 500f

* measured units and the units that share their taps
xm0 in0p in0n tap8 tap8 lat q0 qb0 vdda vssa comparator
xp1 in0p in0n tap9 tap7 lat q_p1 qb_p1 vdda vssa comparator
xn1 in0p in0n tap7 tap9 lat q_n1 qb_n1 vdda vssa comparator
xsub subp subn tap9 tap7 lat q_sub qb_sub vdda vssa comparator
xm7 in7p in7n tap15 tap1 lat q7 qb7 vdda vssa comparator
xn7 in7p in7n tap1 tap15 lat q_n7 qb_n7 vdda vssa comparator

* output loads
cq0 q0 vssa 10f
cqb0 qb0 vssa 10f
cq_p1 q_p1 vssa 10f
cqb_p1 qb_p1 vssa 10f
cq_n1 q_n1 vssa 10f
cqb_n1 qb_n1 vssa 10f
cq_sub q_sub vssa 10f
cqb_sub qb_sub vssa 10f
cq7 q7 vssa 10f
cqb7 qb7 vssa 10f
cq_n7 q_n7 vssa 10f
cqb_n7 qb_n7 vssa 10f

.control
set num_threads=1
save v(lat) v(q0) v(q7) v(vdda) v(vrefp) v(vrefn)

op
let first = @vlat[pulse][2]
let period = @vlat[pulse][6]
let trial_stop = first + 6n
let vref = v(vrefp) - v(vrefn)
let nominal7 = 7 * vref / 8
set first = "$&first"
set period = "$&period"
set trial_stop = "$&trial_stop"
set nominal7 = "$&nominal7"

* bisection over a 256 mV window, one strobe per trial
* the first two trials stop the deck when a unit does not flip inside the window
let lo0 = -0.128
let hi0 = 0.128
let lo7 = nominal7 - 0.128
let hi7 = nominal7 + 0.128
set lo0 = "$&lo0"
set hi0 = "$&hi0"
set lo7 = "$&lo7"
set hi7 = "$&hi7"
set trial = 0
repeat 13
  if $trial = 0
    set try0 = "$lo0"
    set try7 = "$lo7"
  else
    if $trial = 1
      set try0 = "$hi0"
      set try7 = "$hi7"
    else
      let mid0 = ($lo0 + $hi0) / 2
      let mid7 = ($lo7 + $hi7) / 2
      set try0 = "$&mid0"
      set try7 = "$&mid7"
    end
  end
  let half0 = $try0 / 2
  let half7 = $try7 / 2
  alter @vhalf0p[dc] = $&half0
  alter @vhalf0n[dc] = $&half0
  alter @vhalf7p[dc] = $&half7
  alter @vhalf7n[dc] = $&half7
  tran 50p $trial_stop
  let last = length(time) - 1
  let high = v(vdda)[last] / 2
  let up0 = v(q0)[last] gt high
  let up7 = v(q7)[last] gt high
  if $trial = 0
    if up0 or up7
      echo "error: a unit is high at the bottom of its search window"
      quit 1
    end
  end
  if $trial = 1
    if not (up0 and up7)
      echo "error: a unit is low at the top of its search window"
      quit 1
    end
  end
  if $trial gt 1
    if up0
      set hi0 = "$try0"
    else
      set lo0 = "$try0"
    end
    if up7
      set hi7 = "$try7"
    else
      set lo7 = "$try7"
    end
  end
  destroy all
  let trial = $trial + 1
  set trial = "$&trial"
end

let trip0 = ($lo0 + $hi0) / 2
let trip7 = ($lo7 + $hi7) / 2
let offset0 = 1000 * trip0
let offset7 = 1000 * (trip7 - $nominal7)
set trip0 = "$&trip0"
set trip7 = "$&trip7"

* decision time, 5 mV below, above and below each trip point on three strobes
let half0 = ($trip0 - 0.005) / 2
let half7 = ($trip7 - 0.005) / 2
alter @vhalf0p[dc] = $&half0
alter @vhalf0n[dc] = $&half0
alter @vhalf7p[dc] = $&half7
alter @vhalf7n[dc] = $&half7
let stop = $first + 2 * $period + 3n
tran 50p $&stop
let high = v(vdda)[0] / 2
let strobe2 = $first + $period
let strobe3 = $first + 2 * $period
meas tran rise0 trig v(lat) val=$&high rise=2 targ v(q0) val=$&high rise=1 td=$&strobe2
meas tran fall0 trig v(lat) val=$&high rise=3 targ v(q0) val=$&high fall=1 td=$&strobe3
meas tran rise7 trig v(lat) val=$&high rise=2 targ v(q7) val=$&high rise=1 td=$&strobe2
meas tran fall7 trig v(lat) val=$&high rise=3 targ v(q7) val=$&high fall=1 td=$&strobe3

* both units must hold their decision until the next strobe
let hold_start = strobe2 + 5n
let hold_stop = strobe3
meas tran hold0 min v(q0) from=$&hold_start to=$&hold_stop
meas tran hold7 min v(q7) from=$&hold_start to=$&hold_stop
if hold0 lt 0.8 * v(vdda)[0] or hold7 lt 0.8 * v(vdda)[0]
  echo "error: a decision was lost before the next strobe"
  quit 1
end

let decision = 1e9 * max(max(rise0, fall0), max(rise7, fall7))
let worst = offset0
if abs(offset7) gt abs(offset0)
  let worst = offset7
end
echo "offset_m0_mv = $&offset0"
echo "offset_m7_mv = $&offset7"
echo "offset_mv = $&worst"
echo "decision_ns = $&decision"
.endc
.end
