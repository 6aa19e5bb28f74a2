sleep current of pg_nand2_1 through VPWR and through VPB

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

* Sleep leakage and the sleeping VVDD are set by the junction conductance
* that gmin adds, so each steady state is solved with gmin 1e-15 and again
* with ngspice's default of 1e-12. Figures end in g15 or g12 accordingly.
.control
let high = @vsleep[dc]
foreach g 15 12
  option gmin=1e-$g
  foreach asleep 1 0
    if $asleep = 1
      set mode = sleep
    else
      set mode = awake
    end
    alter vsleep dc = high * $asleep
    op
    foreach cell s0 s1 s2
      let vpwr_sum = 0
      let total_sum = 0
      foreach state 00 01 10 11
        let vpwr = -i(vpwr_{$cell}_{$state})
        let vpb = -i(vpb_{$cell}_{$state})
        let y = v(y_{$cell}_{$state})
        echo "{$mode}_{$cell}_{$state}_vpwr_g{$g} = $&vpwr"
        echo "{$mode}_{$cell}_{$state}_vpb_g{$g} = $&vpb"
        echo "{$mode}_{$cell}_{$state}_y_g{$g} = $&y"
        let vpwr_sum = vpwr_sum + vpwr
        let total_sum = total_sum + vpwr + vpb
      end
      let vpwr_mean = vpwr_sum / 4
      let total_mean = total_sum / 4
      let vpwr_mean_{$cell} = vpwr_mean
      let total_mean_{$cell} = total_mean
      echo "{$mode}_{$cell}_vpwr_mean_g{$g} = $&vpwr_mean"
      echo "{$mode}_{$cell}_total_mean_g{$g} = $&total_mean"
    end
    foreach cell s1 s2
      foreach state 00 01 10 11
        let vvdd = v(x{$cell}_{$state}.vvdd)
        echo "{$mode}_{$cell}_{$state}_vvdd_g{$g} = $&vvdd"
      end
      let vpwr_ratio = vpwr_mean_{$cell} / vpwr_mean_s0
      let total_ratio = total_mean_{$cell} / total_mean_s0
      echo "{$mode}_{$cell}_over_s0_vpwr_g{$g} = $&vpwr_ratio"
      echo "{$mode}_{$cell}_over_s0_total_g{$g} = $&total_ratio"
    end
  end
end
.endc
