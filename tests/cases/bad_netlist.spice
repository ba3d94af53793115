* a stage with a resistor line, which the reader does not know

.subckt uwb_stage IN OUT VBN VBP VDD VSS
R1 x OUT 1k
XMP x IN np VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN x IN nn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
