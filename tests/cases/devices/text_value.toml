# device table with a word where a number belongs
kit = "ihp-sg13g2"

[sweep]
widths_um = [0.15, 1.0]
lengths_um = [0.13, 1.0]
body_phi_v = "high"
gate_leakage_lengths_um = [0.13, 10.0]
on_gate_pre_layout = [1, 0]
on_gate_widths_um = [0.15, 1.0]
on_gate_lengths_um = [0.13, 1.0]
