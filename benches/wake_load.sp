wake-up of pg_nand2_1 S1 and S2 from the worst start, at three loads

* Loads from the load axis of sky130_fd_sc_hd__nand2_1: first, fourth and last
.param load_small = 0.0005p
.param load_middle = 0.009127868p
.param load_large = 0.1666359p

* SLEEP falls 10 to 90 % in 0.1224745 ns, the middle slew of that axis, on a
* straight ramp that runs 0.153093 ns from rail to rail.
vsleep sleep 0 pwl(0 {vdd} 0.2n {vdd} 0.353093n 0)
vlow low 0 0
vhigh high 0 {vdd}

xs1_small  low low sleep 0 0 vpwr vpwr_s1_small  y_s1_small  pg_nand2_1_s1
xs1_middle low low sleep 0 0 vpwr vpwr_s1_middle y_s1_middle pg_nand2_1_s1
xs1_large  low low sleep 0 0 vpwr vpwr_s1_large  y_s1_large  pg_nand2_1_s1
xs2_small  low low sleep 0 0 vpwr vpwr_s2_small  y_s2_small  pg_nand2_1_s2
xs2_middle low low sleep 0 0 vpwr vpwr_s2_middle y_s2_middle pg_nand2_1_s2
xs2_large  low low sleep 0 0 vpwr vpwr_s2_large  y_s2_large  pg_nand2_1_s2
cs1_small  y_s1_small  0 {load_small}
cs1_middle y_s1_middle 0 {load_middle}
cs1_large  y_s1_large  0 {load_large}
cs2_small  y_s2_small  0 {load_small}
cs2_middle y_s2_middle 0 {load_middle}
cs2_large  y_s2_large  0 {load_large}
vpwr_s1_small  vpwr_s1_small  0 {vdd}
vpwr_s1_middle vpwr_s1_middle 0 {vdd}
vpwr_s1_large  vpwr_s1_large  0 {vdd}
vpwr_s2_small  vpwr_s2_small  0 {vdd}
vpwr_s2_middle vpwr_s2_middle 0 {vdd}
vpwr_s2_large  vpwr_s2_large  0 {vdd}
vpwr vpwr 0 {vdd}

* Worst start: VVDD and Y discharged
.ic v(xs1_small.vvdd)=0  v(y_s1_small)=0
.ic v(xs1_middle.vvdd)=0 v(y_s1_middle)=0
.ic v(xs1_large.vvdd)=0  v(y_s1_large)=0
.ic v(xs2_small.vvdd)=0  v(y_s2_small)=0
.ic v(xs2_middle.vvdd)=0 v(y_s2_middle)=0
.ic v(xs2_large.vvdd)=0  v(y_s2_large)=0

* Hand estimate, on-current of one header at VGS = VDS = -VDD, from the cell
* itself: SLEEP low, both inputs high so that the logic pull-ups are off, and
* VVDD held at 0 V.
xheader_on high high low 0 0 vpwr vpwr y_header_on pg_nand2_1_s1
vheader_on xheader_on.vvdd 0 0

* Hand estimate, the current that the headers and both logic pull-ups deliver
* in series, SLEEP and both inputs low as in the wake-up above. A DC sweep
* moves Y from 0 V to 90 % of VDD through the source vstack_y.
xstack_s1 low low low 0 0 vpwr vpwr stack_s1_y pg_nand2_1_s1
xstack_s2 low low low 0 0 vpwr vpwr stack_s2_y pg_nand2_1_s2
vstack_s1 stack_y stack_s1_y 0
vstack_s2 stack_y stack_s2_y 0
vstack_y stack_y 0 0
.csparam supply = {vdd}

* Hand estimate, C(VVDD) + C(Y) as the charge that moves both nodes together
* from 0 to 90 % of VDD. SLEEP stays high here, so no header conducts and all
* the charge goes into capacitance.
xcs1 low low high 0 0 vpwr vpwr y_cs1 pg_nand2_1_s1
xcs2 low low high 0 0 vpwr vpwr y_cs2 pg_nand2_1_s2
vcs1_vvdd xcs1.vvdd 0 pwl(0 0 0.2n 0 2.2n {0.9*vdd})
vcs1_y    y_cs1     0 pwl(0 0 0.2n 0 2.2n {0.9*vdd})
vcs2_vvdd xcs2.vvdd 0 pwl(0 0 0.2n 0 2.2n {0.9*vdd})
vcs2_y    y_cs2     0 pwl(0 0 0.2n 0 2.2n {0.9*vdd})

.control
let ninety = 0.9 * supply
let step = ninety / 400
dc vstack_y 0 $&ninety $&step
let header_on = i(vheader_on)[0]
set header_on = $&header_on
echo "header_on = $&header_on"

* The swing current is 0.9 VDD over the integral of dV / I(V) along the sweep,
* so C x 0.9 VDD over it is the time of a quasi-static charge of C to 90 %.
foreach cell s1 s2
  let stack = -i(vstack_{$cell})
  let stack_on = stack[0]
  let resistance = integ(1 / stack)
  let swing_current = ninety / resistance[length(resistance) - 1]
  set {$cell}_stack_on = $&stack_on
  set {$cell}_swing_current = $&swing_current
  echo "{$cell}_stack_on = $&stack_on"
  echo "{$cell}_stack_swing_current = $&swing_current"
end

tran 1p 20n 0 1p
let half = 0.5 * supply
let ninety = 0.9 * supply
let header_on = $header_on
let s1_stack_on = $s1_stack_on
let s2_stack_on = $s2_stack_on
let s1_swing_current = $s1_swing_current
let s2_swing_current = $s2_swing_current
let s1_cell_current = -i(vcs1_vvdd) - i(vcs1_y)
let s2_cell_current = -i(vcs2_vvdd) - i(vcs2_y)
meas tran s1_cell_charge integ s1_cell_current from=0.2n to=2.4n
meas tran s2_cell_charge integ s2_cell_current from=0.2n to=2.4n
let s1_headers = 1
let s2_headers = 2
foreach cell s1 s2
  let cell_capacitance = {$cell}_cell_charge / ninety
  echo "{$cell}_vvdd_and_y_capacitance = $&cell_capacitance"
  foreach load small middle large
    let supply_current = -i(vpwr_{$cell}_{$load})
    meas tran {$cell}_{$load}_peak max supply_current from=0.2n to=20n
    meas tran {$cell}_{$load}_wake trig v(sleep) val=$&half fall=1 targ v(y_{$cell}_{$load}) val=$&ninety rise=1
    let charge = (cell_capacitance + @c{$cell}_{$load}[capacitance]) * ninety
    let estimate = charge / ({$cell}_headers * header_on)
    let stack_estimate = charge / {$cell}_stack_on
    let swing_estimate = charge / {$cell}_swing_current
    let ratio = {$cell}_{$load}_wake / estimate
    let stack_ratio = {$cell}_{$load}_wake / stack_estimate
    let swing_ratio = {$cell}_{$load}_wake / swing_estimate
    echo "{$cell}_{$load}_estimate = $&estimate"
    echo "{$cell}_{$load}_wake_over_estimate = $&ratio"
    echo "{$cell}_{$load}_stack_estimate = $&stack_estimate"
    echo "{$cell}_{$load}_wake_over_stack_estimate = $&stack_ratio"
    echo "{$cell}_{$load}_swing_estimate = $&swing_estimate"
    echo "{$cell}_{$load}_wake_over_swing_estimate = $&swing_ratio"
  end
end
.endc
