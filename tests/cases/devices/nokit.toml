# device table for a kit this project does not use
kit = "nokit"

[sweep]
widths_um = [0.15, 1.0]
lengths_um = [0.13, 1.0]
body_phi_v = 0.8
