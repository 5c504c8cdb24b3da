* cell_no_s1, cell_rc with S1 renamed a7, for the wiring-allowance tests
.subckt cell_no_s1 BL BLB WL VDD VSS
X0 q__p0 qb__p0 VSS VSS sg13_lv_nmos ad=0.145p pd=1.15u as=0.2375p ps=1.95u w=0.5u l=0.13u
X1 qb__p1 q__p1 VSS VSS sg13_lv_nmos ad=0.145p pd=1.15u as=0.2375p ps=1.95u w=0.5u l=0.13u
X2 a7 qb__p2 VSS VSS sg13_lv_nmos ad=0.2375p pd=1.95u as=0.2375p ps=1.95u w=0.5u l=0.13u
X3 s0__p0 q__p2 VSS VSS sg13_lv_nmos ad=0.2375p pd=1.95u as=0.2375p ps=1.95u w=0.5u l=0.13u
X4 BL WL__p0 q__p0 VSS sg13_lv_nmos ad=0.1425p pd=1.55u as=0.145p ps=1.15u w=0.3u l=0.13u
X5 BLB WL__p1 qb__p1 VSS sg13_lv_nmos ad=0.1425p pd=1.55u as=0.145p ps=1.15u w=0.3u l=0.13u
Rw0 q q__p0 10
Rw1 q q__p1 12
Rw2 q q__p2 11
Rw3 qb qb__p0 9
Rw4 qb qb__p1 9
Rw5 qb qb__p2 9
Rw6 s0 s0__p0 20
Rw7 a7 a7__p1 20
Rw8 WL WL__p0 25
Rw9 WL WL__p1 25
* Q to QB in two parts, 1.2f and 0.8f
Cw0 q__p0 qb__p0 1.2f
Cw1 q__p1 qb 0.8e-15
Cw2 q__p2 VSS 0.5f
Cw3 q__p0 WL__p0 0.3f
Cw4 q__p1 s0__p0 0.15f
Cw5 qb__p2 WL__p1 1.1f
Cw6 qb__p1 VSS 0.4f
Cw7 qb__p0 a7 50a
Cw8 s0__p0 a7 0.9f
Cw9 s0__p0 WL__p0 0.7f
Cw10 s0__p0 VDD 0.25f
Cw11 a7 VDD 0.35f
Cw12 a7 VSS 0.1f
* one capacitor inside Q, and one on BL alone
Cw13 q__p0 q__p1 0.5f
Cw14 BL VSS 2f
.ends cell_no_s1
