* supplies and bench references
* Each reference is a pfet mirror from a bench supply of its own, so a pin that the macro opens in
* power down rises to that supply and draws nothing. The pin currents are read in viref, vifol, vilat.
.param i_ref=1u i_fol=400n i_lat=140n
* tolerance points: ref_level scales all three pins, ref_ratio scales ilat over ifol
.param ref_level=1 ref_ratio=1
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vbench vbench 0 {vdd}

iset_ref rset_ref 0 {i_ref*ref_level}
xdref rset_ref rset_ref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xoref oref rset_ref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
viref oref iref 0

iset_fol rset_fol 0 {i_fol*ref_level/sqrt(ref_ratio)}
xdfol rset_fol rset_fol vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xofol ofol rset_fol vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
vifol ofol ifol 0

iset_lat rset_lat 0 {i_lat*ref_level*sqrt(ref_ratio)}
xdlat rset_lat rset_lat vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xolat olat rset_lat vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
vilat olat ilat 0
