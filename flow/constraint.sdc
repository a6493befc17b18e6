# scan_logic at 1 MHz
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# input groups
# up and dn come from the window's set-reset latches, which change after the strobe rises on the
# falling clock edge. Every other input comes from chip logic clocked on the rising edge.
set decision_names {up dn}
set decisions {}
set chip_inputs {}
foreach port [all_inputs -no_clocks] {
    set name [get_full_name $port]
    if {[lsearch -exact $decision_names $name] >= 0} {
        lappend decisions $port
    } else {
        lappend chip_inputs $port
    }
}

# output groups
# strobe is busy gated by the low clock phase, so it is timed from the falling edge.
set strobe_names {strobe}
set strobes {}
set rise_outputs {}
foreach port [all_outputs] {
    if {[lsearch -exact $strobe_names [get_full_name $port]] >= 0} {
        lappend strobes $port
    } else {
        lappend rise_outputs $port
    }
}

# drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]

# input budgets
set_input_delay -clock clk -max 200 $chip_inputs
set_input_delay -clock clk -min 0 $chip_inputs
set_input_delay -clock clk -clock_fall -max 250 $decisions
set_input_delay -clock clk -clock_fall -min 2 $decisions

# awake and dim are asynchronous but are timed as any other chip input. awake reaches only the flop
# awake_taken and the clock gate's enable, dim only the flop dim_meta, and pwr_en comes from a flop.

# loads
# A select line has 15 fF of wire along the array and two switch gates. The strobe drives the
# clock gates of both StrongARMs, about 15 fF, behind 10 fF of wire.
set_load 0.020 [all_outputs]
set_load 0.030 $strobes

# output budgets
# Every output must settle within 20 ns of its clock edge, a small part of the cycle and a half
# that a pixel has on the readout line before its strobe.
set_output_delay -clock clk -max [expr {$period - 20}] $rise_outputs
set_output_delay -clock clk -min 0 $rise_outputs
set_output_delay -clock clk -clock_fall -max [expr {$period / 2 - 20}] $strobes
set_output_delay -clock clk -clock_fall -min 0 $strobes
