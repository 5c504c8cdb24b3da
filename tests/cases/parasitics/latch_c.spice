* latch_c, the wiring of latch_rc extracted without resistance
.subckt latch_c BL WL VDD VSS
X0 q qb VSS VSS sg13_lv_nmos ad=0.145p pd=1.15u as=0.2375p ps=1.95u w=0.5u l=0.13u
X1 q qb a1 VDD sg13_lv_pmos ad=26.25f pd=0.5u as=0.11625p ps=1.55u w=0.15u l=0.13u
X2 a1 WL VDD VDD sg13_lv_pmos ad=71.25f pd=0.95u as=26.25f ps=0.5u w=0.15u l=0.13u
X3 BL WL q VSS sg13_lv_nmos ad=0.1425p pd=1.55u as=0.145p ps=1.15u w=0.3u l=0.13u
Cw0 q WL 0.25f
Cw1 VDD q 0.5f
Cw2 q VSS 1.5f
Cw3 q qb 2f
Cw4 qb WL 1f
Cw5 qb VSS 0.75f
Cw6 a1 VDD 0.1f
.ends latch_c
