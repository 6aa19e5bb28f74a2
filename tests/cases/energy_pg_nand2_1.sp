* SLEEP energies of pg_nand2_1 S1 and S2 at tt, 1.8 V, 25 C, a deck of tests/test_energy.tcl, which fills in the words between @ signs
.lib @MODELS@ tt
.include @EXTRACTED@/pg_nand2_1_s1.spice
.include @EXTRACTED@/pg_nand2_1_s2.spice
.temp 25
.option @OPTIONS@
.param supply = 1.8
.param ramp = @RAMP@
.param load = @LOAD@
.param first = @FIRST@
.param second = @SECOND@

vhigh high 0 {supply}
vsleep_high sleep_high 0 {supply}
vsleep_toggle sleep_toggle 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
vsleep_wake sleep_wake 0 pwl(0 {supply} {first} {supply} {first + ramp} 0)

* Charge that moves VVDD and Y together from 0 V to the supply, asleep,
* with the inputs of the wake-up (A high, B low)
xcharge_s1 high 0 sleep_high 0 0 vpb_charge_s1 vpwr_charge_s1 y_charge_s1 pg_nand2_1_s1
xcharge_s2 high 0 sleep_high 0 0 vpb_charge_s2 vpwr_charge_s2 y_charge_s2 pg_nand2_1_s2
vpwr_charge_s1 vpwr_charge_s1 0 {supply}
vpb_charge_s1 vpb_charge_s1 0 {supply}
vpwr_charge_s2 vpwr_charge_s2 0 {supply}
vpb_charge_s2 vpb_charge_s2 0 {supply}
vvvdd_charge_s1 xcharge_s1.vvdd 0 pwl(0 0 {first} 0 {second} {supply})
vy_charge_s1 y_charge_s1 0 pwl(0 0 {first} 0 {second} {supply})
vvvdd_charge_s2 xcharge_s2.vvdd 0 pwl(0 0 {first} 0 {second} {supply})
vy_charge_s2 y_charge_s2 0 pwl(0 0 {first} 0 {second} {supply})

* Wake-up from VVDD and Y discharged, A high, B low
xwake_s1 high 0 sleep_wake 0 0 vpb_wake_s1 vpwr_wake_s1 y_wake_s1 pg_nand2_1_s1
xwake_s2 high 0 sleep_wake 0 0 vpb_wake_s2 vpwr_wake_s2 y_wake_s2 pg_nand2_1_s2
vpwr_wake_s1 vpwr_wake_s1 0 {supply}
vpb_wake_s1 vpb_wake_s1 0 {supply}
vpwr_wake_s2 vpwr_wake_s2 0 {supply}
vpb_wake_s2 vpb_wake_s2 0 {supply}
cload_wake_s1 y_wake_s1 0 {load}
cload_wake_s2 y_wake_s2 0 {load}
.ic v(xwake_s1.vvdd)=0 v(y_wake_s1)=0 v(xwake_s2.vvdd)=0 v(y_wake_s2)=0

* SLEEP rises and falls with the cell awake before and both inputs low
xtoggle_s1 0 0 sleep_toggle 0 0 vpb_toggle_s1 vpwr_toggle_s1 y_toggle_s1 pg_nand2_1_s1
xtoggle_s2 0 0 sleep_toggle 0 0 vpb_toggle_s2 vpwr_toggle_s2 y_toggle_s2 pg_nand2_1_s2
vpwr_toggle_s1 vpwr_toggle_s1 0 {supply}
vpb_toggle_s1 vpb_toggle_s1 0 {supply}
vpwr_toggle_s2 vpwr_toggle_s2 0 {supply}
vpb_toggle_s2 vpb_toggle_s2 0 {supply}
cload_toggle_s1 y_toggle_s1 0 {load}
cload_toggle_s2 y_toggle_s2 0 {load}

.control
tran @STEP@ @END@ 0 @STEP@
let current_forced_s1 = -(i(vvvdd_charge_s1) + i(vy_charge_s1))
let current_returned_s1 = -(i(vpwr_charge_s1) + i(vpb_charge_s1))
let current_wake_s1 = -(i(vpwr_wake_s1) + i(vpb_wake_s1))
let current_toggle_s1 = -(i(vpwr_toggle_s1) + i(vpb_toggle_s1))
meas tran charge_s1 integ current_forced_s1 from=0 to=@SECOND@
meas tran returned_s1 integ current_returned_s1 from=0 to=@SECOND@
meas tran wake_s1 integ current_wake_s1 from=0 to=@END@
meas tran rise_s1 integ current_toggle_s1 from=0 to=@SECOND@
meas tran fall_s1 integ current_toggle_s1 from=@SECOND@ to=@END@
meas tran woken_s1 find v(y_wake_s1) at=@END@
meas tran awake_s1 find v(y_toggle_s1) at=@END@
echo "figure charge_s1 $&charge_s1"
echo "figure returned_s1 $&returned_s1"
echo "figure wake_s1 $&wake_s1"
echo "figure rise_s1 $&rise_s1"
echo "figure fall_s1 $&fall_s1"
echo "figure woken_s1 $&woken_s1"
echo "figure awake_s1 $&awake_s1"
let current_forced_s2 = -(i(vvvdd_charge_s2) + i(vy_charge_s2))
let current_returned_s2 = -(i(vpwr_charge_s2) + i(vpb_charge_s2))
let current_wake_s2 = -(i(vpwr_wake_s2) + i(vpb_wake_s2))
let current_toggle_s2 = -(i(vpwr_toggle_s2) + i(vpb_toggle_s2))
meas tran charge_s2 integ current_forced_s2 from=0 to=@SECOND@
meas tran returned_s2 integ current_returned_s2 from=0 to=@SECOND@
meas tran wake_s2 integ current_wake_s2 from=0 to=@END@
meas tran rise_s2 integ current_toggle_s2 from=0 to=@SECOND@
meas tran fall_s2 integ current_toggle_s2 from=@SECOND@ to=@END@
meas tran woken_s2 find v(y_wake_s2) at=@END@
meas tran awake_s2 find v(y_toggle_s2) at=@END@
echo "figure charge_s2 $&charge_s2"
echo "figure returned_s2 $&returned_s2"
echo "figure wake_s2 $&wake_s2"
echo "figure rise_s2 $&rise_s2"
echo "figure fall_s2 $&fall_s2"
echo "figure woken_s2 $&woken_s2"
echo "figure awake_s2 $&awake_s2"

* Leakage at the sources' values at time 0, then at the other SLEEP level
op
let toggle_awake_s1 = -(i(vpwr_toggle_s1) + i(vpb_toggle_s1))
let wake_asleep_s1 = -(i(vpwr_wake_s1) + i(vpb_wake_s1))
let toggle_awake_s2 = -(i(vpwr_toggle_s2) + i(vpb_toggle_s2))
let wake_asleep_s2 = -(i(vpwr_wake_s2) + i(vpb_wake_s2))
echo "figure toggle_awake_s1 $&toggle_awake_s1"
echo "figure wake_asleep_s1 $&wake_asleep_s1"
echo "figure toggle_awake_s2 $&toggle_awake_s2"
echo "figure wake_asleep_s2 $&wake_asleep_s2"
alter @vsleep_toggle[pwl] = [ 0 1.8 1 1.8 ]
alter @vsleep_wake[pwl] = [ 0 0 1 0 ]
op
let toggle_asleep_s1 = -(i(vpwr_toggle_s1) + i(vpb_toggle_s1))
let wake_awake_s1 = -(i(vpwr_wake_s1) + i(vpb_wake_s1))
let toggle_asleep_s2 = -(i(vpwr_toggle_s2) + i(vpb_toggle_s2))
let wake_awake_s2 = -(i(vpwr_wake_s2) + i(vpb_wake_s2))
echo "figure toggle_asleep_s1 $&toggle_asleep_s1"
echo "figure wake_awake_s1 $&wake_awake_s1"
echo "figure toggle_asleep_s2 $&toggle_asleep_s2"
echo "figure wake_awake_s2 $&wake_awake_s2"
echo "end of deck"
quit
.endc
.end
