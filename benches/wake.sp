wake: power-down release to settled bipolar outputs, flat field or a 10:1 step
* A flat field (step_dir 0) lets the outputs settle with the links still off, since the links carry
* nothing there. A step needs the links on, so wake_step runs steps beside an end and mid-line.
.param i_ph=1e-9 i_dark={i_ph} step_dir=0 step_at=16
.param t_release=5u t_end=300u
.include inc/refs.sp
.include inc/step_photo.sp
.include inc/select_pixel0.sp
vpd pd_src 0 dc {vdd} pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
rpd pd_src pd 1k

.include inc/chain.sp
.include inc/array.sp

* nodes read below
.save v(bp0) v(bn0) v(bp1) v(bn1) v(bp2) v(bn2) v(bp3) v(bn3) v(bp4) v(bn4) v(bp5) v(bn5) v(bp6) v(bn6) v(bp7) v(bn7)
+ v(bp8) v(bn8) v(bp9) v(bn9) v(bp10) v(bn10) v(bp11) v(bn11) v(bp12) v(bn12) v(bp13) v(bn13) v(bp14) v(bn14) v(bp15) v(bn15)
+ v(bp16) v(bn16) v(bp17) v(bn17) v(bp18) v(bn18) v(bp19) v(bn19) v(bp20) v(bn20) v(bp21) v(bn21) v(bp22) v(bn22) v(bp23) v(bn23)
+ v(bp24) v(bn24) v(bp25) v(bn25) v(bp26) v(bn26) v(bp27) v(bn27) v(bp28) v(bn28) v(bp29) v(bn29) v(bp30) v(bn30) v(bp31) v(bn31)
.tran 50n {t_end} 0 200n
.control
run
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let d$k = v(bp$k)-v(bn$k)
end
linearize d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
set wr_singlescale
set wr_vecnames
wrdata wake_outputs.txt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31

* final values
* The powered line's operating point at the same light, because a slow tail still moves the
* record's own last sample by millivolts.
alter vpd dc=0
op
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let d$k = v(bp$k)-v(bn$k)
end
wrdata wake_final.txt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
.endc
.end
