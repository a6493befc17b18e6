cycle: the whole macro from power down, started once, with the 1 MHz bench clock running
.param i_dark=5e-10 step_dir=1 step_at=16
.param t_start=3u awake_with_start=0 dim=0
.include inc/sequencer.sp
* The record ends 41 us after the settle count that dim selects, past the scan and its power down.
.param t_end={t_start + (dim > 0.5 ? dim_cycles : settle_cycles)*1u + 41u}
.include inc/refs.sp
.include inc/step_photo.sp
.include inc/macro.sp
* The RTL runs in Verilator through d_cosim, with kit buffers at transistor level on every output,
* because the synthesised netlist at transistor level took over 5 CPU-minutes a scan.
.include inc/logic_cosim.sp
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+1n} {vccd} {t_start+1u} {vccd} {t_start+1u+1n} 0)
* With awake_with_start = 1, awake rises with the start and stays high, so the analog is still
* powered after the scan.
vawake awake_src 0 pwl(0 0 {t_start} 0 {t_start+1n} {awake_with_start*vccd})
vsd sd 0 {step_dir}
rsd sd 0 1meg
vsa sa 0 {step_at}
rsa sa 0 1meg
vts ts 0 {t_start}
rts ts 0 1meg
vaw aw 0 {awake_with_start}
raw aw 0 1meg
vdim dim_src 0 {dim*vccd}
vdm dm 0 {dim}
rdm dm 0 1meg

* nodes read below
.save v(clk) v(pix0) v(pix1) v(pix2) v(pix3) v(pix4) v(valid) v(flag_p) v(flag_n) v(busy) v(mode0)
+ v(mode1) v(xdut.pd) v(xdut.strobe) v(sd) v(sa) v(ts) v(aw) v(dm)

* The macro sleeps until the start, then wakes for the settle count, scans, and powers down.
.tran 10n {t_end} 0 50n
.control
run
let pd_logic = v(xdut.pd)
let strobe_logic = v(xdut.strobe)
set wr_singlescale
set wr_vecnames
linearize clk pix0 pix1 pix2 pix3 pix4 valid flag_p flag_n busy mode0 mode1 pd_logic strobe_logic sd sa ts aw dm
wrdata cycle_logic.txt clk pix0 pix1 pix2 pix3 pix4 valid flag_p flag_n busy mode0 mode1 pd_logic strobe_logic sd sa ts aw dm
.endc
.end
