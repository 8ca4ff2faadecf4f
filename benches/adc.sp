adc: whole converter on transistors, 64-point coherent record on bin 29
.param ripple_vpp = 0
.param ripple_start = 0
.param noise_uv = 0
.include $ROOT/benches/adc_frame.spice

.control
set num_threads=1
* the logic's XSPICE devices bring trtol down to 1; 2 costs 27 % less (13 periods at tt),
* and on the earlier comparator it moved one code of a whole record by 1 LSB, where 3 and 7
* moved codes by up to 2 and 3 LSB (see the design notes)
set xtrtol=2
set wr_singlescale
set wr_vecnames

* three periods of settling, 64 samples, three periods of latency
let period = @vperiod[dc]
let step = period / 20
let start = 3 * period
let stop = 70 * period
let first = 3.5 * period
let last = stop - 2.5 * period
tran $&step $&stop $&start
rusage trantime

* vdda power over the sampled periods
let vdda_power = -v(vdda) * i(vdda)
meas tran power_vdda avg vdda_power from=$&first to=$&last
echo "power_vdda $&power_vdda" > adc_power.txt

* each stage's input and the ladder's thresholds tap(8+m) - tap(8-m) as lat1 and lat2 rise
* through 0.4 V, on the simulator's own time points; lat2 rises after CLK falls at k periods,
* lat1 after CLK rises half a period later
let sha = v(xdut.shap) - v(xdut.shan)
let res1 = v(xdut.res1p) - v(xdut.res1n)
let res2 = v(xdut.res2p) - v(xdut.res2n)
let ref1 = v(xdut.tap9) - v(xdut.tap7)
let ref2 = v(xdut.tap10) - v(xdut.tap6)
let ref3 = v(xdut.tap11) - v(xdut.tap5)
let ref4 = v(xdut.tap12) - v(xdut.tap4)
let ref5 = v(xdut.tap13) - v(xdut.tap3)
let ref6 = v(xdut.tap14) - v(xdut.tap2)
let ref7 = v(xdut.tap15) - v(xdut.tap1)
echo "time sha res1 res2 ref1 ref2 ref3 ref4 ref5 ref6 ref7" > adc_strobe1.txt
echo "time sha res1 res2 ref1 ref2 ref3 ref4 ref5 ref6 ref7" > adc_strobe2.txt
let k = 4
while k < stop / period - 1
  let from = (k + 0.25) * period
  meas tran rise_time when v(xdut.lat1)=0.4 rise=1 td=$&from
  meas tran held_sha find sha at=$&rise_time
  meas tran held_res1 find res1 at=$&rise_time
  meas tran held_res2 find res2 at=$&rise_time
  meas tran held_ref1 find ref1 at=$&rise_time
  meas tran held_ref2 find ref2 at=$&rise_time
  meas tran held_ref3 find ref3 at=$&rise_time
  meas tran held_ref4 find ref4 at=$&rise_time
  meas tran held_ref5 find ref5 at=$&rise_time
  meas tran held_ref6 find ref6 at=$&rise_time
  meas tran held_ref7 find ref7 at=$&rise_time
  echo "$&rise_time $&held_sha $&held_res1 $&held_res2 $&held_ref1 $&held_ref2 $&held_ref3 $&held_ref4 $&held_ref5 $&held_ref6 $&held_ref7" >> adc_strobe1.txt
  let from = (k - 0.25) * period
  meas tran rise_time when v(xdut.lat2)=0.4 rise=1 td=$&from
  meas tran held_sha find sha at=$&rise_time
  meas tran held_res1 find res1 at=$&rise_time
  meas tran held_res2 find res2 at=$&rise_time
  meas tran held_ref1 find ref1 at=$&rise_time
  meas tran held_ref2 find ref2 at=$&rise_time
  meas tran held_ref3 find ref3 at=$&rise_time
  meas tran held_ref4 find ref4 at=$&rise_time
  meas tran held_ref5 find ref5 at=$&rise_time
  meas tran held_ref6 find ref6 at=$&rise_time
  meas tran held_ref7 find ref7 at=$&rise_time
  echo "$&rise_time $&held_sha $&held_res1 $&held_res2 $&held_ref1 $&held_ref2 $&held_ref3 $&held_ref4 $&held_ref5 $&held_ref6 $&held_ref7" >> adc_strobe2.txt
  let k = k + 1
end

* the record keeps its own columns
unlet vdda_power power_vdda vdda#branch sha res1 res2 ref1 ref2 ref3 ref4 ref5 ref6 ref7
unlet k from rise_time held_sha held_res1 held_res2 held_ref1 held_ref2 held_ref3 held_ref4 held_ref5 held_ref6 held_ref7
linearize
wrdata adc_record.txt all

let supply = @vdda[dc]
let logic_supply = @vddd[dc]
echo "period $&period" > adc_setup.txt
echo "first_sample $&first" >> adc_setup.txt
echo "samples 64" >> adc_setup.txt
echo "signal_bin 29" >> adc_setup.txt
echo "vdda $&supply" >> adc_setup.txt
echo "vddd $&logic_supply" >> adc_setup.txt
.endc
.end
