# Power-down gate leaking and not solving

**Failure.** The first `pdgate` used minimum-length gates (L=0.15, standard-Vt pfets) and a pull to
off of four W=0.42 L=20 nfets in series. The sleep current at ff_hot rose from 440.7 nA to 518.8 nA
(`signoff sim signoff/witness-edge.toml pdcur --corner ff_hot`, extracted array, routed logic).
Splitting vdd by block in a copy of that deck put 75.6 nA in `pdgate` alone, and the same figure
came from the block by itself at ff, 70 C, 1.98 V. At ss_cold the `cycle` bench then stopped at its
operating point ("timestep too small" after gmin and source stepping). Copies of that deck with
the pull removed, or made of four L=8 devices, solved in about a minute, while copies with the
L=20 stack had not solved after three minutes.

**Cause.** Off-state leakage of short standard-Vt devices at ff, 70 C, about 4 um of off width in
the gate's inverters and NAND. The long-channel stack gave Newton no useful start at ss, 0 C.

**Fix.** Every gate of `pdgate` is L=0.5, with hvt pfets, which leaves 0.013 nA at ff, 70 C
in a deck of the block alone. The pull is four W=0.42 L=8 nfets in series, 2.9 uA at ff, 0 C,
1.98 V while the logic holds `pwr_en` high. `pdcur` at ff_hot then read 444.3 nA (vdd 185.3,
vccd 118.5, `ilat` 140.6 nA), the `cycle` bench at ss_cold read 0 failures, and `pdcur` with vccd
at 0 V read 325.8 nA (the same deck with `--at vccd=0`), against 25,814 nA with pd from a kit cell
on vccd. These are single `signoff sim` points on the tree of commit 5cc7239.
