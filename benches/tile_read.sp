* RSP-14T 2 x 2 tile, written and read again and again as an array reads it
* The tile's VSS is tied to ground at its one VSS port, as its LEF allows, and
* its substrate reaches ground only through the tile. Steps of 3 ns: row 0 is
* written (1, 0), row 1 is written (0, 1), row 0 is read six times and row 1 six
* times. A read precharges both bitlines of each column for 400 ps, raises the
* word line for 1 ns and clocks one StrongARM comparator on each column 300 ps
* after the word line rises. Each bitline carries 20 fF and each comparator
* output 5 fF. The post script samples the comparators before their reset.

.include $ROOT/build/netlist/strongarm.spice
.param vdd=1.2 cbit=20f cout=5f

* inverter and tristate inverter of kit devices
.subckt inverter in out vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends
.subckt tristate in out en enb vdd vss
xn1 mid_n in vss vss sg13_lv_nmos w=4u l=0.13u
xn2 out en mid_n vss sg13_lv_nmos w=4u l=0.13u
xp1 mid_p in vdd vdd sg13_lv_pmos w=8u l=0.13u
xp2 out enb mid_p vdd sg13_lv_pmos w=8u l=0.13u
.ends

vdd vdd 0 {vdd}

* controls, each buffered by two inverters
vwl0 wl0_in 0 pwl(0 0 0.5n 0 0.520n {vdd} 1.5n {vdd} 1.520n 0 6.5n 0 6.520n {vdd} 7.5n {vdd} 7.520n 0
+ 9.5n 0 9.520n {vdd} 10.5n {vdd} 10.520n 0 12.5n 0 12.520n {vdd} 13.5n {vdd} 13.520n 0
+ 15.5n 0 15.520n {vdd} 16.5n {vdd} 16.520n 0 18.5n 0 18.520n {vdd} 19.5n {vdd} 19.520n 0
+ 21.5n 0 21.520n {vdd} 22.5n {vdd} 22.520n 0)
vwl1 wl1_in 0 pwl(0 0 3.5n 0 3.520n {vdd} 4.5n {vdd} 4.520n 0 24.5n 0 24.520n {vdd} 25.5n {vdd} 25.520n 0
+ 27.5n 0 27.520n {vdd} 28.5n {vdd} 28.520n 0 30.5n 0 30.520n {vdd} 31.5n {vdd} 31.520n 0
+ 33.5n 0 33.520n {vdd} 34.5n {vdd} 34.520n 0 36.5n 0 36.520n {vdd} 37.5n {vdd} 37.520n 0
+ 39.5n 0 39.520n {vdd} 40.5n {vdd} 40.520n 0)
vwe we_in 0 pwl(0 0 0.44n 0 0.460n {vdd} 1.6n {vdd} 1.620n 0 3.44n 0 3.460n {vdd} 4.6n {vdd} 4.620n 0)
vpre pre_in 0 pulse(0 {vdd} 400p 20p 20p 2560p 3n)
vclk clk_in 0 pulse(0 {vdd} 6.8n 20p 20p 780p 3n)
xwl0_a wl0_in wl0_b vdd 0 inverter
xwl0_b wl0_b wl0 vdd 0 inverter wn=4u wp=8u
xwl1_a wl1_in wl1_b vdd 0 inverter
xwl1_b wl1_b wl1 vdd 0 inverter wn=4u wp=8u
xwe_a we_in web vdd 0 inverter
xwe_b web we vdd 0 inverter wn=2u wp=4u
xpre_a pre_in pre_b vdd 0 inverter
xpre_b pre_b preb vdd 0 inverter wn=2u wp=4u
xclk_a clk_in clk_b vdd 0 inverter wn=2u wp=4u
xclk_b clk_b clk vdd 0 inverter wn=8u wp=16u

* data of each column: a 1 then a 0 on column 0, a 0 then a 1 on column 1
vd0 d0 0 pwl(0 {vdd} 3n {vdd} 3.020n 0)
vd1 d1 0 pwl(0 0 3n 0 3.020n {vdd})
xd0 d0 d0b vdd 0 inverter
xd1 d1 d1b vdd 0 inverter

* write drivers, precharge and bitline load of each column
xwrite_bl0 d0b bl0 we web vdd 0 tristate
xwrite_blb0 d0 blb0 we web vdd 0 tristate
xwrite_bl1 d1b bl1 we web vdd 0 tristate
xwrite_blb1 d1 blb1 we web vdd 0 tristate
xpre_bl0 bl0 preb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpre_blb0 blb0 preb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpre_bl1 bl1 preb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpre_blb1 blb1 preb vdd vdd sg13_lv_pmos w=2u l=0.13u
cbl0 bl0 0 {cbit}
cblb0 blb0 0 {cbit}
cbl1 bl1 0 {cbit}
cblb1 blb1 0 {cbit}

* one comparator on each column, OUTP high for a stored 1
xsense0 clk bl0 blb0 outp0 outn0 vdd 0 strongarm
xsense1 clk bl1 blb1 outp1 outn1 vdd 0 strongarm
coutp0 outp0 0 {cout}
coutn0 outn0 0 {cout}
coutp1 outp1 0 {cout}
coutn1 outn1 0 {cout}

xtile bl0 blb0 bl1 blb1 wl0 wl1 vdd 0 rsp14t_tile

.control
save time v(vdd) v(wl0) v(wl1) v(we) v(clk) v(bl0) v(blb0) v(bl1) v(blb1) v(outp0) v(outn0) v(outp1) v(outn1)
tran 20p 42n
write tile_read.raw v(vdd) v(wl0) v(wl1) v(we) v(clk) v(bl0) v(blb0) v(bl1) v(blb1) v(outp0) v(outn0) v(outp1) v(outn1)
.endc
.end
