* net a with a piece cut off from its driving point a__src
.subckt floating IN VSS
R1 a__src a__n1 100
R2 a__n2 a__n3 100
C1 a__n1 VSS 1f
C2 a__n3 VSS 1f
.ends floating
