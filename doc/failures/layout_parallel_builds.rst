Layout builds side by side
==========================

With the model fault, two planted faults rebuild the layout (`make layout` in their own copies of the project), and signoff plants them side by side. In the clean-clone CI run of commit 20e8f67 the build of sense_resistor_length_model stopped while the kit's PCell library loaded, with `FileNotFoundError: /tmp/via_stack_code_pre.py`, so that fault was reported as an error and niara_mixer ended SIGNOFF FAIL. The run before it (commit a7037b4) had passed the same faults.

Cause
  While it loads, the kit's sg13g2_pycell_lib writes each preprocessed PCell module under a fixed name in the temporary folder, imports it and removes it. Two loads at once in the same folder remove each other's files.

Fix
  layout/niara_core.py points Python's temporary folder at a folder of its own before it imports the library, and removes that folder at exit. Three layout runs started together then all ended without error, and each gave the same geometry as build/gds/niara_core.gds (25599 polygons, 15 labels, the same digest of every polygon). The kit's files are not changed. In the clean-clone CI run of commit cd462d1 the three faults were caught and niara_mixer ended SIGNOFF PASS.
