Slow whole-macro transients on the first drawn core
===================================================

The first drawn core had PMOS loads of 64 fingers of 5 um an instance and switches of 44 fingers of 1.5 um. Its extracted netlist held 1275 transistors, because the extraction makes one device of each finger, against 60 instances in the schematic. The trim bench's operating points took about 25 s each, and one whole-macro transient at tt had not ended after 8 minutes, against 92 s on the schematic.

Cause
  The simulation time follows the number of compact-model instances, and the fingers of the loads alone made 1024 of them.

First fix, withdrawn
  The loads were drawn with 8 fingers of 40 um. The core then held 291 transistors, but the load's source-gate voltage at tt read 0.64 V against 0.48 V on the schematic with 5 um fingers. The PSP model of the kit is fitted up to 10 um a finger, and the 40 um fingers were outside its range.

Fix
  The loads are drawn with 32 fingers of 10 um, the widest finger inside the model's range, and the switches with 22 fingers of 3 um. The extracted core holds 675 transistors (`signoff extract signoff/niara_mixer.toml niara_core`). The sixteen loads sit in four rows of four, as a common centroid.
