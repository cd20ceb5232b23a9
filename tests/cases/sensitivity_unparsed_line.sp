* Sensitivity parser case: an element the parser does not know

.subckt case_top A Y VDD VSS
q1 Y A VSS npn_model
.ends case_top
