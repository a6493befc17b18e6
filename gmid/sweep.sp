gm/ID sweep of the 1.8 V core devices, W = 4 um, Vds = 0.9 V, tt, 27 C
* gmid/table.py replaces $PDK_ROOT with the kit's location before the run
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.temp 27

* supplies and sweep
* The pfets have source and bulk on vdd and the gate at vdd - vgs, so vgs is their Vsg,
* and the drain at 0.9 V gives both polarities |Vds| = 0.9 V.
vdd vdd 0 1.8
vd d 0 0.9
vgs gn 0 0
egp gp 0 vdd gn 1

* nfet_01v8
xnfet_01v8_l0p5 d gn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xnfet_01v8_l1 d gn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xnfet_01v8_l2 d gn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xnfet_01v8_l4 d gn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* nfet_01v8_lvt
xnfet_01v8_lvt_l0p5 d gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xnfet_01v8_lvt_l1 d gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xnfet_01v8_lvt_l2 d gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xnfet_01v8_lvt_l4 d gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* pfet_01v8
xpfet_01v8_l0p5 d gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xpfet_01v8_l1 d gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xpfet_01v8_l2 d gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xpfet_01v8_l4 d gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* pfet_01v8_lvt
xpfet_01v8_lvt_l0p5 d gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xpfet_01v8_lvt_l1 d gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xpfet_01v8_lvt_l2 d gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xpfet_01v8_lvt_l4 d gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating-point vectors are saved only when asked for by name
foreach device nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
  foreach length l0p5 l1 l2 l4
    foreach quantity gm id gds
      save @m.x{$device}_{$length}.msky130_fd_pr__{$device}[{$quantity}]
    end
  end
end

dc vgs 0 1.8 5m

set columns = ( )
foreach device nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
  foreach length l0p5 l1 l2 l4
    foreach quantity gm id gds
      let {$quantity}_{$device}_{$length} = @m.x{$device}_{$length}.msky130_fd_pr__{$device}[{$quantity}]
      set columns = ( $columns {$quantity}_{$device}_{$length} )
    end
  end
end
wrdata sweep.dat $columns
.endc
.end
