* RSP-14T hold leakage
* WL low and both bitlines at VDD. The leakage is the current that the supply and
* the two bitlines deliver to the cell storing Q = 1.

.param vdd=1.2

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

xdut bl blb wl vdd 0 rsp14t

.nodeset v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)={vdd}

.control
op
let stored = v(xdut.q) - v(xdut.qb)
let held = stored ge 0.9 * v(vdd)
echo q_minus_qb_v = $&stored
if held
  let supply_pa = -i(vdd) * 1e12
  let bitline_pa = -(i(vbl) + i(vblb)) * 1e12
  let leakage_pa = supply_pa + bitline_pa
  echo supply_pa = $&supply_pa
  echo bitline_pa = $&bitline_pa
  echo leakage_pa = $&leakage_pa
else
  echo state lost: Q - QB is under 0.9 VDD and no figure is printed
end
.endc
.end
