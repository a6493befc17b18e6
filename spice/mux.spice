* readout multiplexer
.subckt mux vdd vss bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17
+ bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bn0 bn1 bn2 bn3 bn4 bn5 bn6
+ bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26
+ bn27 bn28 bn29 bn30 bn31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29
+ sel30 sel31 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12
+ selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26
+ selb27 selb28 selb29 selb30 selb31 read_even read_odd rdp rdn

* An instance of this cell must not name its line nets rdp or rdn. On an instance line of more
* than about 100 nodes ngspice substitutes the PDK's global .param rdp and rdn for such node names,
* which silently disconnects the line.

* Even pixels share one half-line and odd pixels the other. The logic joins pixel k+1 to its half
* while pixel k is read from the other, so each pixel output has a whole cycle to pull its half-line
* from pixel k-1's level. On the single line the line's own charge from the pixel before was still
* 1.8 mV (tt) and 1.9 mV (ff_hot) in the next pixel's reading at the strobe, with a 5 nA step.

* half-lines
* Each runs the array's length, as the single line did.
cweven_p even_p vss 60f
cweven_n even_n vss 60f
cwodd_p odd_p vss 60f
cwodd_n odd_n vss 60f

* read switches
* Minimum size, because their charge lands on the preamp's gates at each rising edge. They sit
* beside the preamp, so only its gates and a short stub are left over from the pixel before.
XREP even_p read_even rdp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XRPEP even_p read_odd rdp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XREN even_n read_even rdn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XRPEN even_n read_odd rdn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XROP odd_p read_odd rdp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XRPOP odd_p read_even rdp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XRON odd_n read_odd rdn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XRPON odd_n read_even rdn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* pixel 0
XNP0 bp0 sel0 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; minimum size: each gate adds 0.3 fF to the line
XPP0 bp0 selb0 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; minimum size: carries the pass, 1.35 V of Vsg at 1.8 V
XNN0 bn0 sel0 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XNP0
XPN0 bn0 selb0 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XPP0

* pixels 1 to 31, as pixel 0, odd ones on the odd half-line
XNP1 bp1 sel1 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP1 bp1 selb1 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN1 bn1 sel1 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN1 bn1 selb1 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP2 bp2 sel2 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP2 bp2 selb2 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN2 bn2 sel2 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN2 bn2 selb2 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP3 bp3 sel3 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP3 bp3 selb3 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN3 bn3 sel3 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN3 bn3 selb3 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP4 bp4 sel4 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP4 bp4 selb4 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN4 bn4 sel4 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN4 bn4 selb4 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP5 bp5 sel5 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP5 bp5 selb5 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN5 bn5 sel5 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN5 bn5 selb5 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP6 bp6 sel6 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP6 bp6 selb6 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN6 bn6 sel6 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN6 bn6 selb6 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP7 bp7 sel7 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP7 bp7 selb7 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN7 bn7 sel7 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN7 bn7 selb7 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP8 bp8 sel8 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP8 bp8 selb8 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN8 bn8 sel8 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN8 bn8 selb8 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP9 bp9 sel9 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP9 bp9 selb9 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN9 bn9 sel9 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN9 bn9 selb9 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP10 bp10 sel10 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP10 bp10 selb10 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN10 bn10 sel10 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN10 bn10 selb10 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP11 bp11 sel11 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP11 bp11 selb11 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN11 bn11 sel11 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN11 bn11 selb11 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP12 bp12 sel12 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP12 bp12 selb12 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN12 bn12 sel12 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN12 bn12 selb12 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP13 bp13 sel13 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP13 bp13 selb13 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN13 bn13 sel13 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN13 bn13 selb13 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP14 bp14 sel14 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP14 bp14 selb14 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN14 bn14 sel14 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN14 bn14 selb14 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP15 bp15 sel15 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP15 bp15 selb15 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN15 bn15 sel15 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN15 bn15 selb15 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP16 bp16 sel16 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP16 bp16 selb16 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN16 bn16 sel16 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN16 bn16 selb16 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP17 bp17 sel17 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP17 bp17 selb17 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN17 bn17 sel17 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN17 bn17 selb17 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP18 bp18 sel18 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP18 bp18 selb18 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN18 bn18 sel18 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN18 bn18 selb18 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP19 bp19 sel19 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP19 bp19 selb19 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN19 bn19 sel19 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN19 bn19 selb19 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP20 bp20 sel20 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP20 bp20 selb20 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN20 bn20 sel20 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN20 bn20 selb20 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP21 bp21 sel21 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP21 bp21 selb21 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN21 bn21 sel21 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN21 bn21 selb21 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP22 bp22 sel22 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP22 bp22 selb22 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN22 bn22 sel22 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN22 bn22 selb22 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP23 bp23 sel23 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP23 bp23 selb23 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN23 bn23 sel23 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN23 bn23 selb23 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP24 bp24 sel24 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP24 bp24 selb24 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN24 bn24 sel24 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN24 bn24 selb24 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP25 bp25 sel25 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP25 bp25 selb25 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN25 bn25 sel25 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN25 bn25 selb25 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP26 bp26 sel26 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP26 bp26 selb26 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN26 bn26 sel26 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN26 bn26 selb26 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP27 bp27 sel27 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP27 bp27 selb27 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN27 bn27 sel27 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN27 bn27 selb27 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP28 bp28 sel28 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP28 bp28 selb28 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN28 bn28 sel28 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN28 bn28 selb28 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP29 bp29 sel29 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP29 bp29 selb29 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN29 bn29 sel29 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN29 bn29 selb29 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP30 bp30 sel30 even_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP30 bp30 selb30 even_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN30 bn30 sel30 even_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN30 bn30 selb30 even_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNP31 bp31 sel31 odd_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPP31 bp31 selb31 odd_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XNN31 bn31 sel31 odd_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XPN31 bn31 selb31 odd_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
.ends
