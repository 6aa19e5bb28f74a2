* pg_nand2_1_s1 at tt (1.8 V, 25 C), waking at one point: slew 0.1224740 ns (20 to 80 %), load 0.0091278700 pF
* tests/test_point.tcl fills in the fields in at signs.
@MODELS@
.include @NETLIST@
.option @OPTIONS@
.temp 25

* A straight ramp from rail to rail whose 20 to 80 % slew is the middle slew.
.param ramp={0.1224740e-9/0.6}
.param load=0.0091278700e-12
.param fall=0.3e-9

vvdd vdd 0 1.8
vsleep sleep 0 pwl(0 1.8 {fall} 1.8 {fall+ramp} 0)

* One cell for each state in which Y must rise, named by A and B.
x01 0 vdd sleep 0 0 vdd vdd y01 pg_nand2_1_s1
x10 vdd 0 sleep 0 0 vdd vdd y10 pg_nand2_1_s1
x00 0 0 sleep 0 0 vdd vdd y00 pg_nand2_1_s1
c01 y01 0 {load}
c10 y10 0 {load}
c00 y00 0 {load}

* Each cell wakes from VVDD and Y discharged.
.ic v(x01.vvdd)=0 v(y01)=0 v(x10.vvdd)=0 v(y10)=0 v(x00.vvdd)=0 v(y00)=0

.tran 1e-12 3e-9 0 1e-12

.meas tran wake_01 trig v(sleep) val=0.9 fall=1 targ v(y01) val=0.9 rise=1
.meas tran wake_10 trig v(sleep) val=0.9 fall=1 targ v(y10) val=0.9 rise=1
.meas tran wake_00 trig v(sleep) val=0.9 fall=1 targ v(y00) val=0.9 rise=1
.meas tran slew_01 trig v(y01) val=0.36 rise=1 targ v(y01) val=1.44 rise=1
.meas tran slew_10 trig v(y10) val=0.36 rise=1 targ v(y10) val=1.44 rise=1
.meas tran slew_00 trig v(y00) val=0.36 rise=1 targ v(y00) val=1.44 rise=1
.meas tran start_01 find v(y01) at=0
.meas tran start_10 find v(y10) at=0
.meas tran start_00 find v(y00) at=0
.meas tran end_01 find v(y01) at=3e-9
.meas tran end_10 find v(y10) at=3e-9
.meas tran end_00 find v(y00) at=3e-9

.end
