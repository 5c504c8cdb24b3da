* latch_rc, a hand-written RC extraction for the wiring reader tests
.subckt latch_rc BL WL VDD VSS
X0 Q__p0 qb__p0 VSS__p2 VSS sg13_lv_nmos ad=0.145p pd=1.15u as=0.2375p
+ ps=1.95u w=0.5u l=0.13u
X1 q__p1 QB__p1 a1__a_10_20t0 VDD sg13_lv_pmos ad=26.25f pd=0.5u as=0.11625p ps=1.55u w=0.15u l=0.13u
X2 a1 wl__p1 VDD__p0 VDD sg13_lv_pmos ad=71.25f pd=0.95u as=26.25f ps=0.5u w=0.15u l=0.13u
X3 BL WL__p0 q VSS sg13_lv_nmos ad=0.1425p pd=1.55u as=0.145p ps=1.15u w=0.3u l=0.13u
Rw0 q Q__p0 10.5
Rw1 q q__p1 12.25
Rw2 qb qb__p0 8
Rw3 qb QB__p1 9.5
Rw4 VSS VSS__p2 20
Rw5 VDD VDD__p0 15
Rw6 WL WL__p0 25
Rw7 WL wl__p1 25
Rw8 a1 a1__a_10_20t0 35
* the couplings of q, smallest first
Cw0 q__p1 WL__p0 2.5e-16
Cw1 VDD__p0 q 0.5f
Cw2 Q__p0 VSS 1f
Cw3 q__p1 VSS__p2 0.5e-15
Cw4 Q__p0 qb__p0 1.2f
Cw5 q__p1 qb 8e-16
* two capacitors inside one net each
Cw6 Q__p0 q__p1 3f
Cw7 VSS VSS__p2 1f
Cw8 qb__p0 WL__p0 0.4f
Cw9 QB__p1 wl__p1 0.6f
Cw10 QB__p1 VSS 0.75f
Cw11 a1__a_10_20t0 VDD__p0 0.1f
.ends latch_rc
