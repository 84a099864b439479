Termination row on a capacitance-only extraction
================================================

The first configuration of niara_rfterm extracted it with capacitance only, on the assumption that Magic's resistance extraction fails on a cell without MOS devices. Its return-loss row then read 52.4, 28.0 and 26.8 dB at tt, ss_cold and ff_hot (clean-clone CI run of commit 89aeb52), with a Zin of 99.7 ohm at tt.

Cause
  The termination carries the RF current through its landings and the Metal2 plate that joins the two inner contacts. Their resistance lies in series with the 100 ohm, and a capacitance-only extraction leaves it out.

Fix
  Magic extracts the cell with resistance without trouble: about 1.0 ohm from each RF port to its resistor and 2.5 ohm across the inner plate, which raise Zin by 2.0 ohm at tt. signoff/niara_rfterm.toml now extracts with parasitics = "rc", and the row reads 41.3, 26.3 and 29.3 dB (`signoff run` on that configuration, on the working tree of the fix), still above the 15 dB limit. The models configuration keeps the termination capacitance-only, as it keeps the core.
