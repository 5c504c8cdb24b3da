* One n-type and one p-type kit device with a port on each terminal
.subckt device_pair ND NG NS NB PD PG PS PB
XN ND NG NS NB sg13_lv_nmos w=0.5u l=0.13u ad=1p as=0.1p pd=4u ps=1u
XP PD PG PS PB sg13_lv_pmos w=0.5u l=0.13u ad=1p as=0.1p pd=4u ps=1u
.ends
