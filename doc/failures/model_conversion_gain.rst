Model gain from the static gain alone
=====================================

The model's conversion gain was first taken as half the fundamental of the static RF-to-IF gain over one LO cycle. At tt, code 7, the first block runs of the model bench on the extracted core (`signoff sim signoff/niara_mixer.toml model --corner tt`) gave 13.10 dB that way, while the whole macro on the extracted core gives 11.50 dB at -30 dBm (mixer bench in CI). With the RF and IF poles of the same runs (-0.08 and -0.15 dB) the model would have read about 1.4 dB high, an estimate from those figures rather than a model run, and more than the 1 dB that the model_gain row allows.

Cause
  The load that IFC sees changes over the LO cycle. Near the LO crossing both switches of a pair conduct, and their channels load IFC_P and IFC_N against each other. The same block runs at tt read an IF transimpedance of 949 ohm at the LO peak and 552 ohm at the crossing. Each static gain is the transconductance of that LO state times the load of that state, so its fundamental weights the high load of the peak. In the mixer the IF capacitors hold the IF voltage over a whole LO cycle, so the IF current meets the mean of the load's conductance, which is set mostly near the crossings.

Fix
  bench/model_blocks.sp reads the static gain and the IF transimpedance for a differential test current into IFC at 129 LO levels, by DC steps of the RF and of the current, and the model bench reads both at 32 points of the LO cycle. The commutated transconductance is their ratio. The conversion gain is half its fundamental over the mean IF conductance of the cycle, which equals half the fundamental of the static gain wherever the load does not move. At tt this gives 11.89 dB. The model's tanh commutation is fitted to the transconductance, with its fundamental held to that gain. The model then reads 11.505 dB at -30 dBm against the transistors' 11.499 dB on the extracted core at tt (model bench in the CI run whose time the note on CI time records).

  The first block runs took the points by one .ac run at each of the 17 LO points, 39 operating points in all. They took 11 to 20 minutes at tt beside other runs, and in a copy of the project with the sense-resistor patch (`signoff sim signoff/niara_mixer.toml model` at the three corners) they ran past the 20 minute limit of a block run at tt and ss_cold. The DC sweeps carry the solution from level to level and take about 2 minutes, for the same gain within 0.003 dB.
