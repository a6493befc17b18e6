# Pixel bias lines too slow to wake

**Failure.** The first `wake` run at tt (schematic, 1 nA flat field) never settled: 145 us after
power-down release the bipolar outputs still drifted by 3 mV in the last 15 us of the record, and
the post refused the record. The follower line `vb_fol` needed 55 us to reach its level and the link
lines `vb_lat` and `vb_latp` were still moving at 150 us. Each line was charged by its own reference
current alone (10 nA and 3.5 nA) while carrying 34 pixel gates of 8 um^2 to 24 um^2 each, some
2.4 pF.

**Fix.** The references now run at ten times the pixel currents (`ifol` 100 nA, `ilat` 35 nA) into
banks of ten unit devices, and the pixel's tail, sink and top source shrank to one unit each (1 um^2
and 6 um^2), so each line carries about a fifth of the capacitance and charges ten times faster.
The same run then settled in 15.8 us against the 50 us limit.
