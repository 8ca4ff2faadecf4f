ripple: whole converter without and with a 50 mVpp square wave on vdda
.param ripple_vpp = 0
.include $ROOT/benches/adc_frame.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let period = @vperiod[dc]
let step = period / 20
let start = 3 * period
let stop = 70 * period

* clean supply
tran $&step $&stop $&start
rusage trantime
linearize
wrdata clean_record.txt all

* the ripple is bin 9 of the record at 10 MS/s
alterparam ripple_vpp = 0.05
reset
tran $&step $&stop $&start
rusage trantime
linearize
wrdata ripple_record.txt all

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
