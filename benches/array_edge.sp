array_edge: drawn array alone, 10:1 step between pixels 15 and 16
.param i_dark=5e-10 step_dir=1 step_at=16
.include inc/refs.sp
.include inc/step_photo.sp
* step direction as a node, for the control block
vsd sd 0 {step_dir}
rsd sd 0 1meg

* bench bias lines
* The drawn array is judged alone, so its four lines come from copies of the bias block's reference
* diodes in the bench, fed by the bench references and with no power-down switches.
xrf ifol ifol 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 m=40 AS=0.29 AD=0.29 PS=2.58 PD=2.58
vjfol ifol vb_fol 0
xrl ilat ilat 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 m=40 AS=0.29 AD=0.29 PS=2.58 PD=2.58
vjlat ilat vb_lat 0
xnlp vb_latp vb_lat 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 m=30 AS=0.29 AD=0.29 PS=2.58 PD=2.58
xrlp vb_latp vb_latp vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=4 m=10 AS=0.435 AD=0.435 PS=3.58 PD=3.58
xrb iref iref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4 AS=1.45 AD=1.45 PS=10.58 PD=10.58
vjbip iref vb_bip 0
.include inc/array.sp
.control
op
let d14 = v(bp14)-v(bn14)
let d15 = v(bp15)-v(bn15)
let d16 = v(bp16)-v(bn16)
let d17 = v(bp17)-v(bn17)
let a = v(sd)*d16*1000
let b = -v(sd)*d15*1000
let peak_mv = 0.5*(a+b-abs(a-b))
print peak_mv
print d14 d15 d16 d17
.endc
.end
