* Gate-source shift of sg13_lv_nmos for 2 nm more length at one current per square, tt 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

* the offset-law test sets the current per square
.param density=3.138u

* feed each diode-connected device the same current per square
i1 0 g1 {density * 0.15 / 0.13}
i2 0 g2 {density * 0.15 / 0.132}
i3 0 g3 {density * 4 / 4}
i4 0 g4 {density * 4 / 4.002}
x1 g1 g1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
x2 g2 g2 0 0 sg13_lv_nmos w=0.15u l=0.132u ng=1
x3 g3 g3 0 0 sg13_lv_nmos w=4u l=4u ng=1
x4 g4 g4 0 0 sg13_lv_nmos w=4u l=4.002u ng=1

.control
op
let shift_small_mv = (v(g2) - v(g1)) * 1000
let shift_large_mv = (v(g4) - v(g3)) * 1000
echo shift_small_mv = $&shift_small_mv
echo shift_large_mv = $&shift_large_mv
echo gate_small_v = $&v(g1)
echo gate_large_v = $&v(g3)
.endc
.end
