* Terminal currents of kit devices run forward and with drain and source swapped
* xfwd has each drain on the side that the channel type expects, xrev has it on the
* other side, so PSP swaps drain and source inside. Each terminal has its own
* source, whose current sets what the device's own report must give back.

.lib cornerMOSlv.lib mos_ff
.include device_pair.spice
.temp 125

* forward: n-type drain above source, p-type drain below source
vfnd fnd 0 1.2
vfng fng 0 0.4
vfns fns 0 0.3
vfnb fnb 0 0
vfpd fpd 0 0
vfpg fpg 0 0.8
vfps fps 0 0.9
vfpb fpb 0 1.2

* swapped: the same bias with drain and source exchanged
vrnd rnd 0 0.3
vrng rng 0 0.4
vrns rns 0 1.2
vrnb rnb 0 0
vrpd rpd 0 0.9
vrpg rpg 0 0.8
vrps rps 0 0
vrpb rpb 0 1.2

xfwd fnd fng fns fnb fpd fpg fps fpb device_pair
xrev rnd rng rns rnb rpd rpg rps rpb device_pair

.control
op
print i(vfnd) i(vfng) i(vfns) i(vfnb) i(vfpd) i(vfpg) i(vfps) i(vfpb)
print i(vrnd) i(vrng) i(vrns) i(vrnb) i(vrpd) i(vrpg) i(vrps) i(vrpb)
.endc
.end
