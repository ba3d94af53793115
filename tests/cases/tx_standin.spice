* Stand-in transmitter for the bench tests: the real delay line and a plain H-bridge.
* Include cells/uwb_vcdl.spice before this file.

* tap driver: true and complement of a tap, the complement one inverter ahead
.subckt tx_tap_driver S T B VDD VSS
XMP1 d1 S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 d1 S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 d2 d1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMN2 d2 d1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP3 B d2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMN3 B d2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMP4 T B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMN4 T B VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
.ends

.subckt uwb_tx CLK VCTRL OUTP OUTN VBN VBP VDDL VDD VSS
XL CLK VCTRL S0 S1 S2 S3 S4 S5 S6 S7 S8 VBN VBP VDDL VSS uwb_vcdl
XD0 S0 T0 B0 VDD VSS tx_tap_driver
XD1 S1 T1 B1 VDD VSS tx_tap_driver
XD2 S2 T2 B2 VDD VSS tx_tap_driver
XD3 S3 T3 B3 VDD VSS tx_tap_driver
XD4 S4 T4 B4 VDD VSS tx_tap_driver
XD5 S5 T5 B5 VDD VSS tx_tap_driver
XD6 S6 T6 B6 VDD VSS tx_tap_driver
XD7 S7 T7 B7 VDD VSS tx_tap_driver
XD8 S8 T8 B8 VDD VSS tx_tap_driver

* window 1, weight 0.5
XP1A p1 T0 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=8 m=1
XP1B OUTP B1 p1 VDD sg13_lv_pmos w=20u l=0.13u ng=8 m=1
XN1A OUTN T1 n1 VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XN1B n1 B0 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1
* window 2, weight 0.75
XP2A p2 T1 VDD VDD sg13_lv_pmos w=30u l=0.13u ng=8 m=1
XP2B OUTN B2 p2 VDD sg13_lv_pmos w=30u l=0.13u ng=8 m=1
XN2A OUTP T2 n2 VSS sg13_lv_nmos w=15u l=0.13u ng=4 m=1
XN2B n2 B1 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=4 m=1
* window 3, weight 0.9
XP3A p3 T2 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=8 m=1
XP3B OUTP B3 p3 VDD sg13_lv_pmos w=36u l=0.13u ng=8 m=1
XN3A OUTN T3 n3 VSS sg13_lv_nmos w=18u l=0.13u ng=4 m=1
XN3B n3 B2 VSS VSS sg13_lv_nmos w=18u l=0.13u ng=4 m=1
* window 4, weight 1
XP4A p4 T3 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 m=1
XP4B OUTN B4 p4 VDD sg13_lv_pmos w=40u l=0.13u ng=8 m=1
XN4A OUTP T4 n4 VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XN4B n4 B3 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
* window 5, weight 1
XP5A p5 T4 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 m=1
XP5B OUTP B5 p5 VDD sg13_lv_pmos w=40u l=0.13u ng=8 m=1
XN5A OUTN T5 n5 VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XN5B n5 B4 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
* window 6, weight 0.9
XP6A p6 T5 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=8 m=1
XP6B OUTN B6 p6 VDD sg13_lv_pmos w=36u l=0.13u ng=8 m=1
XN6A OUTP T6 n6 VSS sg13_lv_nmos w=18u l=0.13u ng=4 m=1
XN6B n6 B5 VSS VSS sg13_lv_nmos w=18u l=0.13u ng=4 m=1
* window 7, weight 0.75
XP7A p7 T6 VDD VDD sg13_lv_pmos w=30u l=0.13u ng=8 m=1
XP7B OUTP B7 p7 VDD sg13_lv_pmos w=30u l=0.13u ng=8 m=1
XN7A OUTN T7 n7 VSS sg13_lv_nmos w=15u l=0.13u ng=4 m=1
XN7B n7 B6 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=4 m=1
* window 8, weight 0.5
XP8A p8 T7 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=8 m=1
XP8B OUTN B8 p8 VDD sg13_lv_pmos w=20u l=0.13u ng=8 m=1
XN8A OUTP T8 n8 VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XN8B n8 B7 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1

* idle level of both legs
XDP OUTP OUTP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDN OUTN OUTN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
