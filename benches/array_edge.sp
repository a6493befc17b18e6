array_edge: drawn array alone, 10:1 step between pixels 15 and 16
* bench references and photodiodes
.param i_dark=5e-10 step_dir=1
.param i_fol=100n i_lat=35n i_ref=1u
vdd vdd 0 {vdd}
* step direction as a node, for the control block
vsd sd 0 {step_dir}
rsd sd 0 1meg
vbench vbench 0 {vdd}
iref vbench iref {i_ref}
ifol vbench ifol {i_fol}
ilat vbench ilat {i_lat}
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 iref ifol ilat pd vb_fol vb_lat vb_latp vb_bip vb_pre vb_thr bias
* preamp gate lines stand in as the array's only bias load here
cpre vb_pre 0 10f
cthr vb_thr 0 10f
iph0 ph0 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph0 ph0 0 0.2p
iph1 ph1 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph1 ph1 0 0.2p
iph2 ph2 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph2 ph2 0 0.2p
iph3 ph3 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph3 ph3 0 0.2p
iph4 ph4 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph4 ph4 0 0.2p
iph5 ph5 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph5 ph5 0 0.2p
iph6 ph6 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph6 ph6 0 0.2p
iph7 ph7 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph7 ph7 0 0.2p
iph8 ph8 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph8 ph8 0 0.2p
iph9 ph9 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph9 ph9 0 0.2p
iph10 ph10 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph10 ph10 0 0.2p
iph11 ph11 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph11 ph11 0 0.2p
iph12 ph12 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph12 ph12 0 0.2p
iph13 ph13 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph13 ph13 0 0.2p
iph14 ph14 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph14 ph14 0 0.2p
iph15 ph15 0 {step_dir > 0 ? i_dark : 10*i_dark}
cph15 ph15 0 0.2p
iph16 ph16 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph16 ph16 0 0.2p
iph17 ph17 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph17 ph17 0 0.2p
iph18 ph18 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph18 ph18 0 0.2p
iph19 ph19 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph19 ph19 0 0.2p
iph20 ph20 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph20 ph20 0 0.2p
iph21 ph21 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph21 ph21 0 0.2p
iph22 ph22 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph22 ph22 0 0.2p
iph23 ph23 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph23 ph23 0 0.2p
iph24 ph24 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph24 ph24 0 0.2p
iph25 ph25 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph25 ph25 0 0.2p
iph26 ph26 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph26 ph26 0 0.2p
iph27 ph27 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph27 ph27 0 0.2p
iph28 ph28 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph28 ph28 0 0.2p
iph29 ph29 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph29 ph29 0 0.2p
iph30 ph30 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph30 ph30 0 0.2p
iph31 ph31 0 {step_dir > 0 ? 10*i_dark : i_dark}
cph31 ph31 0 0.2p
xarr vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 bn28 bn29 bn30 bn31 vb_fol vb_lat vb_latp vb_bip pixel_array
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
