* seed_schematic.spice flattened by hand in the form Magic writes: x1/n becomes x1_n, and a net's
* further pieces are NET__SUFFIX, joined by wiring resistors Rw and loaded by wiring capacitors Cw.
.subckt uwb_tx CLK VCTRL OUTP OUTN VBN VBP VDDL VDD VSS
X0 xb1_m__a_1 CLK VDD__a_2 VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 xb1_m CLK VSS__a_3 VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X2 OUTP__a_4 xb1_m VDD__a_2 VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
X3 OUTP xb1_m__a_1 VSS__a_3 VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X4 xb2_m OUTP__a_4 VDD VDD sg13_lv_pmos w=1u l=0.13u
+ pre_layout=0
X5 xb2_m OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X6 OUTN xb2_m VDD VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
X7 OUTN xb2_m VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X8 VBN VCTRL VSS VSS sg13_lv_nmos w=1u l=1u pre_layout=0
RB VDDL VBN 20k
X9 VBP VBP VDDL VDDL sg13_lv_pmos w=1u l=1u pre_layout=0
RD VBP a_5_6 50k
Rw0 a_5_6 VSS 2
Rw1 xb1_m xb1_m__a_1 3.5
Rw2 VDD VDD__a_2 1.5
Rw3 VSS VSS__a_3 1.5
Rw4 OUTP OUTP__a_4 2.5
Cw0 xb1_m VSS 1.2f
Cw1 OUTP__a_4 VSS 2.0f
.ends uwb_tx
