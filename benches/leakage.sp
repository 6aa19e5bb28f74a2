sleep leakage of pg_nand2_1 in S0, S1 and S2

* One instance for each configuration and input state, each with its own
* VPWR and VPB sources, so that every current is read on its own.
xs0_00 low low sleep 0 0 vpb_s0_00 vpwr_s0_00 y_s0_00 pg_nand2_1_s0
vpwr_s0_00 vpwr_s0_00 0 {vdd}
vpb_s0_00 vpb_s0_00 0 {vdd}
xs0_01 low high sleep 0 0 vpb_s0_01 vpwr_s0_01 y_s0_01 pg_nand2_1_s0
vpwr_s0_01 vpwr_s0_01 0 {vdd}
vpb_s0_01 vpb_s0_01 0 {vdd}
xs0_10 high low sleep 0 0 vpb_s0_10 vpwr_s0_10 y_s0_10 pg_nand2_1_s0
vpwr_s0_10 vpwr_s0_10 0 {vdd}
vpb_s0_10 vpb_s0_10 0 {vdd}
xs0_11 high high sleep 0 0 vpb_s0_11 vpwr_s0_11 y_s0_11 pg_nand2_1_s0
vpwr_s0_11 vpwr_s0_11 0 {vdd}
vpb_s0_11 vpb_s0_11 0 {vdd}
xs1_00 low low sleep 0 0 vpb_s1_00 vpwr_s1_00 y_s1_00 pg_nand2_1_s1
vpwr_s1_00 vpwr_s1_00 0 {vdd}
vpb_s1_00 vpb_s1_00 0 {vdd}
xs1_01 low high sleep 0 0 vpb_s1_01 vpwr_s1_01 y_s1_01 pg_nand2_1_s1
vpwr_s1_01 vpwr_s1_01 0 {vdd}
vpb_s1_01 vpb_s1_01 0 {vdd}
xs1_10 high low sleep 0 0 vpb_s1_10 vpwr_s1_10 y_s1_10 pg_nand2_1_s1
vpwr_s1_10 vpwr_s1_10 0 {vdd}
vpb_s1_10 vpb_s1_10 0 {vdd}
xs1_11 high high sleep 0 0 vpb_s1_11 vpwr_s1_11 y_s1_11 pg_nand2_1_s1
vpwr_s1_11 vpwr_s1_11 0 {vdd}
vpb_s1_11 vpb_s1_11 0 {vdd}
xs2_00 low low sleep 0 0 vpb_s2_00 vpwr_s2_00 y_s2_00 pg_nand2_1_s2
vpwr_s2_00 vpwr_s2_00 0 {vdd}
vpb_s2_00 vpb_s2_00 0 {vdd}
xs2_01 low high sleep 0 0 vpb_s2_01 vpwr_s2_01 y_s2_01 pg_nand2_1_s2
vpwr_s2_01 vpwr_s2_01 0 {vdd}
vpb_s2_01 vpb_s2_01 0 {vdd}
xs2_10 high low sleep 0 0 vpb_s2_10 vpwr_s2_10 y_s2_10 pg_nand2_1_s2
vpwr_s2_10 vpwr_s2_10 0 {vdd}
vpb_s2_10 vpb_s2_10 0 {vdd}
xs2_11 high high sleep 0 0 vpb_s2_11 vpwr_s2_11 y_s2_11 pg_nand2_1_s2
vpwr_s2_11 vpwr_s2_11 0 {vdd}
vpb_s2_11 vpb_s2_11 0 {vdd}

vhigh high 0 {vdd}
vlow low 0 0
vsleep sleep 0 {vdd}

* Each cell's current is the mean over its four input states of VPWR plus
* VPB, the two that the tap cells join in a block. S0 is read asleep, as
* S1 and S2 are, and awake for comparison.
.control
op
foreach cell s0 s1 s2
  let sum = 0
  foreach state 00 01 10 11
    let sum = sum - i(vpwr_{$cell}_{$state}) - i(vpb_{$cell}_{$state})
  end
  let mean_{$cell} = sum / 4
  let mean = mean_{$cell}
  echo "pg_nand2_1_{$cell}_sleep_mean = $&mean"
end
foreach cell s1 s2
  let ratio = mean_{$cell} / mean_s0
  echo "pg_nand2_1_{$cell}_sleep_over_s0 = $&ratio"
end

alter vsleep dc = 0
op
let sum = 0
foreach state 00 01 10 11
  let sum = sum - i(vpwr_s0_{$state}) - i(vpb_s0_{$state})
end
let mean = sum / 4
echo "pg_nand2_1_s0_awake_mean = $&mean"
.endc
