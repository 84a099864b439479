Reference current followed the supply
=====================================

The first reference moved ITEST by about 4 % between 1.14 and 1.26 V at 27 C, against the 0.5 % that the trim budget leaves for the supply term.

Cause
  The drain of the wide NMOS device of the beta multiplier followed VDD through the PMOS diode, so its drain-source voltage and current changed with the supply.

Fix
  A cascode now holds that drain one diode drop up, biased by a diode copy stacked under a cascode copy (xncas_feed, xncas_top, xncas_foot in niara_ref). The trim bench at tt on the schematic reads 0.40 to 0.45 % over the ten mismatch samples.

Second failure: the cascode in triode at ss
  At the slow corner with the rppd at its low end and 1.14 V (the passives-against-transistors crossing, trimmed at 27 C), ITEST moved 1.4 to 1.8 % from 1.14 to 1.26 V, and 0.58 to 0.75 % at ss_cold, against the 0.5 % of the plan.

Cause
  The NMOS cascode gate was built from a diode copy and a cascode copy at the density of the devices they copy, so the wide device's drain sat at the diode voltage, 0.45 V. Under it the PMOS mirror gate, one VSG below VDD, left the cascode only 0.07 V at ss with 1.14 V, and the cascode was in triode.

Fix
  Both copies now run below the density of the devices they copy (xncas_top 0.45 um, xncas_foot 1.2 um wide), which lowers the cascode gate by 0.11 V at tt and leaves 0.16 V across the cascode at ss, 1.14 V and low-end rppd. The wide device keeps at least 0.22 V. Its lower drain voltage took 4.7 % off I0 in a mismatch sample at tt. The beta-multiplier resistor, 17.8 um long before and 17.5 um now, returns part of it; at tt the procedure now picks code 7 (20.11 uA, against 19.12 uA at code 6) where it picked code 6, in the middle of the codes 3 to 11 that the corners and crossings pick. The trim bench reads a supply change of 0.38 to 0.43 % at tt, 0.48 to 0.53 % at ss_cold and 0.32 to 0.38 % at ff_hot over ten samples, and a trimmed error of at most 2.88 % (signoff sim trim --corner tt,ss_cold,ff_hot, schematic).
