# device table cut off inside a section header
kit = "ihp-sg13g2"

[sweep
widths_um = [0.15, 0.3
