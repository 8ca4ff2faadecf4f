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
tran $&step $&stop $&start
rusage trantime
linearize
wrdata adc_record.txt all

let first = 3.5 * period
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
