noise: noise at the preamplifier input with pixel 16 selected, flat field
* .noise is a small-signal estimate. It covers the pixel, the mux and the preamp's gate load,
* integrated from 10 kHz (slower noise shows as offset within one scan) to 100 MHz.
.param i_ph=5e-10
.include inc/refs.sp
.include inc/flat_photo.sp
.include inc/select_pixel16.sp
vpd pd 0 0

.include inc/chain.sp
.include inc/array.sp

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
