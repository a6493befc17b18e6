* the whole macro with its logic inputs, through a real source impedance with 1 ns edges
* The deck also includes one view of scan_logic: inc/logic_cosim.sp or the synthesised netlist.
.include ../../spice/witness_edge.spice
vclk clk_src 0 pulse(0 {vccd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1.2u 0 1.201u {vccd})
rrst rst_src rst_n 1k
rstart start_src start 1k
rawake awake_src awake 1k
rdim dim_src dim 1k
vthr0 thr0 0 {vccd}
vthr1 thr1 0 0

xdut vdd 0 vccd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 iref ifol ilat clk rst_n start awake dim thr0 thr1 flag_p flag_n pix0 pix1 pix2 pix3 pix4 valid busy mode0 mode1 witness_edge
* outputs loaded as by a few kit-cell inputs
cfp flag_p 0 5f
cfn flag_n 0 5f
cp0 pix0 0 5f
cp1 pix1 0 5f
cp2 pix2 0 5f
cp3 pix3 0 5f
cp4 pix4 0 5f
cvalid valid 0 5f
cbusy busy 0 5f
cmode0 mode0 0 5f
cmode1 mode1 0 5f
