* taps S0 and S1 with the buffer of S1 left out
.subckt taps CLK VDD VSS

* XL.XIB MP2 in two fingers and MN2, drains on s0
X1 s0__p xl_xib_c1 VDD VDD sg13_lv_pmos w=2u l=0.13u
X2 VDD xl_xib_c1 s0__p VDD sg13_lv_pmos w=2u l=0.13u
X3 s0__n xl_xib_c1__g VSS VSS sg13_lv_nmos w=1u l=0.13u
* XB.XD0 MP1 and MN1
X4 VDD s0__gp xb_xd0_n1 VDD sg13_lv_pmos w=1u l=0.13u
X5 VSS s0__gn xb_xd0_n1__d VSS sg13_lv_nmos w=0.5u l=0.13u
* XL.XS1 MP, gated by s0
X6 xl_xs1_x s0__in xl_xs1_np VDD sg13_lv_pmos w=2u l=0.13u

R1 s0__p s0__n 70
R2 s0__p s0__m 100
R3 s0__n s0__m 100
R4 s0__m s0__gp 200
R5 s0__m s0__gn 300
R6 s0__m s0__in 1k
C1 s0__m VSS 1f
C2 s0__gp VSS 2f
C3 s0__gn xb_xd0_n1 1f
C4 s0__in VSS 1f
C5 s0__p VSS 5f

* XB.XD1 MP1 and MN1
X9 VDD s1__gp xb_xd1_n1 VDD sg13_lv_pmos w=1u l=0.13u
X10 xb_xd1_n1__d s1__gn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* XL.XS2 MN, gated by s1
X11 xl_xs2_x s1__in xl_xs2_nn VSS sg13_lv_nmos w=1.5u l=0.13u

R7 s1__p s1__n 70
R8 s1__p s1__m 100
R9 s1__n s1__m 100
R10 s1__m s1__gp 100
R11 s1__m s1__gn 400
R12 s1__m s1__in 1k
C6 s1__m VSS 1f
C7 s1__gp VSS 1f
C8 s1__gn VSS 2f
C9 s1__in VSS 1f
C10 s1__n VSS 5f

* coupling between the taps
C11 s0__m s1__m 1f
.ends taps
