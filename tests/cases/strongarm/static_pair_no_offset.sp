* Static nMOS pair that prints its bias and no offset, a test input that must fail
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=1
.temp 27

.param width=0.15u length=0.13u density=3.138u

i1 0 g1 {density * width / length}
i2 0 g2 {density * width / length}
x1 g1 g1 0 0 sg13_lv_nmos w={width} l={length} ng=1
x2 g2 g2 0 0 sg13_lv_nmos w={width} l={length} ng=1

.control
op
let gate_v = (v(g1) + v(g2)) / 2
echo gate_v = $&gate_v
.endc
.end
