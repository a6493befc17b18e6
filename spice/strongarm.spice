* clocked comparator
.subckt strongarm vdd vss clk inp inn refp refn outp outn

* clocked tail
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; weak tail keeps the input pairs saturated while the outputs fall

* signal and reference pairs
XMSP midp inp tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; WL 1 um2, 3.4 mV sigma(Vt), 0.5 mV at the preamp input
XMRN midp refn tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; as XMSP
XMSN midn inn tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; as XMSP
XMRP midn refp tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; as XMSP

* cross-coupled latch
XMLNP outp outn midp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; short channel for regeneration speed
XMLNN outn outp midn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XMLNP
XMLPP outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XMLNP
XMLPN outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XMLNP

* precharge
XMCP outp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; restores the outputs well inside the 0.5 us low phase
XMCN outn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XMCP
XMCMP midp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XMCP
XMCMN midn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XMCP
.ends
