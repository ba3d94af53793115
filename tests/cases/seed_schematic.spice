* Small hierarchical transmitter for the nodeset tests: a buffer chain from CLK and a VCTRL-driven bias.
.subckt seed_buffer A Y VDD VSS
XMP1 m A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 m A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 Y m VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 Y m VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt uwb_tx CLK VCTRL OUTP OUTN VBN VBP VDDL VDD VSS
XB1 CLK OUTP VDD VSS seed_buffer
XB2 OUTP OUTN VDD VSS seed_buffer
XMB VBN VCTRL VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
RB VDDL VBN 20k
XMD VBP VBP VDDL VDDL sg13_lv_pmos w=1u l=1u ng=1 m=1
RD VBP VSS 50k
.ends
