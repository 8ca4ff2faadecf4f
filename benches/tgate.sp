tgate on-resistance
xdut a b en enb vdda vssa tgate
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en 0 {vdd}
venb enb 0 0
va a 0 0.8
ib 0 b 10u
.control
set num_threads=1
op
let r = (v(b)-v(a))/10u
echo "ron_ohm = $&r"
.endc
.end
