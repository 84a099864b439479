* cells of a run with the merged core
.subckt niara_core VDD VSS
.ends niara_core
