edge: array, bias, mux and preamp, loaded by the window, bench selects on pixels 14 to 17
.param i_dark=5e-10 step_dir=1
.param t0=1u t_slot=2u t_strobe=0.5u
.include inc/refs.sp
.include inc/step_photo.sp
.include inc/select_edge.sp
vpd pd 0 0
vsd sd 0 {step_dir}
rsd sd 0 1meg

.include inc/chain.sp
xarr vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 bn28 bn29 bn30 bn31 vb_fol vb_lat vb_latp vb_bip pixel_array

.tran 10n {t0+4*t_slot}
.control
run
* slots of t_slot = 2 us from t0 = 1 us, read at t_strobe = 0.5 us and just before the slot ends
let vin = v(line_p)-v(line_n)
meas tran p14 find vin at=1.5u
meas tran p15 find vin at=3.5u
meas tran p16 find vin at=5.5u
meas tran p17 find vin at=7.5u
meas tran q15 find vin at=4.99u
meas tran q16 find vin at=6.99u
let s = v(sd)[0]
let a = s*p16*1000
let b = -s*p15*1000
let peak_mv = 0.5*(a+b-abs(a-b))
let r1 = abs(p17/p16)
let r2 = abs(p14/p15)
let next_ratio = 0.5*(r1+r2+abs(r1-r2))
let settle_mv = 1000*0.5*(abs(p15-q15)+abs(p16-q16)+abs(abs(p15-q15)-abs(p16-q16)))
print peak_mv next_ratio settle_mv
print p14 p15 p16 p17
.endc
.end
