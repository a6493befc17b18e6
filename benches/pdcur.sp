pdcur: supply current in power down, in the dark, with the bench clock running
.param i_ph=0
.include inc/refs.sp
.include inc/flat_photo.sp
.include inc/macro.sp
vstart start_src 0 0
vpd pd_src 0 {vdd}

.tran 10n 20u
.control
run
meas tran ivdd avg i(vdd) from=10u to=20u
meas tran ivccd avg i(vccd) from=10u to=20u
let vdd_na = -ivdd*1e9
let vccd_na = -ivccd*1e9
let idd_na = vdd_na + vccd_na
print idd_na vdd_na vccd_na
.endc
.end
