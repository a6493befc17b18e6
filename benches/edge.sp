edge: array, bias, mux, preamp and window, bench selects on pixels 14 to 17, then the latches' trip points
.param i_dark=5e-10 step_dir=1 step_at=16
.param t0=1u t_slot=2u t_strobe=0.5u t_join=1u
.include inc/refs.sp
.include inc/step_photo.sp
.include inc/select_edge.sp
vpd pd 0 0
vsd sd 0 {step_dir}
rsd sd 0 1meg

* trip-point sweep
* After the four slots no pixel is selected, and bench transmission gates drive the readout line
* with a differential ramp about the pixels' own output common mode, 1.4 UT to 3.0 UT and then
* -2.12 UT to -3.3 UT, in 0.04 UT per strobe. The first strobe that sets up (or dn) gives that
* latch's trip point through the same preamp and window that read the pixels. The latches need
* strobes below their trip point before they read it: a sweep of up from 2.12 UT set up at 58.5 mV
* against 67.8 mV at tt (5 nA, step up), so up starts at 1.4 UT, and dn, which up's 40 strobes have
* already cleared, reads the same 67.8 mV from 2.12 UT. The trip points lie at 2.46 to 2.86 UT at
* the corners and crossings.
.param t_trip=9.5u t_period=150n t_strobe_high=40n steps=40 steps_dn=30
.param t_strobe_on={t_trip} t_turn={t_trip+steps*t_period} t_stop={t_turn+steps_dn*t_period}
.param a_start=1.4 a_start_dn=2.12 a_step=0.04
.csparam t_trip={t_trip} t_turn={t_turn} t_period={t_period} a_step={a_step}
but ut 0 v=8.617e-5*(temper+273.15)
rut ut 0 1meg
bcm cm 0 v=0.5*(v(bp0)+v(bn0))
bvd vd 0 v=v(ut)*(time < t_turn ? (a_start + a_step*(time-t_trip)/t_period) : -(a_start_dn + a_step*(time-t_turn)/t_period))
btp trip_p 0 v=v(cm)+0.5*v(vd)
btn trip_n 0 v=v(cm)-0.5*v(vd)
vten ten 0 pwl(0 0 {t_trip-0.3u} 0 {t_trip-0.3u+2n} {vccd})
vtenb tenb 0 pwl(0 {vccd} {t_trip-0.3u} {vccd} {t_trip-0.3u+2n} 0)
xtgpn trip_p ten line_p 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
xtgpp trip_p tenb line_p vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
xtgnn trip_n ten line_n 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
xtgnp trip_n tenb line_n vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58

.include inc/chain_strobed.sp
.include inc/array.sp

* nodes read below
.save v(line_p) v(line_n) v(sd) v(up) v(dn) v(vd) v(ut) v(vccd)
.tran 10n {t_stop}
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

* trip points, each the midpoint between the last strobe that missed and the first that set
* the latch, after the first strobe has cleared whatever state the latch held
let half = v(vccd)[0]/2
set halfv = "$&half"
let td_up = t_trip + 0.1u
let td_dn = t_turn + 0.1u
set td_upv = "$&td_up"
set td_dnv = "$&td_dn"
meas tran t_up when v(up)=$halfv rise=1 td=$td_upv
meas tran t_dn when v(dn)=$halfv rise=1 td=$td_dnv
set t_upv = "$&t_up"
set t_dnv = "$&t_dn"
meas tran vd_up find v(vd) at=$t_upv
meas tran vd_dn find v(vd) at=$t_dnv
let ut0 = v(ut)[0]
let vt_up_mv = 1000*(vd_up - 0.5*a_step*ut0)
let vt_dn_mv = -1000*(vd_dn + 0.5*a_step*ut0)

* margins of the edge pixels over their latch, and of the latches over the next pixels
* s is +1 or -1, and a conditional in let always takes its first branch, so the sides are weighted
let pos_edge = 0.5*((1+s)*p16 + (1-s)*p15)
let neg_edge = 0.5*((1+s)*p15 + (1-s)*p16)
let pos_next = 0.5*((1+s)*p17 + (1-s)*p14)
let neg_next = 0.5*((1+s)*p14 + (1-s)*p17)
let me_up = 1000*pos_edge - vt_up_mv
let me_dn = -1000*neg_edge - vt_dn_mv
let margin_edge_mv = 0.5*(me_up+me_dn-abs(me_up-me_dn))
let vt_min = 0.5*(vt_up_mv+vt_dn_mv-abs(vt_up_mv-vt_dn_mv))
let next_max = 1000*0.5*(abs(pos_next)+abs(neg_next)+abs(abs(pos_next)-abs(neg_next)))
let margin_next_mv = vt_min - next_max
* A latch that sets at the first strobe read has no strobe below it that missed, so its trip point
* lies below the sweep and no margin is printed, which fails the run.
let lim_up = td_up + t_period
let lim_dn = td_dn + t_period
let below = (t_up lt lim_up) + (t_dn lt lim_dn)
if below > 0.5
  echo "edge: a latch set at the first strobe read, below the sweep; no margin is printed"
else
  print vt_up_mv vt_dn_mv margin_edge_mv margin_next_mv
end
.endc
.end
