* Gate current of single RSP-14T devices at their stored-1 terminal voltages
* Each gate is fed through its own 0 V source, so that i(vg...) is the current into that gate.
* On: N1 (gate Q high, drain QB and source low) and P6 (gate S0 low, drain a6 and source VDD high).
* Off: N2 (gate QB low, drain Q high) and P2 (gate Q high, drain QB low, source a3).

.lib cornerMOSlv.lib mos_{corner}
.temp {temp}

vdd vdd 0 1.2
va3 a3 0 {a3}

vgn1 vdd gn1 0
xn1 0 gn1 0 0 sg13_lv_nmos w={n1_w}u l={n1_l}u pre_layout={pre_layout}

vgp6 0 gp6 0
xp6 vdd gp6 vdd vdd sg13_lv_pmos w={p6_w}u l={p6_l}u pre_layout={pre_layout}

vgn2 0 gn2 0
xn2 vdd gn2 0 0 sg13_lv_nmos w={n2_w}u l={n2_l}u pre_layout={pre_layout}

vgp2 vdd gp2 0
xp2 0 gp2 a3 vdd sg13_lv_pmos w={p2_w}u l={p2_l}u pre_layout={pre_layout}

.control
op
let on_nmos_pa = i(vgn1) * 1e12
let on_pmos_pa = i(vgp6) * 1e12
let off_nmos_pa = i(vgn2) * 1e12
let off_pmos_pa = i(vgp2) * 1e12
echo on_nmos_pa = $&on_nmos_pa
echo on_pmos_pa = $&on_pmos_pa
echo off_nmos_pa = $&off_nmos_pa
echo off_pmos_pa = $&off_pmos_pa
.endc
.end
