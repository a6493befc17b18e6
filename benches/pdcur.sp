pdcur: supply current in power down, in the dark, with the bench clock running
.param i_ph=0
.include inc/refs.sp
.include inc/flat_photo.sp
.include inc/macro.sp
* The logic runs as the flow's routed netlist on the kit's cells at transistor level, with its
* repair buffers and delay cells, so that its flops, clock gate and leakage draw from vccd as on
* silicon.
.include ../build/logic/scan_logic_routed.spice
vstart start_src 0 0
vawake awake_src 0 0
vdim dim_src 0 0

* Currents are averaged over ten whole clock periods from mid-phase, so no edge sits on a bound.
* At the default reltol of 1e-3 vccd read 30 % low at ff_hot and a kit flop's held state could flip
* at a clock edge. At 1e-4 the figures agree with 1e-5 within 0.5 %.
.option reltol=1e-4
* nodes read below
.save i(vdd) i(vccd) i(viref) i(vifol) i(vilat)
.tran 10n 20.5u
.control
run
meas tran ivdd avg i(vdd) from=10.25u to=20.25u
meas tran ivccd avg i(vccd) from=10.25u to=20.25u
meas tran iiref avg i(viref) from=10.25u to=20.25u
meas tran iifol avg i(vifol) from=10.25u to=20.25u
meas tran iilat avg i(vilat) from=10.25u to=20.25u

* supply pins, into the macro
let vdd_na = -ivdd*1e9
let vccd_na = -ivccd*1e9
let iref_na = iiref*1e9
let ifol_na = iifol*1e9
let ilat_na = iilat*1e9
let idd_na = vdd_na + vccd_na + iref_na + ifol_na + ilat_na
print idd_na vdd_na vccd_na iref_na ifol_na ilat_na
.endc
.end
