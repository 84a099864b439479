Noise figure estimate
=====================

The SSB noise figure of NIARA-MIXER is estimated from an ngspice .noise run of the whole macro with the LO held static at the peak of a 0 dBm LO (bench/noise.sp, `python3 -m niara.bench noise`). The 100 ohm source drives RFG_P and RFG_N directly through two 50 ohm halves at 290 K. The centre of the source is a plain voltage source, an AC ground at every frequency, which the deck sets to the level that VG_RF takes with the source open. The LO source is built the same way about VB_LO. The bench reads every generator's output density at 20 MHz and at 2.44 GHz.

Estimate
--------

The generators fall into three groups by the nets of their devices in the netlist simulated:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Read at
   * - S, the source
     - RRFP and RRFN of the bench
     - 20 MHz
   * - W, ahead of the switches
     - devices on RFG_P or RFG_N: the 50 ohm termination halves of niara_rfterm and the RF pair
     - 2.44 GHz
   * - D, after the switches
     - every other device: the switches, the LO termination and source, the loads, the CMFB, the bias and the IF buffer
     - 20 MHz

The mixer converts S and W from the signal band and from the image band alike, while D adds at the IF without the signal's 2/pi conversion loss. The single-sideband estimate is therefore

    F = 2 (S + W) / S + (pi/2)^2 D / S

W/S is read at 2.44 GHz, because the switches convert the RF pair's noise from around the LO, where its flicker noise no longer counts. D/S is read at 20 MHz, where the loads add their noise. A switch adds its own noise at the IF unconverted while both switches of its pair conduct, so the switches count in D. With the LO held static the conducting switch is a cascode and adds almost nothing (0.02 of S at tt), so the switching noise of the crossings is not modelled, as the nf_ssb row's own text says.

The bench prints the RF pair's noise referred to the input at both frequencies. The estimate uses the 2.44 GHz figure.

Results
-------

The figures below are from `signoff sim signoff/niara_mixer.toml noise --corner CORNER --samples 0 -j 1` on the merged extraction of niara_core beside the schematics of the other blocks, one corner per call, at commit e1ef1bf. The noise bench of the CI run of commit 88106e4 printed the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - W/S at 2.44 GHz (pair, termination)
     - D/S at 20 MHz (PMOS of the core)
     - RF pair input noise, 20 MHz and 2.44 GHz
     - nf_ssb
   * - tt
     - 7
     - 3.53, 0.95
     - 7.93 (7.20)
     - 3.26 and 2.38 nV/rtHz
     - 14.85 dB
   * - ss_cold
     - 9
     - 2.74, 0.68
     - 6.81 (6.19)
     - 2.81 and 2.09 nV/rtHz
     - 14.09 dB
   * - ff_hot
     - 4
     - 4.54, 1.24
     - 9.94 (8.93)
     - 3.70 and 2.70 nV/rtHz
     - 15.81 dB

Read at 20 MHz, the RF pair's flicker noise would raise its W/S at tt from 3.53 to 6.63. The estimate stays 0.1 to 1.8 dB above the 14 dB stretch row, so nf_ssb stays in signoff/pending. Two attempts at the sizes are recorded below.

First attempt: RF pair and load sizes
-------------------------------------

The first attempt resized the RF pair and the loads, and it was kept. At tt on the schematic, with the earlier sizes, the loads gave 32 times the output noise power of the source and the RF pair gave 9 times. The sizes below lower the gm of the loads and raise the gm of the RF pair, both at the same current. No device, block or current was added, and the bias replicas were scaled with the devices they copy.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
     - Reason
   * - RF pair, xMRFP and xMRFN
     - w=44u l=0.13u ng=22, gm/ID 8 at 41 uA/um
     - w=66u l=0.13u ng=22, gm/ID 9.4 at 27 uA/um
     - more gm at 1.76 mA
   * - RF row end dummies, xMRFD1 and xMRFD2
     - w=4u ng=2
     - w=6u ng=2
     - one two-finger unit of the row
   * - RF replica, xrep_rf in niara_bias and XREPRF in the static core bench
     - w=2u ng=1
     - w=3u ng=1
     - 1/22 of an RF device at 80 uA
   * - 16 PMOS loads, fixed and CMFB shares
     - w=320u l=1u ng=32, 0.7 uA/um, gm/ID 13.5
     - w=160u l=1u ng=16, 1.4 uA/um, gm/ID 10
     - less gm at 1.8 mA a side
   * - Load diode, xload_diode in niara_bias and XLOADDIODE in the static core bench
     - w=320u l=1u ng=32
     - w=160u l=1u ng=16
     - one fixed load instance

The gm/ID values are read from the tables of `make gmid` (tt, 27 C, 0.6 V). The loads now have 256 fingers in all instead of 512. At the operating point at tt the fixed load runs at gm/ID 9.2 instead of 12.2, and the RF pair at 9.3 instead of 7.8. A load of 12 fingers of 10 um was also tried with the same RF pair. The noise bench alone gave 17.2 dB at tt, 0.3 dB below the sizes kept, but the .op described under Headroom put the fixed loads only 0.037 V above Vdsat at ff, 85 C, 1.14 V, so it was not kept.

Results with the earlier form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure is from the schematic core (`--schematic`), without mismatch (`--samples 0`). The locked corners were run with `signoff sim signoff/niara_mixer.toml noise mixer compression cmfb_loop --corner CORNER --schematic --samples 0`, and the crossings with `signoff sim crossings/niara_mixer.toml mixer compression cmfb_loop --corner CORNER --schematic --samples 0`, one corner per call. Each cell gives the earlier sizes first and the new sizes second. The nf_ssb column was computed with the earlier form of the estimate, (S + W + (pi/2)^2 D) / S plus 3 dB, which counted the noise added after the switches twice. It is kept as it was printed.

.. list-table::
   :header-rows: 1

   * - Corner
     - nf_ssb (dB)
     - Gain (dB)
     - Supply current (mA)
     - P1dB (dBm)
     - CMFB margin, worst (deg)
     - CMFB unity gain, lowest (MHz)
     - IF common-mode drift (mV)
   * - tt
     - 19.54, 17.50
     - 10.28, 11.61
     - 4.84, 4.87
     - -10.62, -13.24
     - 67.6, 66.3
     - 2.39, 3.76
     - 0.097, 0.006
   * - ss_cold
     - 18.78, 16.70
     - 11.01, 12.54
     - 3.50, 3.51
     - -11.30, -13.45
     - 65.4, 63.0
     - 2.39, 3.89
     - 0.052, 0.022
   * - ff_hot
     - 20.53, 18.48
     - 8.98, 10.20
     - 5.91, 5.94
     - -9.46, -12.06
     - 69.9, 69.9
     - 2.34, 3.07
     - 0.238, 0.016
   * - ff_hot_low
     - not run
     - 8.47, 9.52
     - 5.79, 5.82
     - -10.72, -12.95
     - 72.4, 73.3
     - 2.13, 2.35
     - 0.220, 0.005
   * - ss_cold_bcs
     - not run
     - 9.75, 11.29
     - 3.66, 3.67
     - -9.29, -11.42
     - 67.4, 64.9
     - 2.67, 4.32
     - 0.068, 0.009
   * - ff_hot_wcs
     - not run
     - 9.71, 10.62
     - 5.97, 6.01
     - -13.25, -15.32
     - 69.9, 70.0
     - 1.98, 2.79
     - 0.218, 0.000

In that form the estimate fell by 2.0 to 2.1 dB at each locked corner but stayed 2.7 to 4.5 dB above the 14 dB stretch row. At tt the loads now give 18 times the source's output noise power and the RF pair 7 times. The crossing runs do not include the noise bench, so no noise figure was taken there.

The gain rises by 0.9 to 1.5 dB. At ss_cold it reaches 12.54 dB, 0.46 dB inside the 13 dB limit, which is now the tightest row. P1dB falls by 2.1 to 2.6 dB, and the worst value, -15.3 dBm at ff_hot_wcs, is 6.7 dB above the -22 dBm limit. The supply current rises by at most 0.04 mA. The CMFB loop is faster because the load gates hold half the capacitance. Its worst margin is 63.0 degrees, at ss_cold with code 0, and its lowest unity-gain frequency is 2.35 MHz, at ff_hot_low with code 15. With the earlier sizes ff_hot_wcs crossed unity at 1.98 MHz with code 0.

Headroom
~~~~~~~~

The headroom at ff, 85 C, 1.14 V with low-end passives (ff_hot_low, trim code 4) was read from an ngspice .op of the static fixture that the noise and cmfb_loop benches use, with that corner's model header. Each cell gives the magnitude of VDS less that of Vdsat, with the LO at its crossing, then with the LO at its 0 dBm peak.

.. list-table::
   :header-rows: 1

   * - Device
     - Earlier sizes (V)
     - New sizes (V)
   * - Fixed load
     - 0.095, 0.096
     - 0.057, 0.060
   * - CMFB load
     - 0.118, 0.105
     - 0.086, 0.068
   * - RF pair
     - 0.083, 0.192
     - 0.114, 0.222
   * - Switch
     - 0.313, 0.158
     - 0.310, 0.153

The loads lose about 0.04 V of headroom there, and the RF pair gains 0.03 V because the wider pair needs less Vdsat.

Rows
~~~~

The gain, p1db, cmfb_pm, supply_current and if_cm_drift rows held at tt, ss_cold and ff_hot and at the three crossings. The margin stayed above 60 degrees and the unity-gain frequency above 2 MHz at every corner and crossing. The ref_trimmed and ref_startup rows were not run because no device of the reference, the trim or the start-up changed.

The sizes are kept, because every binding row held. The nf_ssb row stays a stretch row and is listed in signoff/pending with its figures.

These checks were not made on the schematic:

- The lo_if_feedthrough row needs five mismatch samples, and with `--samples 0` the row is left out. Without mismatch the LO at the IF reads below -148 dBc with both size sets. The row is judged on the extracted core with its five samples in CI.
- No noise figure was taken at the crossings, as stated above.

The drawn core was redrawn at these sizes by `make layout` and passes the kit's DRC and LVS decks and `make rules`. The figures of the extracted core are in the README's results.

Second attempt: wider RF pair
-----------------------------

The noise that the PMOS loads add at the IF is most of D. Referred to the input it scales as the loads' gm over the square of the RF pair's gm, so a wider RF pair at the same current lowers both D/S and the pair's own W/S. The RF fingers were widened from 3 to 4 um (w=88u ng=22, and xrep_rf in niara_bias from 3 to 4 um so that the pair keeps its current). The sense resistors xRSP and xRSN were shortened from 11.5 to 10.6 um to hold the gain. The figures are from `signoff sim signoff/niara_mixer.toml noise mixer --corner CORNER --schematic --samples 0 -j 2` in a copy of the tree with those three changes, against the same command on the sizes kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - nf_ssb, kept and tried
     - Gain, kept and tried
     - Supply current, kept and tried
   * - tt
     - 14.85, 14.16 dB
     - 11.61, 12.10 dB
     - 4.87, 4.90 mA
   * - ss_cold
     - 14.09, 13.38 dB
     - 12.54, 13.02 dB
     - 3.51, 3.53 mA
   * - ff_hot
     - 15.81, 15.11 dB
     - 10.20, 10.73 dB
     - 5.94, 5.98 mA

The estimate falls by 0.7 dB at each corner and still misses 14 dB at tt and ff_hot, while the gain at ss_cold rises to 13.02 dB, past the gain row's 13 dB. The change was not kept, and it was not taken to the crossings, the layout or the other benches.

Analysis
--------

At ff_hot, the worst corner, F is 38.1 and must fall to 25.1. The termination alone sets F to at least 2 (1 + 1.24) = 4.5, and the PMOS loads give (pi/2)^2 x 8.93 = 22.0. Sizes at the same currents move the loads' share only as the square of the RF pair's gm over the loads' gm. The loads already run at the highest current density that the headroom at ff, 85 C, 1.14 V allows (see Headroom under the first attempt), and a wider RF pair raises the gain at ss_cold past 13 dB, as the second attempt shows. A 14 dB estimate at every corner needs about 1.5 times the RF pair's gm without more load gm, for example by a bleed current into the switch sources or by more current through the whole core within the 8 mA supply row, and a redrawn core. Neither is part of this design.
