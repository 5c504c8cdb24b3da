* RSP-14T butterfly halves for the sizing equations' test
* First half: Q and S1 forced together to x, QB read. Second half: QB and S0
* forced together to x, Q read. WL at {wl} V, bitlines at VDD.

.lib cornerMOSlv.lib mos_{corner}
.temp {temp}

vdd vdd 0 1.2
vbl bl 0 1.2
vblb blb 0 1.2
vwl wl 0 {wl}
vx x 0 0

xp3 a3 x vdd vdd sg13_lv_pmos w={P3_w}u l={P3_l}u
xp2 qb x a3 vdd sg13_lv_pmos w={P2_w}u l={P2_l}u
xn1 qb x 0 0 sg13_lv_nmos w={N1_w}u l={N1_l}u
xn4 blb wl qb 0 sg13_lv_nmos w={N4_w}u l={N4_l}u

xp6 a6 x vdd vdd sg13_lv_pmos w={P6_w}u l={P6_l}u
xp4 q x a6 vdd sg13_lv_pmos w={P4_w}u l={P4_l}u
xn2 q x 0 0 sg13_lv_nmos w={N2_w}u l={N2_l}u
xn5 bl wl q 0 sg13_lv_nmos w={N5_w}u l={N5_l}u

.control
dc vx 0 1.2 5m
wrdata halves.txt v(qb) v(q)
echo done = 1
.endc
.end
