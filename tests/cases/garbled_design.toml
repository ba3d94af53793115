kit = "ihp-sg13g2"

[cell.uwb_stage]
MP = { type = "pmos", w = 1.0, l = 0.13, ng = 1 }
MN = { type = "nmos", w = 0.5 l = 0.13, ng = 1 }
