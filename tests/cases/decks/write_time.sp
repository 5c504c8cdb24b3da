* RSP-14T write time for the sizing equations' test
* The cell stores the opposite value, the bitlines are held by ideal sources and WL
* rises from 20 ps with a 20 ps edge, as in the equations' write transient.

.lib cornerMOSlv.lib mos_{corner}
.include rsp14t.spice
.temp {temp}

vdd vdd 0 1.2
vbl bl 0 {bl}
vblb blb 0 {blb}
vwl wl 0 pwl(0 0 20p 0 40p 1.2)
xdut bl blb wl vdd 0 rsp14t

.ic v(xdut.q)={q} v(xdut.qb)={qb} v(xdut.s0)={s0} v(xdut.s1)={s1}

.control
tran 0.5p 8n
meas tran t_wl when v(wl)=0.6 rise=1
meas tran t_node when v(xdut.{rising})=1.08 rise=1
let write_ps = (t_node - t_wl) * 1e12
echo write_ps = $&write_ps
.endc
.end
