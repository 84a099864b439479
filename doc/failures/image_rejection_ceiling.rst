Image rejection of a pair without mismatch
==========================================

The first image-rejection measurement refused any reading above 120 dB as a pair without error. The nominal pair read 100.6 dB at tt and 115.2 dB at ss_cold on the merged extraction (iq bench, `signoff sim signoff/niara_mixer.toml iq` on the working tree before commit 1759d9d, and the same in the clean-clone CI run of commit 89aeb52), so a nominal run at some corner could have stopped the bench with an error.

Cause
  Without mismatch the two cores are the same netlist, and their paths differ only by the simulator's tolerance and the coupling through the shared nodes. The image term of the ideal combination then lies below what the DFT resolves, and the reading is noise, not a fault of the pair.

Fix
  niara/iq.py reads such a pair as 120 dB, the resolution of the DFT over the window, and the bench says so in its log when it prints the figure. Garbled readings (a ratio that is not positive, a phase error that is not finite, or a combination that cancels the wanted band) are still refused. The image-rejection row is judged on the mismatch samples, where it reads 42.7 to 56.9 dB (merged extraction, CI run of commit 89aeb52).
