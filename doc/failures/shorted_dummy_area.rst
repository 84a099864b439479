Merged netlist refused the quad's dummies
=========================================

After the redraw added a dummy at each end of both quad rows, tools/merge_fingers.py refused Magic's netlist: "X46: the merged as is zero, and the kit would compute its own junction areas".

Cause
  Every terminal of a dummy is VSS, so its source and drain are one net. Magic then gives the finger's whole diffusion to its drain (ad = 1.02p, as = 0), and the twelve fingers of the RF row's and the quad's dummies, which form one group, sum to an as of zero.

Fix
  For a group whose source and drain are one net, the merge splits the summed areas and perimeters evenly between the two, which keeps the extracted total and leaves the kit nothing to compute. tests/test_merge_fingers.py holds the case.
