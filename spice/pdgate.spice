* pdgate: power down formed in vdd from the logic's enable, and the strobe held low in power down
.subckt pdgate vdd vss pwr_en strobe_in pd strobe

* pull to off
* An unpowered or floating logic output must read as power down. Four long devices in series
* take up to 2.9 uA (ff, 0 C, 1.98 V) from the logic while pwr_en is high and nothing once it is
* low. A stack of four L=20 devices left the macro's operating point unsolved at ss_cold.
XW1 pwr_en vdd w1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XW2 w1 vdd w2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XW3 w2 vdd w3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XW4 w3 vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* keeper
* Holds pwr_en low once pd is high. L=4 keeps it weaker than a kit cell's pull-up at ss, 0 C, so
* the logic can still raise pwr_en; a minimum-length keeper held it at 0.2 to 0.4 V.
XK pwr_en pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* pd and pdb
* Every gate here is L=0.5 with hvt pfets, because at L=0.15 the off devices leaked 76 nA at
* ff_hot, a sixth of the sleep budget.
XIP pd pwr_en vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.5 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XIN pd pwr_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XBP pdb pd vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.5 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XBN pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* strobe = strobe_in and pdb
* A NAND with pdb at the foot of its stack, so a strobe_in left halfway by an unpowered logic
* draws no current in power down; the StrongARM tails it drives stay off.
XNP1 strobe_n strobe_in vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.5 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XNP2 strobe_n pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.5 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XNN1 strobe_n strobe_in stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XNN2 stack pdb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XSP strobe strobe_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; the StrongARM clocks and their wire, about 25 fF
XSN strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AS=0.29 AD=0.29 PS=2.58 PD=2.58
.ends pdgate
