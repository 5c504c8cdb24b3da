* RSP-14T hold leakage for the sizing equations' test

.lib cornerMOSlv.lib mos_{corner}
.include rsp14t.spice
.temp {temp}

vdd vdd 0 1.2
vbl bl 0 1.2
vblb blb 0 1.2
vwl wl 0 0
xdut bl blb wl vdd 0 rsp14t

.nodeset v(xdut.q)=1.2 v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)=1.2

.control
op
let q_minus_qb = v(xdut.q) - v(xdut.qb)
let leakage_pa = -(i(vdd) + i(vbl) + i(vblb)) * 1e12
echo q_minus_qb = $&q_minus_qb
echo leakage_pa = $&leakage_pa
.endc
.end
