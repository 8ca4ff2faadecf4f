ripple: whole converter with a clean supply, then with a 50 mVpp square wave on vdda
.param ripple_vpp = 0.05
.param ripple_start = {70 / fclk}
.include $ROOT/benches/adc_frame.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one transient, so the logic in d_cosim runs on: 64 clean samples, then 64 with ripple
let period = @vperiod[dc]
let step = period / 20
let start = 3 * period
let stop = 140 * period
tran $&step $&stop $&start
rusage trantime
linearize
wrdata ripple_record.txt all

* the ripple is bin 9 of the record at 10 MS/s
let supply = @vdda[dc]
let logic_supply = @vddd[dc]
let first = 3.5 * period
echo "period $&period" > clean_setup.txt
echo "first_sample $&first" >> clean_setup.txt
echo "samples 64" >> clean_setup.txt
echo "signal_bin 29" >> clean_setup.txt
echo "vdda $&supply" >> clean_setup.txt
echo "vddd $&logic_supply" >> clean_setup.txt
let first = 73.5 * period
echo "period $&period" > ripple_setup.txt
echo "first_sample $&first" >> ripple_setup.txt
echo "samples 64" >> ripple_setup.txt
echo "signal_bin 29" >> ripple_setup.txt
echo "vdda $&supply" >> ripple_setup.txt
echo "vddd $&logic_supply" >> ripple_setup.txt
.endc
.end
