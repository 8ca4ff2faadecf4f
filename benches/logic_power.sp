logic_power: rsd_logic as kit cells on VDDD, fed with a converter record's decisions

* klu takes 40 % less CPU here
.options klu
.include $ROOT/build/logic/rsd_logic_cells.spice

.param period = {1/fclk}

* the logic supply of the converter bench
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.2
vssd vssd 0 0

* reset and test mode as in the converter bench; the clock and the decisions are written beside the deck
vrst rst_source 0 pulse(0 {vddd} {1.5 * period} 1n 1n 1 2)
rrst rst_source rst_n 50
vtest test_mode 0 0
.include logic_inputs.spice

xlogic clk rst_n test_mode d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vddd vssd rsd_logic_cells

* bus loads
cdout0 dout0 0 100f
cdout1 dout1 0 100f
cdout2 dout2 0 100f
cdout3 dout3 0 100f
cdout4 dout4 0 100f
cdout5 dout5 0 100f
cdout6 dout6 0 100f
cdout7 dout7 0 100f
cdout8 dout8 0 100f
cdout9 dout9 0 100f

vperiod period_node 0 {period}
rperiod period_node 0 1meg

.save v(vddd) i(vddd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* power over 16 periods, after reset and the pipeline's latency
let period = @vperiod[dc]
let step = period / 20
let stop = 20 * period
let from = 4 * period
tran $&step $&stop
rusage trantime

let logic_power = -v(vddd) * i(vddd)
meas tran power_logic avg logic_power from=$&from to=$&stop
echo "power_logic $&power_logic" > logic_power.txt
echo "period $&period" >> logic_power.txt
echo "from $&from" >> logic_power.txt
echo "stop $&stop" >> logic_power.txt
unlet logic_power power_logic vddd#branch
linearize
wrdata logic_record.txt all
.endc
.end
