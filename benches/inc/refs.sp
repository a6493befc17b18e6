* supplies and bench references
* The references come from a bench supply of their own, so the macro's supply pins carry only the macro.
.param i_ref=1u i_fol=100n i_lat=35n
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vbench vbench 0 {vdd}
iref vbench iref {i_ref}
ifol vbench ifol {i_fol}
ilat vbench ilat {i_lat}
