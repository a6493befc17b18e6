# Photoreceptor diodes out of headroom with standard-Vt pfets

The photoreceptor stacks two diode-connected pfets, and the plan asks for Vph >= 0.8 V at 50 nA,
ss, 0 C, 1.62 V, so each diode may drop at most 0.41 V.

**Failure.** A single sky130_fd_pr__pfet_01v8 diode (W = 20 um, L = 1 um, well tied to its source)
dropped 0.87 V at 50 nA at ss, 0 C, and 0.80 V at tt, 27 C (plain ngspice `.op` runs on the
combined models). Two of them leave nothing for the follower and the bipolar pair at 1.62 V. No
width reaches 0.41 V, since the diode already sits near 67 mV a decade in weak inversion.

**Fix.** The photoreceptor, the follower, the link's mean follower and the bipolar loads use
sky130_fd_pr__pfet_01v8_lvt, the low-Vt 1.8 V pfet of the same family, which dropped 0.42 V in the
same run. The pixel's pfets are W/L = 2 (6 um by 3 um), which keeps a 50 pA photocurrent at tt
above 3 UT of Vsg. The price is the dim end at ss: Vph at 50 nA, ss, 0 C, 1.62 V is about 0.6 V
rather than 0.8 V, which is why the pixel's nMOS pairs are lvt as well.
