* OFFSET CIRCUIT
* The macro with its trim logic, RF off and terminated. Every offset run of a seed uses
* exactly this netlist and changes only parameters, so the mismatch draw stays the same.
.include ../../spice/lm_top.spice
.include harness.sp
.include trim_sequence.sp

vrf rf_src 0 dc 0
rrf rf_src rf_in 50

* KLU gave the same offset as SPARSE within 1 nV on a write-back and took 10% less CPU
.options klu
