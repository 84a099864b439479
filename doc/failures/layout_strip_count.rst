Drawn core shorted IFC_P, IFC_N, VDD and VCMFB_O
================================================

The kit's KLayout LVS deck extracted one net named IFC_N, IFC_P, VCMFB_O and VDD from the first drawn core.

Cause
  The layout script finds the source and drain strips of each PCell from its Metal1 shapes over the active area and takes every second one as a source. The kit's PMOS PCell draws its two end strips twice, so the alternation slipped by one after the first strip, and stubs of the same strip were carried to two rails.

Fix
  The script keeps one strip for each centre position. The drawn core then matched its schematic in the kit's LVS deck and in the extraction of the sign-off run.
