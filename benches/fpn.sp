fpn: flat field, every pixel read at the preamplifier input in one run
.param i_ph=5e-10
.param t0=1u t_slot=1u t_join=1u
.include inc/refs.sp
.include inc/flat_photo.sp
.include inc/select_all.sp
vpd pd 0 0

.include inc/chain.sp
.include inc/array.sp

* nodes read below
.save v(line_p) v(line_n)
.tran 20n {t0+32*t_slot}
.control
run
let vin = v(line_p)-v(line_n)
linearize vin
set wr_singlescale
set wr_vecnames
wrdata fpn_line.txt vin
.endc
.end
