space: space constant on both sides of a step, link linearity and bias headroom
.param i_dark=5e-10 step_dir=1 step_at=16
.include inc/refs.sp
.include inc/step_photo.sp
vpd pd 0 0
vsd sd 0 {step_dir}
rsd sd 0 1meg
* thermal voltage at the run's temperature
but ut 0 v=8.617e-5*(temper+273.15)
rut ut 0 1meg

xbias vdd 0 iref ifol ilat pd vb_fol vb_lat vb_latp vb_bip vb_pre vb_thr bias
xarr vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 bn28 bn29 bn30 bn31 vb_fol vb_lat vb_latp vb_bip pixel_array
cpre vb_pre 0 10f
cthr vb_thr 0 10f

* one more pixel whose link is driven from the bench: node held at its own photoreceptor level,
* node_r at an offset dl from it, and the link's current read in vlink
xlink vdd 0 phl phl nl nl nrl bpl bnl vb_fol vb_lat vb_latp vb_bip pixel
iphl phl 0 {3.16*i_dark}
cphl phl 0 0.2p
enl nl 0 phl 0 1
vdl dl 0 dc 0
bnr nrx 0 v=v(nl)+v(dl)
vlink nrx nrl dc 0

.control
op
let s = v(sd)
* network deviation from the photoreceptor, pixels 13 to 18
let e13 = v(xarr.node13)-v(ph13)
let e14 = v(xarr.node14)-v(ph14)
let e15 = v(xarr.node15)-v(ph15)
let e16 = v(xarr.node16)-v(ph16)
let e17 = v(xarr.node17)-v(ph17)
let e18 = v(xarr.node18)-v(ph18)
* s is +1 or -1, and a conditional in let always takes its first branch, so the sides are weighted
let rb = 0.5*((1+s)*e17/e16 + (1-s)*e14/e15)
let rd = 0.5*((1+s)*e14/e15 + (1-s)*e17/e16)
let l_bright = 1/sqrt(rb + 1/rb - 2)
let l_dark = 1/sqrt(rd + 1/rd - 2)
let l_min = 0.5*(l_bright+l_dark-abs(l_bright-l_dark))
let l_max = 0.5*(l_bright+l_dark+abs(l_bright-l_dark))
* headroom at the edge pixels
let g15 = v(xarr.xp15.lg)
let g16 = v(xarr.xp16.lg)
let f15 = v(xarr.xp15.ft)
let f16 = v(xarr.xp16.ft)
let b15 = v(xarr.xp15.bt)
let b16 = v(xarr.xp16.bt)
let w15 = v(vdd)-v(xarr.xp15.lw)
let w16 = v(vdd)-v(xarr.xp16.lw)
let gate_min = 0.5*(g15+g16-abs(g15-g16))
let m1 = 0.5*(f15+f16-abs(f15-f16))
let m2 = 0.5*(b15+b16-abs(b15-b16))
let m3 = 0.5*(w15+w16-abs(w15-w16))
let m12 = 0.5*(m1+m2-abs(m1-m2))
let sink_min_mv = 1000*0.5*(m12+gate_min-abs(m12-gate_min))
let top_min_mv = 1000*m3
let ut0 = v(ut)
print l_bright l_dark l_min l_max sink_min_mv top_min_mv gate_min ut0
* bipolar outputs of the whole line, for the datasheet
* The pixel index becomes this op plot's scale for wrdata. Every figure is a scalar, so none changes.
let pixel = vector(32)
let bipolar = vector(32)
let bipolar[0] = v(bp0)-v(bn0)
let bipolar[1] = v(bp1)-v(bn1)
let bipolar[2] = v(bp2)-v(bn2)
let bipolar[3] = v(bp3)-v(bn3)
let bipolar[4] = v(bp4)-v(bn4)
let bipolar[5] = v(bp5)-v(bn5)
let bipolar[6] = v(bp6)-v(bn6)
let bipolar[7] = v(bp7)-v(bn7)
let bipolar[8] = v(bp8)-v(bn8)
let bipolar[9] = v(bp9)-v(bn9)
let bipolar[10] = v(bp10)-v(bn10)
let bipolar[11] = v(bp11)-v(bn11)
let bipolar[12] = v(bp12)-v(bn12)
let bipolar[13] = v(bp13)-v(bn13)
let bipolar[14] = v(bp14)-v(bn14)
let bipolar[15] = v(bp15)-v(bn15)
let bipolar[16] = v(bp16)-v(bn16)
let bipolar[17] = v(bp17)-v(bn17)
let bipolar[18] = v(bp18)-v(bn18)
let bipolar[19] = v(bp19)-v(bn19)
let bipolar[20] = v(bp20)-v(bn20)
let bipolar[21] = v(bp21)-v(bn21)
let bipolar[22] = v(bp22)-v(bn22)
let bipolar[23] = v(bp23)-v(bn23)
let bipolar[24] = v(bp24)-v(bn24)
let bipolar[25] = v(bp25)-v(bn25)
let bipolar[26] = v(bp26)-v(bn26)
let bipolar[27] = v(bp27)-v(bn27)
let bipolar[28] = v(bp28)-v(bn28)
let bipolar[29] = v(bp29)-v(bn29)
let bipolar[30] = v(bp30)-v(bn30)
let bipolar[31] = v(bp31)-v(bn31)
setscale pixel
set wr_singlescale
set wr_vecnames
wrdata space_line.txt bipolar
* link current at +/-3 UT and +/-1 mV, one operating point each
* Separate points rather than a dc sweep, because every point solves the whole array again.
* Each op makes a new plot, so values cross between them as shell variables.
let x3 = 3*ut0
let xn3 = -x3
set x3v = "$&x3"
set xn3v = "$&xn3"
alter vdl dc = $x3v
op
let ilink = i(vlink)
set ipv = "$&ilink"
alter vdl dc = $xn3v
op
let ilink = i(vlink)
set inv = "$&ilink"
alter vdl dc = 0.001
op
let ilink = i(vlink)
set i1v = "$&ilink"
alter vdl dc = -0.001
op
let ilink = i(vlink)
set in1v = "$&ilink"
let ip = $ipv
let in = $inv
let i1 = $i1v
let in1 = $in1v
let x3 = $x3v
let g0 = (i1-in1)/0.002
let ratio_pos = ip/(g0*x3)
let ratio_neg = -in/(g0*x3)
let link_ratio_min = 0.5*(ratio_pos+ratio_neg-abs(ratio_pos-ratio_neg))
print ip in g0
print ratio_pos ratio_neg link_ratio_min
.endc
.end
