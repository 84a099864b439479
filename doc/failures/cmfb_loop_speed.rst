Slow CMFB loop
==============

The first cut's CMFB loop crossed unity at 0.36 to 0.56 MHz against the plan's 3 to 4 MHz, and the IF common mode was still moving across the DFT window of the mixer bench (0.331 V over 0 to 50 ns, 0.311 V over 100 to 200 ns and 0.321 V over 300 to 400 ns at tt).

Cause
  Three things held the loop back. Three of the four fingers of each OTA input device dumped their current into VDD, so only a quarter of the pair's gm drove VCMFB. The 6 pF compensation capacitor sat beside about 12 pF of gate capacitance of the CMFB load share, which already makes the dominant pole on its own. And VB_LOAD, the common gate of the twelve fixed loads (about 35 pF), was held only by a 32 uA diode. The loads' Cgd couples the IF common mode into that node, which puts a pole-zero pair near 0.5 to 4 MHz inside the loop. With an ideal 1 nF on VB_LOAD the loop reached 82 degrees, which located the pair.

Fix
  The dump fingers are gone and the whole 5 uA tail is steered through a 2.8 um / 6 um pair of four fingers into a four-finger mirror. The compensation capacitor is removed, because the CMFB load gates form the dominant pole. The VB_LOAD diode is one load instance at 256 uA (64 mirror units), eight times the first one, which moves the pole-zero pair above the crossover for 0.22 mA of supply current. With the diode only four times stronger the margin at tt on code 0 was 61.6 degrees, and with the dump fingers removed alone it was 60.1 degrees at 1.37 to 2.0 MHz.

  The cmfb_loop bench then gave, on the schematic (`signoff sim signoff/niara_mixer.toml cmfb_loop` at each corner), 67.4 to 71.3 degrees at 2.37 to 3.18 MHz at tt, 65.3 to 68.1 degrees at 2.35 to 3.44 MHz at ss_cold and 69.6 to 75.4 degrees at 2.33 to 2.75 MHz at ff_hot, over codes 0, 15 and the picked code with the LO at its crossing and at its peak. The mixer bench on the schematic gave an IF common-mode drift across the DFT window of 0.09 mV at tt, 0.06 mV at ss_cold and 0.24 mV at ff_hot.

  With the loads at half their width (the note on the noise figure) the CMFB gates hold about 6 pF, and the extracted core in CI gives 61.6 to 79.7 degrees at 3.1 to 5.4 MHz over the locked corners, codes and LO states.
