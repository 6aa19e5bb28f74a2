* pg_nand2_1_s1 at tt (1.8 V, 25 C), awake, at one point: slew 0.1224740 ns (20 to 80 %), load 0.0091278700 pF
* tests/test_point.tcl fills in the fields in at signs.
@MODELS@
.include @NETLIST@
.option @OPTIONS@
.temp 25

* A straight ramp from rail to rail whose 20 to 80 % slew is the middle slew.
.param ramp={0.1224740e-9/0.6}
.param load=0.0091278700e-12
.param first=0.5e-9 second=3.0e-9

vvdd vdd 0 1.8

* A to Y with B high
xa a vdd 0 0 0 vdd vdd ya pg_nand2_1_s1
va a 0 pwl(0 0 {first} 0 {first+ramp} 1.8 {second} 1.8 {second+ramp} 0)
ca ya 0 {load}

* B to Y with A high
xb vdd b 0 0 0 vdd vdd yb pg_nand2_1_s1
vb b 0 pwl(0 0 {first} 0 {first+ramp} 1.8 {second} 1.8 {second+ramp} 0)
cb yb 0 {load}

* SLEEP rises and falls with A and B low; the cell has supplies of its own.
xs 0 0 sleep 0 0 spb spwr ys pg_nand2_1_s1
vsleep sleep 0 pwl(0 0 {first} 0 {first+ramp} 1.8 {second} 1.8 {second+ramp} 0)
vspwr spwr 0 1.8
vspb spb 0 1.8
cs ys 0 {load}

.tran 1e-12 5.5e-9 0 1e-12

.meas tran a_fall trig v(a) val=0.9 rise=1 targ v(ya) val=0.9 fall=1
.meas tran a_rise trig v(a) val=0.9 fall=1 targ v(ya) val=0.9 rise=1
.meas tran b_fall trig v(b) val=0.9 rise=1 targ v(yb) val=0.9 fall=1
.meas tran b_rise trig v(b) val=0.9 fall=1 targ v(yb) val=0.9 rise=1

* Each window holds one SLEEP edge and runs from 0.1 ns before it to 0.1 ns
* before the next. A current into a source's positive node is positive.
.meas tran sleep_rise_input integ i(vsleep) from=0.4e-9 to=2.9e-9
.meas tran sleep_fall_input integ i(vsleep) from=2.9e-9 to=5.4e-9
.meas tran sleep_rise_vpwr integ i(vspwr) from=0.4e-9 to=2.9e-9
.meas tran sleep_fall_vpwr integ i(vspwr) from=2.9e-9 to=5.4e-9
.meas tran sleep_rise_vpb integ i(vspb) from=0.4e-9 to=2.9e-9
.meas tran sleep_fall_vpb integ i(vspb) from=2.9e-9 to=5.4e-9
.meas tran sleep_output_awake find v(ys) at=0.4e-9
.meas tran sleep_output_asleep find v(ys) at=2.9e-9
.meas tran sleep_output_end find v(ys) at=5.4e-9

.end
