# Tap strip implant level with the strip

**Failure.** In the wells on pmid, lw and lx the group ends with a device, so the tap strip beside
it ended level with that device's diffusion, and the strip's nsdm ended level with the strip. The
kit's rule nsd.5a asks for 0.125 um of nsdm around every diffusion and tap, and the array broke
it at 102 places, the top of each of these three strips in all 34 cells. `signoff run
signoff/pixel_array.toml` passed its DRC with them in place.

**Fix.** The strip's implant reaches 0.3 um past both ends of the strip. `tests/test_layout.py`
checks the implants' enclosure of every diff and tap, and finds the 102 places in the old drawing.
The extracted netlist of the array is the same file as before, byte for byte.
