noise: noise at the preamplifier input with pixel 16 selected, flat field
* .noise is a small-signal estimate. It covers the pixel, the mux and the preamp's gate load,
* integrated from 10 kHz (slower noise shows as offset within one scan) to 100 MHz.
.param i_ph=5e-10
.include inc/refs.sp
.include inc/flat_photo.sp
.include inc/select_pixel16.sp
vpd pd 0 0

.include inc/chain.sp
xarr vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 bn28 bn29 bn30 bn31 vb_fol vb_lat vb_latp vb_bip pixel_array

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
