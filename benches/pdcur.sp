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

* Currents are averaged over four whole clock periods from mid-phase, so no edge sits on a bound.
* Reset ends at 1.2 us and nothing but the clock moves after it: at ff_hot the vdd and ilat currents
* stood still to five digits from 2.25 us on, and the two halves of the window agreed to 0.001 %
* (one run by hand on the tree of 5cc7239, extracted array). In signoff sim at ff_hot the rows read
* 444.48, 473.57 (pins 10% high) and 325.85 nA (vccd off) here, against 444.3, 473.4 and 325.8 nA
* over ten periods from 10.25 us. A run took 2.5 to 5.5 minutes there, three at once; the 20.5 us record
* took 18.5 minutes in a CI run that shared the machine.
* At the default reltol of 1e-3 vccd read 30 % low at ff_hot and a kit flop's held state could flip
* at a clock edge. At 1e-4 the figures agree with 1e-5 within 0.5 %.
.option reltol=1e-4
* nodes read below
.save i(vdd) i(vccd) i(viref) i(vifol) i(vilat)
.param avg_from=4.25u avg_to=8.25u
.csparam avg_from={avg_from} avg_to={avg_to}
.tran 10n {avg_to+0.25u}
.control
run
set fromv = "$&avg_from"
set tov = "$&avg_to"
meas tran ivdd avg i(vdd) from=$fromv to=$tov
meas tran ivccd avg i(vccd) from=$fromv to=$tov
meas tran iiref avg i(viref) from=$fromv to=$tov
meas tran iifol avg i(vifol) from=$fromv to=$tov
meas tran iilat avg i(vilat) from=$fromv to=$tov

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
