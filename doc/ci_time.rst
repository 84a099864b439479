CI time
=======

One run of .ci/run on a clean clone, with an empty HOME, on a machine with 8 cores, took 673 s of wall time from start to end, against the 30 minutes aimed at. Of that, `make test` took 666 s: the Python tests under a second, the spec group of `signoff run signoff/niara_mixer.toml` 546 s, and the two planted faults 118 s; installing make, patch, numpy and pytest took the rest.

The whole-macro transient of the mixer bench at tt simulates 400 ns and took 92 s of one core in that run, with the other benches running beside it.
