# Readout line lost to a kit parameter name

**Failure.** The first `edge` run at tt read 0 mV on every pixel, and ngspice reported a singular
matrix at node `rdn` with gmin and source stepping failing. The kit's rescap corner files (for
example `res_typical__cap_typical.spice`) define `.param rdp` and `.param rdn`, and ngspice's
parameter substitution turned the bench's top-level nets of those names into the numbers, so the
mux drove a node that nothing else touched.

**Fix.** The readout line's nets in the top level and in every bench are named `line_p` and
`line_n`. The blocks keep their port names `rdp` and `rdn`, which are local to each subcircuit and
were not affected in the same runs.
