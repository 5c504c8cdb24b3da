* RSP-14T strike on one node for the sizing equations' test
* The cell stores Q = 1 and one node is struck from 10 ps by I0 (exp(-t/200p) - exp(-t/50p)).

.lib cornerMOSlv.lib mos_{corner}
.include rsp14t.spice
.param charge={charge} i0={{charge/150p}}
.temp {temp}

vdd vdd 0 1.2
vbl bl 0 1.2
vblb blb 0 1.2
vwl wl 0 0
xdut bl blb wl vdd 0 rsp14t

* strike current, flowing from the first node to the second
istrike {source} {sink} exp(0 {{i0}} 10p 50p 10p 200p)

.ic v(xdut.q)=1.2 v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)=1.2

.control
tran 1p 2.11n
let stopped = time[length(time) - 1]
if stopped lt 2.1n
  echo "error: the transient stopped early"
  quit 1
end
let flipped = v(xdut.q)[length(time) - 1] lt v(xdut.qb)[length(time) - 1]
let q_low = vecmin(v(xdut.q))
let qb_high = vecmax(v(xdut.qb))
let s0_high = vecmax(v(xdut.s0))
let s1_low = vecmin(v(xdut.s1))
echo flipped = $&flipped
echo q_low = $&q_low
echo qb_high = $&qb_high
echo s0_high = $&s0_high
echo s1_low = $&s1_low
.endc
.end
