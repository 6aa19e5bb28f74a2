crowbar current of an S0 gate fed by a sleeping S1 or S2 gate

* Each sleeping driver feeds input A of its own S0 receiver, whose B is high.
* Receivers have their own VPWR sources, so each receiver current is read alone.
xs1_00 low  low  sleep 0 0 vpwr vpwr y_s1_00 pg_nand2_1_s1
xs1_01 low  high sleep 0 0 vpwr vpwr y_s1_01 pg_nand2_1_s1
xs1_10 high low  sleep 0 0 vpwr vpwr y_s1_10 pg_nand2_1_s1
xs1_11 high high sleep 0 0 vpwr vpwr y_s1_11 pg_nand2_1_s1
xs2_00 low  low  sleep 0 0 vpwr vpwr y_s2_00 pg_nand2_1_s2
xs2_01 low  high sleep 0 0 vpwr vpwr y_s2_01 pg_nand2_1_s2
xs2_10 high low  sleep 0 0 vpwr vpwr y_s2_10 pg_nand2_1_s2
xs2_11 high high sleep 0 0 vpwr vpwr y_s2_11 pg_nand2_1_s2

xr_s1_00 y_s1_00 high sleep 0 0 vpwr r_s1_00 z_s1_00 pg_nand2_1_s0
xr_s1_01 y_s1_01 high sleep 0 0 vpwr r_s1_01 z_s1_01 pg_nand2_1_s0
xr_s1_10 y_s1_10 high sleep 0 0 vpwr r_s1_10 z_s1_10 pg_nand2_1_s0
xr_s1_11 y_s1_11 high sleep 0 0 vpwr r_s1_11 z_s1_11 pg_nand2_1_s0
xr_s2_00 y_s2_00 high sleep 0 0 vpwr r_s2_00 z_s2_00 pg_nand2_1_s0
xr_s2_01 y_s2_01 high sleep 0 0 vpwr r_s2_01 z_s2_01 pg_nand2_1_s0
xr_s2_10 y_s2_10 high sleep 0 0 vpwr r_s2_10 z_s2_10 pg_nand2_1_s0
xr_s2_11 y_s2_11 high sleep 0 0 vpwr r_s2_11 z_s2_11 pg_nand2_1_s0
vr_s1_00 r_s1_00 0 {vdd}
vr_s1_01 r_s1_01 0 {vdd}
vr_s1_10 r_s1_10 0 {vdd}
vr_s1_11 r_s1_11 0 {vdd}
vr_s2_00 r_s2_00 0 {vdd}
vr_s2_01 r_s2_01 0 {vdd}
vr_s2_10 r_s2_10 0 {vdd}
vr_s2_11 r_s2_11 0 {vdd}

* The same receiver with input A at each rail
xr_low  low  high sleep 0 0 vpwr r_low  z_low  pg_nand2_1_s0
xr_high high high sleep 0 0 vpwr r_high z_high pg_nand2_1_s0
vr_low  r_low  0 {vdd}
vr_high r_high 0 {vdd}

* The S1 driver with both inputs low once more, through the kit's isolation
* cell. That cell holds X low while SLEEP is high. It sits on the always-on
* supply, VPWR and VPB on one source of its own.
xisolated_driver low low sleep 0 0 vpwr vpwr y_isolated_driver pg_nand2_1_s1
xisolation y_isolated_driver sleep 0 0 isolation_supply isolation_supply x_isolation sky130_fd_sc_hd__lpflow_inputiso0p_1
xisolated_receiver x_isolation high sleep 0 0 isolated_receiver_vpb isolated_receiver_vpwr z_isolated pg_nand2_1_s0
visolation_supply isolation_supply 0 {vdd}
visolated_receiver_vpwr isolated_receiver_vpwr 0 {vdd}
visolated_receiver_vpb isolated_receiver_vpb 0 {vdd}

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vsleep sleep 0 {vdd}

* The sleeping outputs settle where junction leakages balance, which gmin moves.
.option gmin=1e-15

* The operating point with SLEEP high is the settled sleep state. A transient
* from the awake state takes about a second to reach it.
.control
op
let rail_low = -i(vr_low)
let rail_high = -i(vr_high)
echo "receiver_a_low_vpwr = $&rail_low"
echo "receiver_a_high_vpwr = $&rail_high"
foreach driver s1 s2
  foreach state 00 01 10 11
    let y = v(y_{$driver}_{$state})
    let vpwr = -i(vr_{$driver}_{$state})
    let over_high = vpwr / rail_high
    echo "{$driver}_{$state}_y = $&y"
    echo "{$driver}_{$state}_receiver_vpwr = $&vpwr"
    echo "{$driver}_{$state}_receiver_over_a_high = $&over_high"
  end
end
let driver_y = v(y_isolated_driver)
let isolation_x = v(x_isolation)
let receiver_vpwr = -i(visolated_receiver_vpwr)
let receiver_vpb = -i(visolated_receiver_vpb)
let isolation_current = -i(visolation_supply)
let over_direct = receiver_vpwr / (-i(vr_s1_00))
echo "isolated_s1_00_driver_y = $&driver_y"
echo "isolated_s1_00_isolation_cell_x = $&isolation_x"
echo "isolated_s1_00_receiver_vpwr = $&receiver_vpwr"
echo "isolated_s1_00_receiver_vpb = $&receiver_vpb"
echo "isolated_s1_00_isolation_cell_supply = $&isolation_current"
echo "isolated_s1_00_receiver_over_direct = $&over_direct"
.endc
