Sense resistors drawn as halves the schematic did not name
==========================================================

The clean-clone CI run of the redrawn core stopped at `make lvs`: the kit's LVS deck reported niara_core as not matching its schematic. The layout held each sense resistor as two parallel rppd of w=2u, which the deck combines into one device of w=2u m=2, while circuit/niara_cmfb.spice named one rppd of w=4u. The deck compares w and m as they stand, so both sense resistors, the two IF nets, SENSE and every device on the IF nets were left unmatched. `signoff run signoff/niara_core.toml --only lvs` had passed on the same drawing, so the mismatch was first seen in CI.

Cause
  layout/niara_core.py halved the schematic's width on its own to interdigitate the sense resistors, so the drawing held a device the schematic did not name.

Fix
  The schematic names what is drawn, xRSP and xRSN as rppd w=2u l=11.5u m=2, and the layout draws each as its m halves of the schematic's width, refusing any other m. The GDS is the same shape for shape (30072 polygons, compared after flattening), the kit's deck and `signoff run signoff/niara_core.toml --only lvs` both match, and the schematic now simulates what the extraction holds. The kit's model gives the two forms slightly different resistance, because its effective width is w + 6 nm and its head resistance goes as 1/w: an operating point in ngspice at 27 C with the typical resistor corner reads 762.8 ohm for w=4u and 760.5 ohm for two halves of w=2u, 0.29 % lower.

The CI run of the fix (commit a26592c) found a second slip of the same redraw: the planted fault that shortens the sense resistors is a patch on these lines, and it no longer applied once their comment had changed, so both of its fault items ended in an error and not in a catch. The patch now carries the lines as they stand, w=2u m=2 with l=1.15u in place of 11.5u, and every patch in tests/faults applies to the tree (`patch --dry-run -p1`).
