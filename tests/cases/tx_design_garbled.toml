kit = "ihp-sg13g2"

[cell.uwb_bridge]
weights = [0.5, 0.75, 0.9, 1.0

[bench]
vctrl_fixed = 0.5
