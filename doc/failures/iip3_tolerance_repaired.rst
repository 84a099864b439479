Two-tone tolerance missed after the merge was repaired
======================================================

With the merged netlist written as copies under m and the core redrawn, the tolerance bench of the two-tone test failed at tt: the products at -34 dBm a tone read -75.83 and -75.81 dBc at reltol=1e-6 and -76.80 and -76.54 dBc at 1e-7, 0.97 dB apart against the 0.5 dB allowed (`signoff sim linearity/niara_mixer.toml iip3_tolerance --corner tt` at commit 4f77deb, merged extraction).

Cause
  The ng merge had read the products about 6 dB high (the note on the merged netlist's products), and reltol=1e-6 had been shown converged on those products, -70.6 dBc at -34 dBm. The repaired netlist reads them 5 dB lower, and there 1e-6 no longer resolves them.

Fix
  bench/two_tone.sp runs at reltol=1e-7, and the tolerance bench reruns the lowest level at 1e-8. They read -76.79 and -76.54 dBc against -76.84 and -76.57 dBc, 0.04 dB apart (the same bench with the deck at 1e-7, on the working tree after commit 9f0ea07). One transient on the merged extraction takes about 10 minutes at 1e-7 and 20 at 1e-8 beside other runs, and a transient's guard is 90 minutes, for Magic's netlist in `make merge-check`.
