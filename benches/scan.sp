scan: the whole macro, one scan of 32 pixels on the 1 MHz bench clock
.param i_dark=5e-10 step_dir=1 step_at=16
.include inc/sequencer.sp
* awake is high from time zero, so the logic releases pd on the second clock edge after reset, at
* 2.5 us, and ends its settle count settle_cycles clocks later. The start comes half a cycle after
* that and is taken at once, so the scan runs from t_start + 2.5 us to t_start + 34.5 us.
.param t_start={settle_cycles*1u+3u} t_end={t_start+37u}
.csparam t_start={t_start}
.include inc/refs.sp
.include inc/step_photo.sp
.include inc/macro.sp
* The RTL runs in Verilator through d_cosim, with kit buffers at transistor level on every output,
* because the synthesised netlist at transistor level took over 5 CPU-minutes a scan.
.include inc/logic_cosim.sp
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+1n} {vccd} {t_start+1u} {vccd} {t_start+1u+1n} 0)
vawake awake_src 0 {vccd}
vdim dim_src 0 0

* dim lines start awake
* Under 0.5 nA a user holds dim high or keeps the line awake far longer than its wake, so the
* record starts from the powered line's operating point at the same light: pd is held low for the
* initial solution alone, and the logic then runs from reset with awake high as at every other
* light. The 2.5 us of pd that reset asserts kick the outputs, which settle well inside the count:
* at ss_cold, 50 pA step up (extracted array), they were within 0.04 mV at the start of where they
* stood with the start 300 us later. From 0.5 nA up, pd is high in the initial solution as reset
* holds it, and the line wakes from power down with the short count. The point is solved in this
* run, so no other run's result is read, and a 4 ms wake with dim high would not fit in CI.
.ic v(xdut.pd)={i_dark < 5e-10 ? 0 : vccd}

vsd sd 0 {step_dir}
rsd sd 0 1meg
vsa sa 0 {step_at}
rsa sa 0 1meg

* nodes read below
.save v(clk) v(pix0) v(pix1) v(pix2) v(pix3) v(pix4) v(valid) v(flag_p) v(flag_n) v(busy) v(sd) v(sa)
+ v(xdut.line_p) v(xdut.line_n)

* Steps up to 50 ns between the clock edges: against 10 ns the latch inputs at every strobe moved
* by under 0.1 mV at tt, with 40% fewer time points.
.tran 10n {t_end} 0 50n
.control
run
* mean of the readout line over the 32 cycles of the scan, an analog figure beside the flag count,
* which mismatch moves
let vline = v(xdut.line_p)-v(xdut.line_n)
let line_from = t_start + 2.5u
let line_to = t_start + 34.5u
set line_fromv = "$&line_from"
set line_tov = "$&line_to"
meas tran line_mean avg vline from=$line_fromv to=$line_tov
let line_mean_mv = 1000*line_mean
print line_mean_mv
set wr_singlescale
set wr_vecnames
linearize clk pix0 pix1 pix2 pix3 pix4 valid flag_p flag_n busy sd sa
wrdata scan_logic.txt clk pix0 pix1 pix2 pix3 pix4 valid flag_p flag_n busy sd sa
.endc
.end
