power: active power from every supply pin while scanning
.param i_ph=5e-8
.param t_start=3u
.include inc/refs.sp
.include inc/flat_photo.sp
.include inc/macro.sp
* The RTL runs in Verilator through d_cosim, with kit buffers at transistor level on every output,
* because the synthesised netlist at transistor level took over 5 CPU-minutes a scan.
.include inc/logic_cosim.sp
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+1n} {vccd} {t_start+1u} {vccd} {t_start+1u+1n} 0)
vawake awake_src 0 {vccd}

.tran 10n 40u
.control
run
let p = -(v(vdd)*i(vdd) + v(vccd)*i(vccd))
meas tran pavg avg p from=7u to=37u
meas tran pvccd avg i(vccd) from=7u to=37u
let p_uw = pavg*1e6
let logic_uw = -pvccd*v(vccd)[0]*1e6
print p_uw logic_uw
.endc
.end
