Merged fingers
==============

Magic extracts the drawn core with one device a finger, 419 MOS devices where the schematic has 35 MOS instances (409 and 29 before the quad and the OTA got their dummies). `make extract` merges the fingers that share all four nets, the model, the length, the width and the finger count with tools/merge_fingers.py. Each group becomes one instance of its finger with m set to the number of fingers, so the core of commit 5522506 held 16 MOS instances, and the core with its quad and OTA dummies holds 17. The instance keeps the finger's w and carries the mean ad, as, pd and ps of its fingers, because the kit's subcircuit passes m to the PSP model, which multiplies every finger's current, charge and junction by it. The means are rounded to nine digits. Every wiring capacitor and every other element of Magic's netlist is kept as it is. signoff checks that the merged netlist matches the schematic, where m multiplies the width, and that it keeps at least half of Magic's capacitance. signoff/niara_mixer.toml simulates it in every bench.

Why the fingers are copies under m
----------------------------------

The kit's sg13_lv_nmos and sg13_lv_pmos pass ng to the PSP model as its finger count nf. The model then simulates nf fingers of w/ng, and every term scales with the count, except one. The parameter files set the outer fringe capacitance cfrw to 2e-16/ng F per um of finger width for the NMOS and 1e-16/ng for the PMOS, so an ng device carries the fringe of one finger on each gate edge, where ng one-finger devices carry ng times as much. The parameter files use ng elsewhere only in terms multiplied by rfmode, which is 0 in every device of the core, and the subcircuit uses it only to compute junction areas when as is zero, which the merge never writes. pre_layout, which Magic writes as 0, changes the overlap terms lov and dlq alike in both forms.

Copies under m keep the fringe of every finger. tests/test_merge_fingers.py runs four one-finger PMOS loads of 10 um (one of them with drain and source exchanged, and with unequal areas) and their merged instance with the kit's models at tt. The merged instance draws the same DC current and the same gate and drain currents at 2.44 GHz within 1e-6, and one ng=4 device of the same width lacks 6.0 fF at its gate, the fringe of three fingers on both edges.

The ng form read the third-order products of the two-tone test about 6 dB high (the failure note on the merged netlist's products). The trials below located the cause. Each is one two-tone transient at tt, code 7 and -30 dBm a tone, at reltol=1e-6, on the merged netlist with the named devices rewritten, from run merge_trials_addb2ca (doc/records/merge_trials_addb2ca, which holds the scripts that made each core and ran each trial, and the log). The view is the extracted core in every row.

.. list-table::
   :header-rows: 1

   * - niara_core as
     - IF at 20 MHz
     - IM3 at 10 MHz
     - IM3 at 40 MHz
   * - Magic's netlist
     - -18.957 dBm
     - -68.05 dBc
     - -68.02 dBc
   * - merged, each group as one ng device
     - -18.819 dBm
     - -61.92 dBc
     - -62.43 dBc
   * - ng devices, RF pair as copies under m
     - -18.871 dBm
     - -62.02 dBc
     - -62.57 dBc
   * - ng devices, switches as copies under m
     - -18.885 dBm
     - -62.16 dBc
     - -62.65 dBc
   * - ng devices, the four PMOS loads as copies under m
     - -18.831 dBm
     - -68.04 dBc
     - -68.04 dBc
   * - ng devices, the CMFB loads (gates on VCMFB_G) as copies under m
     - -18.823 dBm
     - -64.35 dBc
     - -64.93 dBc
   * - ng devices, the bias loads (gates on VB_LOAD) as copies under m
     - -18.827 dBm
     - -64.87 dBc
     - -64.89 dBc
   * - ng devices, the loads with their missing fringe added as capacitors
     - -18.831 dBm
     - -67.70 dBc
     - -67.88 dBc
   * - every group as copies under m, the present merge
     - -18.954 dBm
     - -68.37 dBc
     - -68.41 dBc
   * - the present merge with its copies written as 409 instances
     - -18.957 dBm
     - -68.17 dBc
     - -67.94 dBc
   * - the present merge at reltol=1e-7
     - -18.948 dBm
     - -68.60 dBc
     - -68.30 dBc

The products follow the fringe of the PMOS loads alone. Each load finger has about 1 fF of fringe on each gate edge, so Magic's netlist holds 95 fF more than the ng form between each IF node and VB_LOAD and 31 fF more between each IF node and VCMFB_G, and as much again from both gates to VDD. Either load pair alone restores 2.4 to 3.0 dB of the 6 dB, and the fringe added to the ng loads as capacitors restores nearly all of it, so the fringe term is the cause and the junction areas are not. The RF pair and the switches move the products by at most 0.3 dB but the IF level by 0.05 and 0.07 dB, which is the gain that the ng form read high.

The present merge reads the products 0.3 to 0.4 dB below Magic's netlist. The same copies written as 409 separate instances read within 0.12 dB of Magic's, and the present merge moves by 0.23 and 0.11 dB with reltol a decade tighter, so the rest is the accuracy of the transient with 16 instances in place of 409, not a difference in the circuit. Note that these differences are near the 0.5 dB that the comparison below allows, and they can move either way on another layout.

Comparison at tt
----------------

`make merge-check` runs the comparison each time the merge or the core changes. It runs unmerged/niara_mixer.toml at tt, first on Magic's netlist (-D merged=) and then on the merged one, with three command benches of niara/netlist_check.py: the mixer bench (gain), the compression bench's search (p1db) and one two-tone transient at -30 dBm a tone (two_tone). Each bench runs the production trim first, and the first two are the project's own mixer and compression benches. The transients run with a guard of 90 minutes, because one transient on Magic's netlist takes 11 to 23 minutes beside other runs, past the 10 minutes that the mixer bench allows in CI. tools/netlist_check.py then compares the figures, records both runs and the table as doc/records/merge_check_COMMIT, and exits non-zero when a figure misses its allowance. A missing or unreadable figure fails the check. The runs of commit c1f120e were made with the configuration's earlier name, linearity/merge_check.toml, the tool's earlier name, tools/merge_check.py, and a guard of 60 minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference
   * - Trim code (gain and two_tone benches)
     - 0
   * - IM3 products at 10 and 40 MHz, -30 dBm a tone
     - 0.5 dB
   * - Conversion gain at -30 dBm
     - 0.05 dB
   * - Input P1dB
     - 0.1 dB

The figures below come from `make merge-check` at commit c1f120e (run merge_check_c1f120e), on the layout of niara_core at commit 5522506, the last commit that changed layout/ or circuit/. Both columns are the extracted core. The wall times are those of one transient beside the other runs of the machine, which ran up to seven ngspice processes on its eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist
     - Merged netlist
     - Difference
   * - Trim code
     - 7
     - 7
     - 0
   * - IM3 at 10 MHz, -30 dBm a tone
     - -68.05 dBc
     - -68.43 dBc
     - -0.38 dB
   * - IM3 at 40 MHz, -30 dBm a tone
     - -68.02 dBc
     - -68.44 dBc
     - -0.41 dB
   * - Conversion gain at -30 dBm
     - 11.3716 dB
     - 11.3717 dB
     - 0.0001 dB
   * - Input P1dB
     - -13.021 dBm
     - -13.024 dBm
     - -0.003 dB
   * - IF tone at 20 MHz, two tones at -30 dBm
     - -18.957 dBm
     - -18.954 dBm
     - 0.003 dB
   * - Supply current while mixing
     - 4.870 mA
     - 4.870 mA
     - 0.000 mA
   * - LO-to-IF feedthrough, nominal
     - -100.21 dBc
     - -100.21 dBc
     - 0.00 dB
   * - IF offset, nominal
     - -0.005 mV
     - -0.005 mV
     - 0.000 mV
   * - Return loss at RF_P, RF_N
     - 12.54 dB
     - 12.54 dB
     - 0.00 dB
   * - Wall time of one mixer transient (400 ns, reltol=1e-4)
     - 660 s
     - 98 s
     -
   * - Wall time of one two-tone transient (400 ns, reltol=1e-6)
     - 1405 s
     - 272 s
     -

The core as drawn with its signal nets (layout of commit 9b54ef5, with the dummies of the quad and the OTA, 419 fingers in 17 instances) repeats the comparison in run merge_check_4f77deb. The products read 0.04 and 0.33 dB below Magic's (-68.30 and -68.37 against -68.26 and -68.04 dBc), the gain agrees to 0.0001 dB (11.3322 dB on both), and P1dB reads 0.004 dB lower (-12.983 against -12.979 dBm). One two-tone transient took 1487 s on Magic's netlist and 315 s on the merged one, and one mixer transient 657 and 100 s. The dummies of that drawing have every terminal on VSS, so Magic gives each finger's whole diffusion to its drain, and the merge splits it evenly between drain and source (the note on the shorted dummies' area). Its comparison names the working tree after 4f77deb, because the wiring check's record had been written into the same clone of 4f77deb before it.

Mismatch
--------

The kit draws a device's width and length once an instance (4 nm and 2 nm at one sigma for both sg13_lv devices) without scaling by its area, and its threshold and mobility with a sigma divided by the square root of m, l and w multiplied. Copies under m therefore draw once for all their fingers, as an ng device of the schematic does, with the threshold and mobility spread of the whole device. Only the width error differs from the ng form, because it applies to each finger's width and not to the total. For a 3 um finger it is 0.13 %, against 1.5 % for the length error on 0.13 um. Each of Magic's fingers draws its own width and length, so 22 fingers average their length errors, and Magic's netlist shows a smaller spread of gain and feedthrough than the merged one.

The samples below are the five at tt, each with its own trim. The runs on Magic's and the merged netlist are `signoff sim linearity/merge_check.toml gain --corner tt --samples 5` at commit c1f120e (runs mismatch_magic_c1f120e and mismatch_merged_c1f120e), and the gain bench reads them as the mixer bench does. The merged netlist's samples equal those of the mixer bench to the last digit. The ng form is the mixer bench in the CI run of commit 89aeb52 (run after_rfterm_89aeb52), on the same layout. Every column is the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure, five samples
     - Magic's netlist
     - Merged, copies under m
     - Merged, ng devices
   * - Trim code
     - 6 to 7
     - 6 to 7
     - 6 to 7
   * - Conversion gain
     - 11.33 to 11.44 dB (sigma 0.046 dB)
     - 11.25 to 11.48 dB (sigma 0.083 dB)
     - 11.36 to 11.58 dB (sigma 0.079 dB)
   * - IF offset
     - -5.03 to 8.37 mV (sigma 5.28 mV)
     - -7.66 to 7.62 mV (sigma 6.47 mV)
     - -6.71 to 6.89 mV (sigma 5.90 mV)
   * - LO-to-IF feedthrough
     - -106.8 to -61.0 dBc
     - -73.3 to -53.2 dBc
     - -70.8 to -52.5 dBc

Each sample of the copies under m lies 0.10 to 0.11 dB in gain and at most 0.95 mV in offset from the same sample of the ng form, so both forms draw the same numbers in the same order. The gain moved by the same 0.1 dB as the nominal gain, and the larger width error moves the offsets by up to 1 mV. The feedthrough row of the sign-off, which runs five samples, is judged on the merged netlist's spread. Five samples pin a sigma only to about a third, so the spreads of Magic's and the merged netlist are alike within what five samples can tell, except the feedthrough, whose worst sample lies 8 dB higher on the merged netlist.
