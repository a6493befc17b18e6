power: active power from every supply pin while scanning
.param i_ph=5e-8
.include inc/sequencer.sp
* awake is high from time zero, so the logic releases pd on the second clock edge after reset, at
* 2.5 us, and ends its settle count settle_cycles clocks later. The start comes half a cycle after
* that and is taken at once, so the scan runs from t_start + 2.5 us to t_start + 34.5 us.
.param t_start={settle_cycles*1u+3u} t_end={t_start+37u}
.csparam t_start={t_start}
.include inc/refs.sp
.include inc/flat_photo.sp
.include inc/macro.sp
* The RTL runs in Verilator through d_cosim, with kit buffers at transistor level on every output,
* because the synthesised netlist at transistor level took over 5 CPU-minutes a scan.
.include inc/logic_cosim.sp
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+1n} {vccd} {t_start+1u} {vccd} {t_start+1u+1n} 0)
vawake awake_src 0 {vccd}
vdim dim_src 0 0

* nodes read below
.save v(vdd) i(vdd) v(vccd) i(vccd)
.tran 10n {t_end}
.control
run
* 30 whole clock periods inside the scan, pixels 1 to 30
let p = -(v(vdd)*i(vdd) + v(vccd)*i(vccd))
let power_from = t_start + 4u
let power_to = t_start + 34u
set power_fromv = "$&power_from"
set power_tov = "$&power_to"
meas tran pavg avg p from=$power_fromv to=$power_tov
meas tran pvccd avg i(vccd) from=$power_fromv to=$power_tov
let p_uw = pavg*1e6
let logic_uw = -pvccd*v(vccd)[0]*1e6
print p_uw logic_uw
.endc
.end
