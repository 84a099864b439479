CI time
=======

One run of .ci/run on a clean clone (commit 1467a00), with an empty HOME, on a machine with 8 cores, took 2352 s (39 minutes) of wall time from start to end, against the 30 minutes aimed at. Of that, `make test` took 2347 s: the Python tests, `make layout`, `make rules` and `make lvs` under a minute together, `signoff run signoff/niara_core.toml` under a minute, the spec group of `signoff run signoff/niara_mixer.toml` 1863 s, and its two planted faults 459 s. Installing make, patch, numpy, pytest and gdstk took the rest.

Two later runs on clean clones of the same circuits, layout and benches took 2355 s (commit 0a01b8c) and 2696 s (commit 10b9b0a, where the spec group took 2150 s and the two faults 516 s), so the wall time varies by about 6 minutes from run to run on this machine.

The aim is missed because every bench that holds niara_core simulates its extraction, 419 transistors with their wiring capacitance, where the schematic of the core has 39 device instances. One whole-macro transient of 400 ns takes 8 to 18 minutes on the extracted core beside the other benches, against 92 s on the schematic. The compression bench sets the run's length. Its first three transients run side by side and its fourth alone, after the trim, and it ended after 21.6 minutes at tt. The fault of the sense resistor then runs the trim and one more transient.

The Verilog-A model added the model bench (the trim, one whole-macro transient beside the block runs, and about ten model runs at each corner) and a third planted fault, which runs the model bench at the three corners again under the sense-resistor slip. A run on a clean clone of commit a7037b4, with an empty HOME, took 3117 s (52 minutes) from start to end. `make test` took 3110 s, of which the spec group of `signoff run signoff/niara_mixer.toml` took 2306 s and its three faults 760 s. Up to 17 ngspice processes share the 8 cores in the spec group, so the limits of the mixer, CMFB-loop and model benches were raised beforehand to 45, 20 and 60 minutes. In this run the mixer bench took at most 16 minutes, the compression bench 23 and the model bench 11, each read from the times of its run folder.

The next clean-clone run (commit 20e8f67) ended SIGNOFF FAIL after 2317 s, because the two fault builds that redraw the layout ran side by side and broke each other's load of the kit's PCell library (the note on layout builds side by side). With that mended, a run on a clean clone of commit cd462d1, with an empty HOME, passed in 2606 s (43 minutes). `make test` took 2602 s, of which the spec group took 1842 s and the three faults 729 s, and every row's figure equals that of the a7037b4 run.


With the core redrawn for its currents and every bench on its merged extraction (16 MOS devices in place of Magic's 409), a run of .ci/run on a clean clone of commit e594c4f, with an empty HOME and a read-only copy of the shared folder beside it, took 727 s (12 minutes) from start to end. `make test` took 644 s and `make mixer` 79 s, and the installation of make and `make setup` the 4 s left. Within `make test`, the spec group of `signoff run signoff/niara_mixer.toml` took 428 s and its three faults 168 s. Everything before them, from the Python tests to `signoff run signoff/niara_core.toml` (which now extracts the core with its resistance), took about 50 s.

The compression bench sets the spec group's length, about 4 minutes at each corner (its first three transients side by side, then the fourth), beside the mixer bench's 2.5 to 3 minutes and the model bench's 1.5 to 2 minutes, each read from the times of its run folder. One whole-macro transient on the merged extraction takes 69 s on an idle machine, against 405 s on Magic's netlist (the note on merged fingers). The bench limits were lowered to 15 minutes for the mixer and CMFB-loop benches, 20 for the compression and model benches and 5 for the start-up bench, and one transient of the mixer bench to 10 minutes.

After the finger merge and the symmetry check were given one shared reader of SPICE values, a run of .ci/run on a clean clone of commit 2ee64d0, under the same conditions, took 630 s from start to end (`make test` 552 s, with the spec group 359 s and the faults 153 s, and `make mixer` 75 s). Every row's figure equals that of the e594c4f run.

The start-up and reference-stability benches (supply_step), the model's second bench (model_edges) and their four own rows added about 90 s to the spec group. A run of .ci/run on a clean clone of commit 88106e4, with an empty HOME and a read-only copy of the shared folder beside it, took 703 s (12 minutes) from start to end. `make test` took 619 s, of which the spec group of `signoff run signoff/niara_mixer.toml` took 410 s and its three faults 162 s, and `make mixer` took 79 s. The model fault still aims at the model bench, so it reruns none of the model_edges transients.

After the records and the datasheet were regenerated, a run of .ci/run on a clean clone of commit b0d879d, under the same conditions, took 673 s from start to end (`make test` 597 s, with the spec group 394 s and the faults 152 s, and `make mixer` 72 s). Every row's figure equals that of the 88106e4 run.

After the model benches' transistor transients were routed through the mixer bench's own transient, a run on a clean clone of commit 9976ede, under the same conditions, took 693 s from start to end (`make test` 614 s, with the spec group 406 s and the faults 153 s, and `make mixer` 75 s). Every row's figure equals that of the b0d879d run.

The quadrature pair added the iq bench (the pair's trim and one transient of two extracted cores, at the three corners and five tt samples), the cmfb_loop_iq bench at the three corners, the pair's planted fault, and the configuration of niara_rfterm. A run of .ci/run on a clean clone of commit 89aeb52, with an empty HOME and a read-only copy of the shared folder beside it, took 1010 s (17 minutes) from start to end. `make test` took 933 s, of which the spec group of `signoff run signoff/niara_mixer.toml` took 717 s and its four faults 151 s, and `make mixer` took 73 s. A schematic run of the benches for the records ran beside it, two ngspice processes at a time, so this time is an upper bound for a quiet machine. One iq run took 2.2 to 3.6 minutes beside the other benches and one cmfb_loop_iq run at most 1.3 minutes, read from the times of their run folders.

After the start-up deck was given its nodeset, a run on a clean clone of commit 77f22da, under the same conditions and again beside a schematic run (three ngspice processes at a time), took 1142 s from start to end (`make test` 1067 s, `make mixer` 74 s). The four faults were caught as before, the start-up fault by ref_startup at ss_cold.

On a quiet machine, a run of .ci/run on a clean clone of commit 0ec0e68, with an empty HOME and a read-only copy of the shared folder beside it, took 827 s (14 minutes) from start to end, within the 30 minutes aimed at. `make test` took 748 s, of which the spec group of `signoff run signoff/niara_mixer.toml` took 522 s and its four faults 158 s, and `make mixer` took 75 s. Every row's figure equals that of the 89aeb52 run.

After niara_rfterm was extracted with its resistance, a run on a clean clone of commit d6a6de1, under the same conditions on a quiet machine, took 806 s from start to end (`make test` 728 s, with the spec group 506 s and the faults 154 s, and `make mixer` 74 s). Every row of niara_mixer equals that of the 89aeb52 run.

After the core was redrawn for its signal nets and the merge was made to keep each finger as a copy under m (17 MOS instances carrying Magic's 419 fingers), a run of .ci/run on a clean clone of commit c13a011, with an empty HOME and a read-only copy of the shared folder beside it, on a quiet machine, took 1110 s (18.5 minutes) from start to end. `make mixer` took 112 s and `make test` 992 s, of which the spec group of `signoff run signoff/niara_mixer.toml` took 698 s and its four faults 195 s; the configuration of niara_core took about 50 s. The spec group took about 190 s longer than in the d6a6de1 run. The mixer bench's transient read 172 to 178 s at the three corners beside the other benches, and one mixer transient on the merged netlist of the redrawn core took 100 s in run merge_check_4f77deb, where the note on merged fingers gives 69 s on an idle machine for the earlier core and ng merge; which of the two changes costs the time was not isolated. Three earlier runs of the same day on this core did not pass: commit a37b3c0 stopped at `make lvs`; commit a26592c failed ref_startup and if_cm_startup at ss_cold and could not apply the sense-resistor fault (the notes on the sense resistors' halves and on the start-up running state read from the unpowered circuit); and commit 1176582 failed the Python test that reads the start-up deck's trim pins, which the deck's new PWL starts had outgrown.
