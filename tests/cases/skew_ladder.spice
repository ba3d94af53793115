* RC ladder with a branch on net a, driven at a__src
.subckt ladder IN VSS
X0 a__src IN VSS VSS sg13_lv_nmos w=1u l=0.13u
R1 a__src a__n1 0.1k
R2 a__n1 a__n2 200
R3 a__n2 a__n3 300
R4 a__n1 a__b1 50
C1 a__n1 VSS 0.5f
C2 b__n0 a__n2 2e-15
C3 a__n3 VSS 0.003p
C4 a__b1 VSS 4f
C5 a__src VSS 1p
C6 c__n0 a__n1 500a
.ends ladder
