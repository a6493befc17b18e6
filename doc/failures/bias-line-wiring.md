# Bias lines loaded by their own tracks

**Failure.** In the first drawing every bias line crossed the array on a met3 row at the bottom and
ran up to its device on a met2 track through every pixel. `signoff extract signoff/pixel_array.toml`
gave 0.75 pF on `vb_fol`, 0.75 pF on `vb_lat`, 0.96 pF on `vb_latp` and 0.42 pF on `vb_bip`, against
the 100 fF that the schematic's top level had estimated for each. The flat-field wake on the
extracted array (`wake` at 1 nA, in the clean run of `signoff run signoff/witness-edge.toml --only
faults` at commit 3827d71) took 69.3 us at ss_cold and 67.5 us at ff_hot, against 49.3 and 63.6 us on
the schematic.

**Fix.** Each bias line now crosses the array on met3 just above the one device it feeds, so its
track is a few um long: about 0.23 pF a line. With the follower keeper as well, the flat field took
57.5 us at ss_cold, 55.4 us at tt and 50.5 us at ff_hot (`signoff sim signoff/witness-edge.toml wake
--corner ss_cold,tt,ff_hot --at i_ph=1e-9 --samples 0`, extracted array). The rest of the gap to the
schematic is the wells and wiring on `pmid`, `lw` and `lx`, which the schematic leaves out, and
`wake_time` stays on `signoff/pending`.
