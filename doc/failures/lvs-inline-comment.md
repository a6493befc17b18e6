# Sizes read from a comment

**Failure.** The first LVS of the drawn array matched every net but reported property errors on
XMT in all 34 pixels: the schematic's device was read as W=3 L=8 while the layout and the
simulation have W=1.5 L=4. ngspice ends a line at `;`, but netgen does not, so it read the sizes
written in XMT's comment ("W=3 L=8 gave the same L") after the real ones.

**Fix.** The comments beside the pixel's devices give sizes without `=` ("3/8 um", "a W/L of 4").
`signoff run signoff/pixel_array.toml --only lvs` then matched 680 devices and 102 ports.
