* resistor line without its value
.subckt garbled IN VSS
R1 a__src a__n1 100
R2 a__n1 a__n2
C1 a__n2 VSS 1f
.ends garbled
