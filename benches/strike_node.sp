* RSP-14T strike on one storage node, for the critical charge study
* One cell stores the value of the parameter stored (1: Q = S1 = VDD, 0: Q = S1 = 0).
* The writer gives charge, stored and one of pull_q, pull_qb, pull_s0 and pull_s1 as 1
* (the node is pulled down) or -1 (pushed up), the others 0, on a .param line. The
* strike is the double exponential I0 (exp(-t/tau_a) - exp(-t/tau_b)) from the onset
* at 100 ps. The stored state is read at 90 ps and the end state 2.1 ns past the onset.

.param vdd=1.2 tau_a=200p tau_b=50p onset=100p
.param i0={charge/(tau_a-tau_b)}

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

xdut bl blb wl vdd 0 rsp14t

* strike currents, each flowing from the named net to ground when its pull is 1
istrike_q xdut.q 0 exp(0 {pull_q*i0} {onset} {tau_b} {onset} {tau_a})
istrike_qb xdut.qb 0 exp(0 {pull_qb*i0} {onset} {tau_b} {onset} {tau_a})
istrike_s0 xdut.s0 0 exp(0 {pull_s0*i0} {onset} {tau_b} {onset} {tau_a})
istrike_s1 xdut.s1 0 exp(0 {pull_s1*i0} {onset} {tau_b} {onset} {tau_a})

.ic v(xdut.q)={stored*vdd} v(xdut.qb)={(1-stored)*vdd} v(xdut.s0)={(1-stored)*vdd} v(xdut.s1)={stored*vdd}

.control
save v(vdd) v(xdut.q) v(xdut.qb) v(xdut.s0) v(xdut.s1)
let window_end = 2.2n
tran 1p $&window_end

* refuse a run that stopped before the end of its window
let stopped = time[length(time) - 1]
if stopped lt window_end - 1p
  echo "error: the transient stopped at $&stopped s, before the end of its window"
  quit 1
end

* print the state before the onset and at the end, which the study judges
let supply = v(vdd)[0]
let last = length(time) - 1
meas tran q_before find v(xdut.q) at=90p
meas tran qb_before find v(xdut.qb) at=90p
meas tran s0_before find v(xdut.s0) at=90p
meas tran s1_before find v(xdut.s1) at=90p
let q_end = v(xdut.q)[last]
let qb_end = v(xdut.qb)[last]
let s0_end = v(xdut.s0)[last]
let s1_end = v(xdut.s1)[last]
echo supply_v = $&supply
echo q_end = $&q_end
echo qb_end = $&qb_end
echo s0_end = $&s0_end
echo s1_end = $&s1_end
.endc
.end
