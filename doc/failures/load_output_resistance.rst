Conversion gain 3 dB under plan
===============================

The first whole-macro transient gave 7.5 dB of conversion gain at tt against the 10.5 dB of the plan, although the hand estimate of (2/pi) gm R was near 13 dB at IFC.

Cause
  The PMOS loads were sized from the gm/ID tables, which are swept at a drain-source voltage of 0.6 V. The loads sit at 0.3 V, where the operating point showed a gds of 92 uS for each 120 um device at L 0.3 um, so the eight devices a side gave 1.4 kohm, not the 5.8 kohm assumed. In parallel with the 578 ohm sense resistor the side load was 405 ohm.

Fix
  The loads are now 1 um long at the same current density (320 um an instance), which gives 2.9 kohm a side, and the sense resistors are 763 ohm. The mixer bench at tt on the schematic gives 10.37 dB. The load diode in niara_bias was scaled with them.
