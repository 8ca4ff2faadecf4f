rsd_logic in d_cosim with known stage decisions

.include $ROOT/spice/rsd_logic.spice

.param period={1/fclk}
.param first={2.5*period}
.param settle=2n
.param edge=0.5n
.param test_on={first+12.75*period}
.param test_off={first+22.75*period}

xlogic clk_logic rst_logic test_mode d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vddd vssd rsd_logic

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssd vssd 0 0

* test mode from a quarter period before rise 13 to a quarter period before rise 23,
* so the first test-mode word on the bus is sample 10's and the first normal one after is sample 20's
vtest test_src 0 pwl(0 0 {test_on} 0 {test_on+1n} {vddd} {test_off} {vddd} {test_off+1n} 0)
rtest test_src test_mode 50

* clock and reset reach the logic through kit buffers
vclk clk_src 0 pulse(0 {vdd} {0.5*period-0.5n} 1n 1n {0.5*period-1n} {period})
rclk clk_src clk 50
xclk clk vssd vssd vdda vdda clk_logic sky130_fd_sc_hd__clkbuf_4
vrst rst_src 0 pwl(0 0 {period} 0 {period+1n} {vddd})
rrst rst_src rst 50
xrst rst vssd vssd vddd vddd rst_logic sky130_fd_sc_hd__buf_2

* sample n is taken at rise n, the first one at {first}, and each stage
* decides {settle} after its strobe. stage 1 counts n mod 7, stage 2 counts
* 6 - n mod 7 and the flash counts n mod 16, each as a thermometer code
vd1_0 d1_0_src 0 pulse(0 {vdd} {first+1.5*period+settle} {edge} {edge} {6*period-edge} {7*period})
rd1_0 d1_0_src d1_0 50
vd1_1 d1_1_src 0 pulse(0 {vdd} {first+2.5*period+settle} {edge} {edge} {5*period-edge} {7*period})
rd1_1 d1_1_src d1_1 50
vd1_2 d1_2_src 0 pulse(0 {vdd} {first+3.5*period+settle} {edge} {edge} {4*period-edge} {7*period})
rd1_2 d1_2_src d1_2 50
vd1_3 d1_3_src 0 pulse(0 {vdd} {first+4.5*period+settle} {edge} {edge} {3*period-edge} {7*period})
rd1_3 d1_3_src d1_3 50
vd1_4 d1_4_src 0 pulse(0 {vdd} {first+5.5*period+settle} {edge} {edge} {2*period-edge} {7*period})
rd1_4 d1_4_src d1_4 50
vd1_5 d1_5_src 0 pulse(0 {vdd} {first+6.5*period+settle} {edge} {edge} {1*period-edge} {7*period})
rd1_5 d1_5_src d1_5 50
vd2_0 d2_0_src 0 pulse(0 {vdd} {first+period+settle} {edge} {edge} {6*period-edge} {7*period})
rd2_0 d2_0_src d2_0 50
vd2_1 d2_1_src 0 pulse(0 {vdd} {first+period+settle} {edge} {edge} {5*period-edge} {7*period})
rd2_1 d2_1_src d2_1 50
vd2_2 d2_2_src 0 pulse(0 {vdd} {first+period+settle} {edge} {edge} {4*period-edge} {7*period})
rd2_2 d2_2_src d2_2 50
vd2_3 d2_3_src 0 pulse(0 {vdd} {first+period+settle} {edge} {edge} {3*period-edge} {7*period})
rd2_3 d2_3_src d2_3 50
vd2_4 d2_4_src 0 pulse(0 {vdd} {first+period+settle} {edge} {edge} {2*period-edge} {7*period})
rd2_4 d2_4_src d2_4 50
vd2_5 d2_5_src 0 pulse(0 {vdd} {first+period+settle} {edge} {edge} {1*period-edge} {7*period})
rd2_5 d2_5_src d2_5 50
vd3_0 d3_0_src 0 pulse(0 {vdd} {first+2.5*period+settle} {edge} {edge} {15*period-edge} {16*period})
rd3_0 d3_0_src d3_0 50
vd3_1 d3_1_src 0 pulse(0 {vdd} {first+3.5*period+settle} {edge} {edge} {14*period-edge} {16*period})
rd3_1 d3_1_src d3_1 50
vd3_2 d3_2_src 0 pulse(0 {vdd} {first+4.5*period+settle} {edge} {edge} {13*period-edge} {16*period})
rd3_2 d3_2_src d3_2 50
vd3_3 d3_3_src 0 pulse(0 {vdd} {first+5.5*period+settle} {edge} {edge} {12*period-edge} {16*period})
rd3_3 d3_3_src d3_3 50
vd3_4 d3_4_src 0 pulse(0 {vdd} {first+6.5*period+settle} {edge} {edge} {11*period-edge} {16*period})
rd3_4 d3_4_src d3_4 50
vd3_5 d3_5_src 0 pulse(0 {vdd} {first+7.5*period+settle} {edge} {edge} {10*period-edge} {16*period})
rd3_5 d3_5_src d3_5 50
vd3_6 d3_6_src 0 pulse(0 {vdd} {first+8.5*period+settle} {edge} {edge} {9*period-edge} {16*period})
rd3_6 d3_6_src d3_6 50
vd3_7 d3_7_src 0 pulse(0 {vdd} {first+9.5*period+settle} {edge} {edge} {8*period-edge} {16*period})
rd3_7 d3_7_src d3_7 50
vd3_8 d3_8_src 0 pulse(0 {vdd} {first+10.5*period+settle} {edge} {edge} {7*period-edge} {16*period})
rd3_8 d3_8_src d3_8 50
vd3_9 d3_9_src 0 pulse(0 {vdd} {first+11.5*period+settle} {edge} {edge} {6*period-edge} {16*period})
rd3_9 d3_9_src d3_9 50
vd3_10 d3_10_src 0 pulse(0 {vdd} {first+12.5*period+settle} {edge} {edge} {5*period-edge} {16*period})
rd3_10 d3_10_src d3_10 50
vd3_11 d3_11_src 0 pulse(0 {vdd} {first+13.5*period+settle} {edge} {edge} {4*period-edge} {16*period})
rd3_11 d3_11_src d3_11 50
vd3_12 d3_12_src 0 pulse(0 {vdd} {first+14.5*period+settle} {edge} {edge} {3*period-edge} {16*period})
rd3_12 d3_12_src d3_12 50
vd3_13 d3_13_src 0 pulse(0 {vdd} {first+15.5*period+settle} {edge} {edge} {2*period-edge} {16*period})
rd3_13 d3_13_src d3_13 50
vd3_14 d3_14_src 0 pulse(0 {vdd} {first+16.5*period+settle} {edge} {edge} {1*period-edge} {16*period})
rd3_14 d3_14_src d3_14 50

* output bus wire
cbus0 dout0 vssd 100f
cbus1 dout1 vssd 100f
cbus2 dout2 vssd 100f
cbus3 dout3 vssd 100f
cbus4 dout4 vssd 100f
cbus5 dout5 vssd 100f
cbus6 dout6 vssd 100f
cbus7 dout7 vssd 100f
cbus8 dout8 vssd 100f
cbus9 dout9 vssd 100f

.tran 0.1n {first+32*period}

.control
set num_threads=1
save clk_src test_mode vdda vddd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
run

let mid = v(vdda)[0] / 2
let half_vddd = v(vddd)[0] / 2
meas tran rise_first when v(clk_src)=mid rise=3
meas tran rise_next when v(clk_src)=mid rise=4
let period = rise_next - rise_first
set first = "$&rise_first"
set period = "$&period"
set threshold = "$&half_vddd"

* uniform 0.1 ns grid, so a time maps to an index
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
let word = 0 * v(dout0)
let word = word + 1 * (v(dout0) gt $threshold)
let word = word + 2 * (v(dout1) gt $threshold)
let word = word + 4 * (v(dout2) gt $threshold)
let word = word + 8 * (v(dout3) gt $threshold)
let word = word + 16 * (v(dout4) gt $threshold)
let word = word + 32 * (v(dout5) gt $threshold)
let word = word + 64 * (v(dout6) gt $threshold)
let word = word + 128 * (v(dout7) gt $threshold)
let word = word + 256 * (v(dout8) gt $threshold)
let word = word + 512 * (v(dout9) gt $threshold)

* the word read a quarter period after rise r is sample r - shift, in the mode of rise r
let test_first = 13
let test_last = 22
let code_errors = -1
let test_errors = -1
let latency = -1
let latency_test = -1
let fewest = 1e3
let fewest_test = 1e3
let shift = 1
while shift lt 5
  let misses = 0
  let misses_test = 0
  let r = 4
  while r lt 32
    let n = r - shift
    let stage1 = n - 7 * floor(n / 7)
    let flash = n - 16 * floor(n / 16)
    let index = floor(($first + (r + 0.25) * $period) / 0.1n + 0.5)
    if r ge test_first and r le test_last
      let expected = 128 * stage1 + 16 * (6 - stage1) + flash
      if abs(word[index] - expected) gt 0.5
        let misses_test = misses_test + 1
      end
    else
      let expected = 4 * (32 * stage1 + 8 * (6 - stage1) + flash)
      if abs(word[index] - expected) gt 0.5
        let misses = misses + 1
      end
    end
    let r = r + 1
  end
  if shift eq 3
    let code_errors = misses
    let test_errors = misses_test
  end
  if misses lt fewest
    let fewest = misses
    let latency = shift
  end
  if misses_test lt fewest_test
    let fewest_test = misses_test
    let latency_test = shift
  end
  let shift = shift + 1
end

* the words read after the rises on either side of each mode change
let before_on = word[floor(($first + (test_first - 0.75) * $period) / 0.1n + 0.5)]
let after_on = word[floor(($first + (test_first + 0.25) * $period) / 0.1n + 0.5)]
let before_off = word[floor(($first + (test_last + 0.25) * $period) / 0.1n + 0.5)]
let after_off = word[floor(($first + (test_last + 1.25) * $period) / 0.1n + 0.5)]

echo "code_errors = $&code_errors"
echo "test_errors = $&test_errors"
echo "latency_periods = $&latency"
echo "latency_test_periods = $&latency_test"
echo "test_on_rise = $&test_first"
let test_off_rise = test_last + 1
echo "test_off_rise = $&test_off_rise"
echo "word_before_test_on = $&before_on"
echo "word_after_test_on = $&after_on"
echo "word_before_test_off = $&before_off"
echo "word_after_test_off = $&after_off"
.endc
.end
