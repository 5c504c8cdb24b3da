* RSP-14T write time, a 0 and a 1 each written into the opposite stored value
* xdut stores 1 and is written 0 (QB rises), xdut_w1 stores 0 and is written 1
* (Q rises). Each bitline carries 20 fF and is driven by an inverter of kit devices
* whose input is fixed, so the bitlines are settled before WL rises at 100 ps with a
* 20 ps edge. The time runs from WL at 50% to the rising storage node at 90% VDD.

.param vdd=1.2 cbit=20f

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vwl wl 0 pwl(0 0 100p 0 120p {vdd})

* bitline drivers, an input at VDD pulls its bitline low
xdrive_bl0_n bl0 high 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive_bl0_p bl0 high vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrive_blb0_n blb0 0 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive_blb0_p blb0 0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrive_bl1_n bl1 0 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive_bl1_p bl1 0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrive_blb1_n blb1 high 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive_blb1_p blb1 high vdd vdd sg13_lv_pmos w=4u l=0.13u
cbl0 bl0 0 {cbit}
cblb0 blb0 0 {cbit}
cbl1 bl1 0 {cbit}
cblb1 blb1 0 {cbit}

xdut bl0 blb0 wl vdd 0 rsp14t
xdut_w1 bl1 blb1 wl vdd 0 rsp14t

.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)={vdd}
.ic v(xdut_w1.q)=0 v(xdut_w1.qb)={vdd} v(xdut_w1.s0)={vdd} v(xdut_w1.s1)=0

.control
tran 1p 12n
write write_time.raw v(vdd) v(wl) v(xdut.q) v(xdut.qb) v(xdut_w1.q) v(xdut_w1.qb) v(bl0) v(blb1)

* check both stored values just before WL rises
meas tran q0_before find v(xdut.q) at=90p
meas tran qb0_before find v(xdut.qb) at=90p
meas tran q1_before find v(xdut_w1.q) at=90p
meas tran qb1_before find v(xdut_w1.qb) at=90p
let stored_1 = q0_before - qb0_before
let stored_0 = qb1_before - q1_before
let held = (stored_1 ge 0.9 * v(vdd)[0]) and (stored_0 ge 0.9 * v(vdd)[0])
echo q_minus_qb_v = $&stored_1
echo qb_minus_q_v = $&stored_0

if held
  let half = 0.5 * v(vdd)[0]
  let high90 = 0.9 * v(vdd)[0]
  meas tran t_wl when v(wl)=$&half rise=1
  meas tran t_qb when v(xdut.qb)=$&high90 rise=1 td=$&t_wl
  meas tran t_q when v(xdut_w1.q)=$&high90 rise=1 td=$&t_wl
  let write_0_ps = (t_qb - t_wl) * 1e12
  let write_1_ps = (t_q - t_wl) * 1e12
  let write_time_ps = write_0_ps
  if write_1_ps gt write_0_ps
    let write_time_ps = write_1_ps
  end
  echo write_0_ps = $&write_0_ps
  echo write_1_ps = $&write_1_ps
  echo write_time_ps = $&write_time_ps
else
  echo state lost: a stored difference is under 0.9 VDD before WL rises and no figure is printed
end
.endc
.end
