clkgen phases with the converter's switch and comparator load

.param period={1/fclk}

* slowest comparator decision at either sign of the converter's common-mode
* error, taken at every corner by the second strobe rule: the comparator bench
* reads at most 1.31 ns (ss_cold, 20 samples), and the earlier single-tail
* comparator took 1.65 ns at ss_cold and -12.2 mV, which is kept as the margin
.param decision_slowest=1.65n
.csparam decision_slowest={decision_slowest}

.include $ROOT/benches/clock_loads.spice

xdut clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 vdda_clk vssa clkgen

* supplies, the generator on its own source for idd
vdda_clk vdda_clk 0 {vdd}
vdda vdda 0 {vdd}
vssa vssa 0 0
vcm vcm 0 0.8

vclk clk_src 0 pulse(0 {vdd} {0.1*period} 1n 1n {0.5*period-1n} {period})
rclk clk_src clk 50

* sha tracks on ph1, mdac1 samples on ph2, mdac2 samples on ph1
xsha ph1 ph1b ph2 ph2b ph1e ph1eb vcm vdda vssa stage_switches
xmdac1 ph2 ph2b ph1 ph1b ph2e ph2eb vcm vdda vssa stage_switches
xmdac2 ph1 ph1b ph2 ph2b ph1e ph1eb vcm vdda vssa stage_switches
xsub2 lat1 vdda vssa strobe_load units=6
xsub1_flash lat2 vdda vssa strobe_load units=21

* wire
cw_ph1 ph1 0 150f
cw_ph1b ph1b 0 150f
cw_ph2 ph2 0 150f
cw_ph2b ph2b 0 150f
cw_ph1e ph1e 0 50f
cw_ph1eb ph1eb 0 50f
cw_ph2e ph2e 0 50f
cw_ph2eb ph2eb 0 50f
cw_lat1 lat1 0 50f
cw_lat2 lat2 0 100f

* one device of each half of a top-plate switch, biased as it is at vcmi, for the
* threshold at which each half turns off
vcmi vcmi 0 1.0
vprobe_drain probe_drain 0 0.95
vprobe_gate probe_gate 0 0.6
xprobe_native probe_drain vcmi vcmi vssa sky130_fd_pr__nfet_03v3_nvt l=0.5 w=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87
xprobe_lvt probe_drain probe_gate vcmi vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87

.tran 50p {2.2*period}

.control
set num_threads=1
save clk_src ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 vdda i(vdda_clk)
op
let native_off = 1.0 + @m.xprobe_native.msky130_fd_pr__nfet_03v3_nvt[vth]
let lvt_off = 1.0 - abs(@m.xprobe_lvt.msky130_fd_pr__pfet_01v8_lvt[vth])
set native_off = "$&native_off"
set lvt_off = "$&lvt_off"
run
rusage trantime

let vsup = v(vdda)[0]
let mid = vsup / 2
let low = 0.1 * vsup
let high = 0.9 * vsup

* second clock rise: ph1 family ends, ph2 family starts
meas tran ph1e_off when v(ph1e)=mid fall=2
meas tran ph1eb_off when v(ph1eb)=mid rise=2
meas tran ph1_off when v(ph1)=mid fall=2
meas tran ph1b_off when v(ph1b)=mid rise=2
meas tran ph2e_on when v(ph2e)=mid rise=2
meas tran ph2eb_on when v(ph2eb)=mid fall=2
meas tran ph2_on when v(ph2)=mid rise=2
meas tran ph2b_on when v(ph2b)=mid fall=2
meas tran lat1_on when v(lat1)=mid rise=2

* second clock fall: ph2 family ends, ph1 family starts
meas tran ph2e_off when v(ph2e)=mid fall=2
meas tran ph2eb_off when v(ph2eb)=mid rise=2
meas tran ph2_off when v(ph2)=mid fall=2
meas tran ph2b_off when v(ph2b)=mid rise=2
meas tran ph1e_on when v(ph1e)=mid rise=2
meas tran ph1eb_on when v(ph1eb)=mid fall=2
meas tran ph1_on when v(ph1)=mid rise=2
meas tran ph1b_on when v(ph1b)=mid fall=2
meas tran lat2_on when v(lat2)=mid rise=2

* strobe widths
meas tran lat1_width trig v(lat1) val=mid rise=2 targ v(lat1) val=mid fall=2
meas tran lat2_width trig v(lat2) val=mid rise=1 targ v(lat2) val=mid fall=2

* min and max of two, written out because let has no two-argument form
define least(a, b) ((a) + (b) - abs((a) - (b))) / 2
define most(a, b) ((a) + (b) + abs((a) - (b))) / 2

let rise_last_off = most(most(ph1e_off, ph1eb_off), most(ph1_off, ph1b_off))
let rise_first_on = least(least(ph2e_on, ph2eb_on), least(ph2_on, ph2b_on))
let fall_last_off = most(most(ph2e_off, ph2eb_off), most(ph2_off, ph2b_off))
let fall_first_on = least(least(ph1e_on, ph1eb_on), least(ph1_on, ph1b_on))
let gap = least(rise_first_on - rise_last_off, fall_first_on - fall_last_off)

let lead1 = least(ph1_off, ph1b_off) - most(ph1e_off, ph1eb_off)
let lead2 = least(ph2_off, ph2b_off) - most(ph2e_off, ph2eb_off)
let lead = least(lead1, lead2)

let skew1 = most(abs(ph1_off - ph1b_off), abs(ph1_on - ph1b_on))
let skew2 = most(abs(ph2_off - ph2b_off), abs(ph2_on - ph2b_on))
let skew1e = most(abs(ph1e_off - ph1eb_off), abs(ph1e_on - ph1eb_on))
let skew2e = most(abs(ph2e_off - ph2eb_off), abs(ph2e_on - ph2eb_on))
let skew = most(most(skew1, skew2), most(skew1e, skew2e))

let strobe = least(lat1_on - most(ph1e_off, ph1eb_off), lat2_on - most(ph2e_off, ph2eb_off))

* strobe rules: the tail conducts only once both halves of the top-plate switch are
* off, the native device with its gate below vcmi plus its threshold and the lvt
* pfet with its gate above vcmi less its threshold, each threshold the kit model's
* at this corner with the switch's body bias; the later of the two counts
let native_off = $native_off
let lvt_off = $lvt_off
meas tran ph1e_native_off when v(ph1e)=$&native_off fall=2
meas tran ph2e_native_off when v(ph2e)=$&native_off fall=2
meas tran ph1eb_lvt_off when v(ph1eb)=$&lvt_off rise=2
meas tran ph2eb_lvt_off when v(ph2eb)=$&lvt_off rise=2
meas tran lat1_tail_on when v(lat1)=0.4 rise=2
meas tran lat2_tail_on when v(lat2)=0.4 rise=2
let switch1_open = most(ph1e_native_off, ph1eb_lvt_off)
let switch2_open = most(ph2e_native_off, ph2eb_lvt_off)
let after_early = least(lat1_tail_on - switch1_open, lat2_tail_on - switch2_open)
let native_lead = least(ph1eb_lvt_off - ph1e_native_off, ph2eb_lvt_off - ph2e_native_off)
let before_main = least(ph1_off - lat1_on, ph2_off - lat2_on)
let strobe_width = least(lat1_width, lat2_width)

* 10-90 % edges of every output
let rise_worst = 0
let fall_worst = 0
foreach out ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2
  meas tran rise_$out trig v($out) val=low rise=2 targ v($out) val=high rise=2
  meas tran fall_$out trig v($out) val=high fall=2 targ v($out) val=low fall=2
  let rise_worst = most(rise_worst, rise_$out)
  let fall_worst = most(fall_worst, fall_$out)
end

* supply current over the second period
meas tran clk_second when v(clk_src)=mid rise=2
meas tran clk_third when v(clk_src)=mid rise=3
meas tran idd_period avg i(vdda_clk) from=$&clk_second to=$&clk_third
let idd = -idd_period * 1e6
let nonoverlap = gap * 1e9
let early = lead * 1e9
let skew_worst = skew * 1e9
let strobe_delay = strobe * 1e9
let strobe_high = strobe_width * 1e9
let rise = rise_worst * 1e9
let fall = fall_worst * 1e9
echo "nonoverlap_ns = $&nonoverlap"
echo "early_ns = $&early"
echo "skew_ns = $&skew_worst"
echo "strobe_delay_ns = $&strobe_delay"
let strobe_after_early = after_early * 1e9
let main_after_strobe = before_main * 1e9
let main_margin = (before_main - decision_slowest - 0.5e-9) * 1e9
echo "strobe_after_early_ns = $&strobe_after_early"
let native_off_v = native_off
let lvt_off_v = lvt_off
let lvt_after_native = native_lead * 1e9
echo "native_off_v = $&native_off_v"
echo "lvt_off_v = $&lvt_off_v"
echo "lvt_after_native_ns = $&lvt_after_native"
echo "main_after_strobe_ns = $&main_after_strobe"
echo "main_margin_ns = $&main_margin"
echo "strobe_high_ns = $&strobe_high"
echo "rise_ns = $&rise"
echo "fall_ns = $&fall"
echo "idd_ua = $&idd"
.endc
.end
