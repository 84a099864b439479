Reference current followed the supply
=====================================

The first reference moved ITEST by about 4 % between 1.14 and 1.26 V at 27 C, against the 0.5 % that the trim budget leaves for the supply term.

Cause
  The drain of the wide NMOS device of the beta multiplier followed VDD through the PMOS diode, so its drain-source voltage and current changed with the supply.

Fix
  A cascode now holds that drain one diode drop up, biased by a diode copy stacked under a cascode copy (xncas_feed, xncas_top, xncas_foot in niara_ref). The trim bench at tt on the schematic reads 0.40 to 0.45 % over the ten mismatch samples.
