stability: pixel 16's follower loop inside the loaded array
* The loop is opened at pixel 16's feedback input: DC through a 1 GH choke from its output, AC
* injected through 1 F, so T = -v(node16)/v(fb_open) with the network and bipolar cell on the output.
.param i_ph=5e-9
.include inc/refs.sp
.include inc/flat_photo.sp
.include inc/select_pixel16.sp
vpd pd 0 0
lbreak node16 fb_open 1g
cbreak fb_open inj 1
vinj inj 0 dc 0 ac 1

.include inc/chain.sp
.include inc/line_open16.sp

.ac dec 50 100 1g
.control
run
let t = -v(node16)/v(fb_open)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let t_dc = tmag[0]
let t_peak = vecmax(tmag)
print t_dc t_peak
meas ac f_unity when tmag=1 fall=1
meas ac ph_unity find tph at=f_unity
let pm_deg = 180 + ph_unity
print pm_deg f_unity
.endc
.end
