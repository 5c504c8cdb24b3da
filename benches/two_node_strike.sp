* RSP-14T struck on two nodes at once
* The charge of one 24 fC strike is shared equally between two nodes, as when one
* particle crosses two drains. Three copies of the cell store Q = 1, and each is struck
* on one pair: Q and S1 pulled down (N2 or N5 beside N0), Q pulled down with QB pushed
* up (N2 beside P2), and S0 and QB pushed up (P1 beside P2).

.lib cornerMOSlv.lib mos_tt
.include rsp14t.spice
.param vdd=1.2 charge=12f tau_a=200p tau_b=50p onset=100p
.param i0={charge/(tau_a-tau_b)}
.temp 27

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

xqs1 bl blb wl vdd 0 rsp14t
xqqb bl blb wl vdd 0 rsp14t
xs0qb bl blb wl vdd 0 rsp14t

* strike currents, I(t) = i0 (exp(-t/tau_a) - exp(-t/tau_b)) from the onset
iq1 xqs1.q 0 exp(0 {i0} {onset} {tau_b} {onset} {tau_a})
is1 xqs1.s1 0 exp(0 {i0} {onset} {tau_b} {onset} {tau_a})
iq2 xqqb.q 0 exp(0 {i0} {onset} {tau_b} {onset} {tau_a})
iqb2 0 xqqb.qb exp(0 {i0} {onset} {tau_b} {onset} {tau_a})
is03 0 xs0qb.s0 exp(0 {i0} {onset} {tau_b} {onset} {tau_a})
iqb3 0 xs0qb.qb exp(0 {i0} {onset} {tau_b} {onset} {tau_a})

.ic v(xqs1.q)={vdd} v(xqs1.qb)=0 v(xqs1.s0)=0 v(xqs1.s1)={vdd}
.ic v(xqqb.q)={vdd} v(xqqb.qb)=0 v(xqqb.s0)=0 v(xqqb.s1)={vdd}
.ic v(xs0qb.q)={vdd} v(xs0qb.qb)=0 v(xs0qb.s0)=0 v(xs0qb.s1)={vdd}

.control
* run 2 ns past the onset, and refuse a run that stopped short of it
let window = 2.1n
tran 1p $&window
let stopped = time[length(time) - 1]
if stopped lt window - 1p
  echo "error: the transient stopped at $&stopped s, before the end of its window"
  quit 1
end
linearize v(xqs1.q) v(xqs1.qb) v(xqqb.q) v(xqqb.qb) v(xs0qb.q) v(xs0qb.qb)
let qs1 = v(xqs1.q) - v(xqs1.qb)
let qqb = v(xqqb.q) - v(xqqb.qb)
let s0qb = v(xs0qb.q) - v(xs0qb.qb)

* check the stored state 10 ps before the strike, on the 1 ps grid, against 0.9 VDD
let before = 90
if qs1[before] lt 1.08 or qqb[before] lt 1.08 or s0qb[before] lt 1.08
  echo "error: the cells do not hold Q = 1 before the strike"
  quit 1
end

* read each cell 2 ns after the onset: a flip leaves Q below QB
let after = length(qs1) - 1
let flip_q_s1 = qs1[after] lt 0
let flip_q_qb = qqb[after] lt 0
let flip_s0_qb = s0qb[after] lt 0
echo "flip_q_s1 = $&flip_q_s1"
echo "flip_q_qb = $&flip_q_qb"
echo "flip_s0_qb = $&flip_s0_qb"
.endc
.end
