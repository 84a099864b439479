Slow whole-macro transients on the first drawn core
===================================================

The first drawn core had PMOS loads of 64 fingers of 5 um an instance and switches of 44 fingers of 1.5 um. Its extracted netlist held 1275 transistors, because the extraction makes one device of each finger, against 60 instances in the schematic. The trim bench's operating points took about 25 s each, and one whole-macro transient at tt had not ended after 8 minutes, against 92 s on the schematic.

Cause
  The simulation time follows the number of compact-model instances, and the fingers of the loads alone made 1024 of them.

First fix, withdrawn
  The loads were drawn with 8 fingers of 40 um. The core then held 291 transistors, but the load's source-gate voltage at tt read 0.64 V against 0.48 V on the schematic with 5 um fingers. The PSP model of the kit is fitted up to 10 um a finger, and the 40 um fingers were outside its range.

Fix
  The loads are drawn with fingers of 10 um, the widest inside the model's range, and the switches with 22 fingers of 3 um. With the loads at 32 fingers the extracted core held 675 transistors and one whole-macro transient at tt took about 12 minutes, so the four transients of the compression bench would have passed its 40 minute limit. The loads now run at half that width (the note on the noise figure), 16 fingers an instance, and the extracted core holds 419 transistors (`signoff extract signoff/niara_mixer.toml niara_core`). One whole-macro transient at tt takes about 8 minutes beside the other benches of the sign-off run. The sixteen loads sit in four rows of four, as a common centroid.
