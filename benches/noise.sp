noise: noise at the preamplifier input with pixel 16 selected, flat field
* .noise is a small-signal estimate. It covers the pixel, the mux and the preamp's gate load,
* integrated from 10 kHz (slower noise shows as offset within one scan) to 100 MHz.
.param i_ph=5e-10
.include inc/refs.sp
.include inc/flat_photo.sp
.include inc/select_pixel16.sp
vpd pd 0 0
vthr0 thr0 0 {vccd}
vthr1 thr1 0 0
vstb strobe 0 0

xbias vdd 0 iref ifol ilat pd vb_fol vb_lat vb_latp vb_bip vb_pre vb_thr bias
xarr vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 bn28 bn29 bn30 bn31 vb_fol vb_lat vb_latp vb_bip pixel_array
xmux vdd 0 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 bn28 bn29 bn30 bn31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 line_p line_n mux
xpre vdd 0 line_p line_n prp prn vb_pre pd preamp
xwin vdd 0 prp prn strobe thr0 thr1 vb_thr pd up dn window
cwlinep line_p 0 60f
cwlinen line_n 0 60f
cwup up 0 5f
cwdn dn 0 5f

* .noise needs an input source with an AC value; this one drives only a resistor, and only the
* output noise is used
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
.noise v(line_p,line_n) vnin dec 20 10k 100meg
.control
run
let vn_in_mv = noise2.onoise_total*1000
print vn_in_mv
.endc
.end
