* RSP-14T strike on Q, S0 and S1 of a cell storing a 1
* Three copies of the cell store Q = S1 = VDD and QB = S0 = 0. Each is struck at one
* storage node by the double exponential I0 (exp(-t/tau_a) - exp(-t/tau_b)) from the
* onset at 100 ps: Q pulled down (xdut), S0 pushed up (xdut_s0) and S1 pulled down (xdut_s1).
* The stored state is checked at 90 ps, and the window runs 2.1 ns past the onset.

.param vdd=1.2 charge=24f tau_a=200p tau_b=50p onset=100p
.param i0={charge/(tau_a-tau_b)}

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

xdut bl blb wl vdd 0 rsp14t
xdut_s0 bl blb wl vdd 0 rsp14t
xdut_s1 bl blb wl vdd 0 rsp14t

* strike currents, each flowing from the first node to the second, on the named net
istrike_q xdut.q 0 exp(0 {i0} {onset} {tau_b} {onset} {tau_a})
istrike_s0 0 xdut_s0.s0 exp(0 {i0} {onset} {tau_b} {onset} {tau_a})
istrike_s1 xdut_s1.s1 0 exp(0 {i0} {onset} {tau_b} {onset} {tau_a})

.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)={vdd}
.ic v(xdut_s0.q)={vdd} v(xdut_s0.qb)=0 v(xdut_s0.s0)=0 v(xdut_s0.s1)={vdd}
.ic v(xdut_s1.q)={vdd} v(xdut_s1.qb)=0 v(xdut_s1.s0)=0 v(xdut_s1.s1)={vdd}

.control
save v(vdd) v(xdut.q) v(xdut.qb) v(xdut.s0) v(xdut.s1) v(xdut_s0.q) v(xdut_s0.qb) v(xdut_s0.s0) v(xdut_s0.s1)
save v(xdut_s1.q) v(xdut_s1.qb) v(xdut_s1.s0) v(xdut_s1.s1) @istrike_q[current] @istrike_s0[current] @istrike_s1[current]
let window_end = 2.2n
tran 1p $&window_end
write strike.raw v(vdd) @istrike_q[current] @istrike_s0[current] @istrike_s1[current]

* refuse a run that stopped before the end of its window
let stopped = time[length(time) - 1]
if stopped lt window_end - 1p
  echo "error: the transient stopped at $&stopped s, before the end of its window"
  quit 1
end

* check the stored state of every copy 10 ps before the onset
let supply = v(vdd)[0]
let good = 0.9 * supply
meas tran q_q_before find v(xdut.q) at=90p
meas tran qb_q_before find v(xdut.qb) at=90p
meas tran s0_q_before find v(xdut.s0) at=90p
meas tran s1_q_before find v(xdut.s1) at=90p
meas tran q_s0_before find v(xdut_s0.q) at=90p
meas tran qb_s0_before find v(xdut_s0.qb) at=90p
meas tran s0_s0_before find v(xdut_s0.s0) at=90p
meas tran s1_s0_before find v(xdut_s0.s1) at=90p
meas tran q_s1_before find v(xdut_s1.q) at=90p
meas tran qb_s1_before find v(xdut_s1.qb) at=90p
meas tran s0_s1_before find v(xdut_s1.s0) at=90p
meas tran s1_s1_before find v(xdut_s1.s1) at=90p
let held_q = (q_q_before - qb_q_before ge good) and (s1_q_before - s0_q_before ge good)
let held_s0 = (q_s0_before - qb_s0_before ge good) and (s1_s0_before - s0_s0_before ge good)
let held_s1 = (q_s1_before - qb_s1_before ge good) and (s1_s1_before - s0_s1_before ge good)
let held = held_q and held_s0 and held_s1
let stored_1 = q_q_before - qb_q_before
echo q_minus_qb_v = $&stored_1

if held
  * a copy holds only when both stored differences are still 0.9 VDD at the end
  let last = length(time) - 1
  let kept_q = (v(xdut.q)[last] - v(xdut.qb)[last] ge good) and (v(xdut.s1)[last] - v(xdut.s0)[last] ge good)
  let kept_s0 = (v(xdut_s0.q)[last] - v(xdut_s0.qb)[last] ge good) and (v(xdut_s0.s1)[last] - v(xdut_s0.s0)[last] ge good)
  let kept_s1 = (v(xdut_s1.q)[last] - v(xdut_s1.qb)[last] ge good) and (v(xdut_s1.s1)[last] - v(xdut_s1.s0)[last] ge good)
  let flip_q = 1 - kept_q
  let flip_s0 = 1 - kept_s0
  let flip_s1 = 1 - kept_s1

  * peak excursion towards the upset, of the struck node and of the node that blocks it
  meas tran q_low min v(xdut.q) from=100p to=$&window_end
  meas tran q_qb_high max v(xdut.qb) from=100p to=$&window_end
  meas tran s0_high max v(xdut_s0.s0) from=100p to=$&window_end
  meas tran s0_q_low min v(xdut_s0.q) from=100p to=$&window_end
  meas tran s1_low min v(xdut_s1.s1) from=100p to=$&window_end
  meas tran s1_qb_high max v(xdut_s1.qb) from=100p to=$&window_end
  let q_excursion_mv = (q_q_before - q_low) * 1000
  let q_blocking_qb_excursion_mv = (q_qb_high - qb_q_before) * 1000
  let s0_excursion_mv = (s0_high - s0_s0_before) * 1000
  let s0_blocking_q_excursion_mv = (q_s0_before - s0_q_low) * 1000
  let s1_excursion_mv = (s1_s1_before - s1_low) * 1000
  let s1_blocking_qb_excursion_mv = (s1_qb_high - qb_s1_before) * 1000

  * charge delivered by each source over the whole window
  meas tran charge_q integ @istrike_q[current] from=0 to=$&window_end
  meas tran charge_s0 integ @istrike_s0[current] from=0 to=$&window_end
  meas tran charge_s1 integ @istrike_s1[current] from=0 to=$&window_end
  let charge_q_fc = charge_q * 1e15
  let charge_s0_fc = charge_s0 * 1e15
  let charge_s1_fc = charge_s1 * 1e15

  echo flip_q = $&flip_q
  echo flip_s0 = $&flip_s0
  echo flip_s1 = $&flip_s1
  echo q_excursion_mv = $&q_excursion_mv
  echo q_blocking_qb_excursion_mv = $&q_blocking_qb_excursion_mv
  echo s0_excursion_mv = $&s0_excursion_mv
  echo s0_blocking_q_excursion_mv = $&s0_blocking_q_excursion_mv
  echo s1_excursion_mv = $&s1_excursion_mv
  echo s1_blocking_qb_excursion_mv = $&s1_blocking_qb_excursion_mv
  echo charge_q_fc = $&charge_q_fc
  echo charge_s0_fc = $&charge_s0_fc
  echo charge_s1_fc = $&charge_s1_fc
else
  echo state lost: a copy does not hold its stored 1 before the strike and no figure is printed
end
.endc
.end
