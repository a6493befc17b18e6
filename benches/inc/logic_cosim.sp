* scan_logic as RTL in Verilator through d_cosim, each output driven by a kit buffer

.subckt scan_logic vccd vssd clk rst_n start awake dim up dn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24
+ sel25 sel26 sel27 sel28 sel29 sel30 sel31 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20
+ selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 read_even read_odd
+ strobe pwr_en flag_p flag_n pix0 pix1 pix2 pix3 pix4 valid busy mode0 mode1

* input bridges
* The threshold is vccd/2 at every corner. Bridge and d_cosim delays are cut from the default
* 1 ns to 1 ps, so the clock-to-output delay is the RTL's (zero) plus the kit buffer's.
a_in [clk rst_n start awake dim up dn] [clk_d rst_n_d start_d awake_d dim_d up_d dn_d] logic_in
.model logic_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=1p fall_delay=1p

* RTL
* The library is made by make logic-cosim. Nodes map to the wrapper's vectors in order, each
* from its most significant bit, and the last 17 outputs are spares held at zero. Verilator
* evaluates in ngspice's own thread, where Icarus kept a second thread busy.
a_rtl [clk_d rst_n_d start_d awake_d dim_d up_d dn_d] [ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d
+ sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d
+ sel19_d sel20_d sel21_d sel22_d sel23_d sel24_d sel25_d sel26_d sel27_d sel28_d sel29_d
+ sel30_d sel31_d selb0_d selb1_d selb2_d selb3_d selb4_d selb5_d selb6_d selb7_d selb8_d
+ selb9_d selb10_d selb11_d selb12_d selb13_d selb14_d selb15_d selb16_d selb17_d selb18_d
+ selb19_d selb20_d selb21_d selb22_d selb23_d selb24_d selb25_d selb26_d selb27_d selb28_d
+ selb29_d selb30_d selb31_d strobe_d flag_p_d flag_n_d pix0_d pix1_d pix2_d pix3_d pix4_d
+ valid_d busy_d read_even_d read_odd_d pwr_en_d mode0_d mode1_d spare0 spare1 spare2 spare3 spare4
+ spare5 spare6 spare7 spare8 spare9 spare10 spare11 spare12 spare13 spare14 spare15 spare16 ]
+ logic_rtl
.model logic_rtl d_cosim simulation="$ROOT/build/logic/scan_logic_cosim.so" delay=1p

* output bridges
* The bridges ramp in 50 ps, a kit gate's own edge, and only drive the buffer inputs.
a_out [ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d
+ sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d sel21_d sel22_d
+ sel23_d sel24_d sel25_d sel26_d sel27_d sel28_d sel29_d sel30_d sel31_d selb0_d selb1_d
+ selb2_d selb3_d selb4_d selb5_d selb6_d selb7_d selb8_d selb9_d selb10_d selb11_d selb12_d
+ selb13_d selb14_d selb15_d selb16_d selb17_d selb18_d selb19_d selb20_d selb21_d selb22_d
+ selb23_d selb24_d selb25_d selb26_d selb27_d selb28_d selb29_d selb30_d selb31_d strobe_d
+ flag_p_d flag_n_d pix0_d pix1_d pix2_d pix3_d pix4_d valid_d busy_d read_even_d read_odd_d
+ pwr_en_d mode0_d mode1_d ]
+ [ sel0_a sel1_a sel2_a
+ sel3_a sel4_a sel5_a sel6_a sel7_a sel8_a sel9_a sel10_a sel11_a sel12_a sel13_a sel14_a
+ sel15_a sel16_a sel17_a sel18_a sel19_a sel20_a sel21_a sel22_a sel23_a sel24_a sel25_a
+ sel26_a sel27_a sel28_a sel29_a sel30_a sel31_a selb0_a selb1_a selb2_a selb3_a selb4_a
+ selb5_a selb6_a selb7_a selb8_a selb9_a selb10_a selb11_a selb12_a selb13_a selb14_a selb15_a
+ selb16_a selb17_a selb18_a selb19_a selb20_a selb21_a selb22_a selb23_a selb24_a selb25_a
+ selb26_a selb27_a selb28_a selb29_a selb30_a selb31_a strobe_a flag_p_a flag_n_a pix0_a pix1_a
+ pix2_a pix3_a pix4_a valid_a busy_a read_even_a read_odd_a pwr_en_a mode0_a mode1_a ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=50p t_fall=50p

* output buffers
x_sel0 sel0_a vssd vssd vccd vccd sel0 sky130_fd_sc_hd__buf_1
x_sel1 sel1_a vssd vssd vccd vccd sel1 sky130_fd_sc_hd__buf_1
x_sel2 sel2_a vssd vssd vccd vccd sel2 sky130_fd_sc_hd__buf_1
x_sel3 sel3_a vssd vssd vccd vccd sel3 sky130_fd_sc_hd__buf_1
x_sel4 sel4_a vssd vssd vccd vccd sel4 sky130_fd_sc_hd__buf_1
x_sel5 sel5_a vssd vssd vccd vccd sel5 sky130_fd_sc_hd__buf_1
x_sel6 sel6_a vssd vssd vccd vccd sel6 sky130_fd_sc_hd__buf_1
x_sel7 sel7_a vssd vssd vccd vccd sel7 sky130_fd_sc_hd__buf_1
x_sel8 sel8_a vssd vssd vccd vccd sel8 sky130_fd_sc_hd__buf_1
x_sel9 sel9_a vssd vssd vccd vccd sel9 sky130_fd_sc_hd__buf_1
x_sel10 sel10_a vssd vssd vccd vccd sel10 sky130_fd_sc_hd__buf_1
x_sel11 sel11_a vssd vssd vccd vccd sel11 sky130_fd_sc_hd__buf_1
x_sel12 sel12_a vssd vssd vccd vccd sel12 sky130_fd_sc_hd__buf_1
x_sel13 sel13_a vssd vssd vccd vccd sel13 sky130_fd_sc_hd__buf_1
x_sel14 sel14_a vssd vssd vccd vccd sel14 sky130_fd_sc_hd__buf_1
x_sel15 sel15_a vssd vssd vccd vccd sel15 sky130_fd_sc_hd__buf_1
x_sel16 sel16_a vssd vssd vccd vccd sel16 sky130_fd_sc_hd__buf_1
x_sel17 sel17_a vssd vssd vccd vccd sel17 sky130_fd_sc_hd__buf_1
x_sel18 sel18_a vssd vssd vccd vccd sel18 sky130_fd_sc_hd__buf_1
x_sel19 sel19_a vssd vssd vccd vccd sel19 sky130_fd_sc_hd__buf_1
x_sel20 sel20_a vssd vssd vccd vccd sel20 sky130_fd_sc_hd__buf_1
x_sel21 sel21_a vssd vssd vccd vccd sel21 sky130_fd_sc_hd__buf_1
x_sel22 sel22_a vssd vssd vccd vccd sel22 sky130_fd_sc_hd__buf_1
x_sel23 sel23_a vssd vssd vccd vccd sel23 sky130_fd_sc_hd__buf_1
x_sel24 sel24_a vssd vssd vccd vccd sel24 sky130_fd_sc_hd__buf_1
x_sel25 sel25_a vssd vssd vccd vccd sel25 sky130_fd_sc_hd__buf_1
x_sel26 sel26_a vssd vssd vccd vccd sel26 sky130_fd_sc_hd__buf_1
x_sel27 sel27_a vssd vssd vccd vccd sel27 sky130_fd_sc_hd__buf_1
x_sel28 sel28_a vssd vssd vccd vccd sel28 sky130_fd_sc_hd__buf_1
x_sel29 sel29_a vssd vssd vccd vccd sel29 sky130_fd_sc_hd__buf_1
x_sel30 sel30_a vssd vssd vccd vccd sel30 sky130_fd_sc_hd__buf_1
x_sel31 sel31_a vssd vssd vccd vccd sel31 sky130_fd_sc_hd__buf_1
x_selb0 selb0_a vssd vssd vccd vccd selb0 sky130_fd_sc_hd__buf_1
x_selb1 selb1_a vssd vssd vccd vccd selb1 sky130_fd_sc_hd__buf_1
x_selb2 selb2_a vssd vssd vccd vccd selb2 sky130_fd_sc_hd__buf_1
x_selb3 selb3_a vssd vssd vccd vccd selb3 sky130_fd_sc_hd__buf_1
x_selb4 selb4_a vssd vssd vccd vccd selb4 sky130_fd_sc_hd__buf_1
x_selb5 selb5_a vssd vssd vccd vccd selb5 sky130_fd_sc_hd__buf_1
x_selb6 selb6_a vssd vssd vccd vccd selb6 sky130_fd_sc_hd__buf_1
x_selb7 selb7_a vssd vssd vccd vccd selb7 sky130_fd_sc_hd__buf_1
x_selb8 selb8_a vssd vssd vccd vccd selb8 sky130_fd_sc_hd__buf_1
x_selb9 selb9_a vssd vssd vccd vccd selb9 sky130_fd_sc_hd__buf_1
x_selb10 selb10_a vssd vssd vccd vccd selb10 sky130_fd_sc_hd__buf_1
x_selb11 selb11_a vssd vssd vccd vccd selb11 sky130_fd_sc_hd__buf_1
x_selb12 selb12_a vssd vssd vccd vccd selb12 sky130_fd_sc_hd__buf_1
x_selb13 selb13_a vssd vssd vccd vccd selb13 sky130_fd_sc_hd__buf_1
x_selb14 selb14_a vssd vssd vccd vccd selb14 sky130_fd_sc_hd__buf_1
x_selb15 selb15_a vssd vssd vccd vccd selb15 sky130_fd_sc_hd__buf_1
x_selb16 selb16_a vssd vssd vccd vccd selb16 sky130_fd_sc_hd__buf_1
x_selb17 selb17_a vssd vssd vccd vccd selb17 sky130_fd_sc_hd__buf_1
x_selb18 selb18_a vssd vssd vccd vccd selb18 sky130_fd_sc_hd__buf_1
x_selb19 selb19_a vssd vssd vccd vccd selb19 sky130_fd_sc_hd__buf_1
x_selb20 selb20_a vssd vssd vccd vccd selb20 sky130_fd_sc_hd__buf_1
x_selb21 selb21_a vssd vssd vccd vccd selb21 sky130_fd_sc_hd__buf_1
x_selb22 selb22_a vssd vssd vccd vccd selb22 sky130_fd_sc_hd__buf_1
x_selb23 selb23_a vssd vssd vccd vccd selb23 sky130_fd_sc_hd__buf_1
x_selb24 selb24_a vssd vssd vccd vccd selb24 sky130_fd_sc_hd__buf_1
x_selb25 selb25_a vssd vssd vccd vccd selb25 sky130_fd_sc_hd__buf_1
x_selb26 selb26_a vssd vssd vccd vccd selb26 sky130_fd_sc_hd__buf_1
x_selb27 selb27_a vssd vssd vccd vccd selb27 sky130_fd_sc_hd__buf_1
x_selb28 selb28_a vssd vssd vccd vccd selb28 sky130_fd_sc_hd__buf_1
x_selb29 selb29_a vssd vssd vccd vccd selb29 sky130_fd_sc_hd__buf_1
x_selb30 selb30_a vssd vssd vccd vccd selb30 sky130_fd_sc_hd__buf_1
x_selb31 selb31_a vssd vssd vccd vccd selb31 sky130_fd_sc_hd__buf_1
x_strobe strobe_a vssd vssd vccd vccd strobe sky130_fd_sc_hd__buf_1
x_flag_p flag_p_a vssd vssd vccd vccd flag_p sky130_fd_sc_hd__buf_1
x_flag_n flag_n_a vssd vssd vccd vccd flag_n sky130_fd_sc_hd__buf_1
x_pix0 pix0_a vssd vssd vccd vccd pix0 sky130_fd_sc_hd__buf_1
x_pix1 pix1_a vssd vssd vccd vccd pix1 sky130_fd_sc_hd__buf_1
x_pix2 pix2_a vssd vssd vccd vccd pix2 sky130_fd_sc_hd__buf_1
x_pix3 pix3_a vssd vssd vccd vccd pix3 sky130_fd_sc_hd__buf_1
x_pix4 pix4_a vssd vssd vccd vccd pix4 sky130_fd_sc_hd__buf_1
x_valid valid_a vssd vssd vccd vccd valid sky130_fd_sc_hd__buf_1
x_busy busy_a vssd vssd vccd vccd busy sky130_fd_sc_hd__buf_1
x_read_even read_even_a vssd vssd vccd vccd read_even sky130_fd_sc_hd__buf_1
x_read_odd read_odd_a vssd vssd vccd vccd read_odd sky130_fd_sc_hd__buf_1
x_pwr_en pwr_en_a vssd vssd vccd vccd pwr_en sky130_fd_sc_hd__buf_1
x_mode0 mode0_a vssd vssd vccd vccd mode0 sky130_fd_sc_hd__buf_1
x_mode1 mode1_a vssd vssd vccd vccd mode1 sky130_fd_sc_hd__buf_1

* wire loads
* 1 fF a port as in the synthesised netlist, standing in for the buffers' drain junctions too
Cw0 sel0 vssd 1f
Cw1 sel1 vssd 1f
Cw2 sel2 vssd 1f
Cw3 sel3 vssd 1f
Cw4 sel4 vssd 1f
Cw5 sel5 vssd 1f
Cw6 sel6 vssd 1f
Cw7 sel7 vssd 1f
Cw8 sel8 vssd 1f
Cw9 sel9 vssd 1f
Cw10 sel10 vssd 1f
Cw11 sel11 vssd 1f
Cw12 sel12 vssd 1f
Cw13 sel13 vssd 1f
Cw14 sel14 vssd 1f
Cw15 sel15 vssd 1f
Cw16 sel16 vssd 1f
Cw17 sel17 vssd 1f
Cw18 sel18 vssd 1f
Cw19 sel19 vssd 1f
Cw20 sel20 vssd 1f
Cw21 sel21 vssd 1f
Cw22 sel22 vssd 1f
Cw23 sel23 vssd 1f
Cw24 sel24 vssd 1f
Cw25 sel25 vssd 1f
Cw26 sel26 vssd 1f
Cw27 sel27 vssd 1f
Cw28 sel28 vssd 1f
Cw29 sel29 vssd 1f
Cw30 sel30 vssd 1f
Cw31 sel31 vssd 1f
Cw32 selb0 vssd 1f
Cw33 selb1 vssd 1f
Cw34 selb2 vssd 1f
Cw35 selb3 vssd 1f
Cw36 selb4 vssd 1f
Cw37 selb5 vssd 1f
Cw38 selb6 vssd 1f
Cw39 selb7 vssd 1f
Cw40 selb8 vssd 1f
Cw41 selb9 vssd 1f
Cw42 selb10 vssd 1f
Cw43 selb11 vssd 1f
Cw44 selb12 vssd 1f
Cw45 selb13 vssd 1f
Cw46 selb14 vssd 1f
Cw47 selb15 vssd 1f
Cw48 selb16 vssd 1f
Cw49 selb17 vssd 1f
Cw50 selb18 vssd 1f
Cw51 selb19 vssd 1f
Cw52 selb20 vssd 1f
Cw53 selb21 vssd 1f
Cw54 selb22 vssd 1f
Cw55 selb23 vssd 1f
Cw56 selb24 vssd 1f
Cw57 selb25 vssd 1f
Cw58 selb26 vssd 1f
Cw59 selb27 vssd 1f
Cw60 selb28 vssd 1f
Cw61 selb29 vssd 1f
Cw62 selb30 vssd 1f
Cw63 selb31 vssd 1f
Cw64 strobe vssd 1f
Cw65 flag_p vssd 1f
Cw66 flag_n vssd 1f
Cw67 pix0 vssd 1f
Cw68 pix1 vssd 1f
Cw69 pix2 vssd 1f
Cw70 pix3 vssd 1f
Cw71 pix4 vssd 1f
Cw72 valid vssd 1f
Cw73 busy vssd 1f
Cw74 read_even vssd 1f
Cw75 read_odd vssd 1f
Cw76 pwr_en vssd 1f
Cw77 mode0 vssd 1f
Cw78 mode1 vssd 1f

.ends scan_logic
