* RSP-14T bitline sweep for the sizing equations' test
* WL and BLB high, BL swept down from VDD; the data file holds BL, Q and QB.

.lib cornerMOSlv.lib mos_{corner}
.include rsp14t.spice
.temp {temp}

vdd vdd 0 1.2
vbl bl 0 1.2
vblb blb 0 1.2
vwl wl 0 1.2
xdut bl blb wl vdd 0 rsp14t

.nodeset v(xdut.q)=1.2 v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)=1.2

.control
dc vbl 1.2 0 -1m
wrdata sweep.txt v(xdut.q) v(xdut.qb)
echo done = 1
.endc
.end
