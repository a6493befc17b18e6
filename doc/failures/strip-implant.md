# Tap strip implant level with the strip

**Failure.** In the wells on pmid, lw and lx the group ends with a device, so the tap strip beside
it ended level with that device's diffusion, and the strip's nsdm ended level with the strip. The
kit's rule nsd.5a asks for 0.125 um of nsdm around every diffusion and tap, and the array broke
it at 102 places, the top of each of these three strips in all 34 cells. The `signoff run
signoff/pixel_array.toml` of the CI run at d79e6c8, on the same drawing, passed its DRC with them
in place.

**Fix.** The strip's implant reaches 0.3 um past both ends of the strip. `tests/test_layout.py`
checks the implants' enclosure of every diff and tap. Run on the drawing of b8d0e25 it finds the
102 places, and on the drawing of 3761696 none. `signoff extract signoff/pixel_array.toml` writes
the same extracted netlist from both drawings, byte for byte.
