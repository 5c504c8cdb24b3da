* rsp14t_tile: 2 x 2 tile of rsp14t, rows mirrored about y and columns about x as in an array
.subckt rsp14t_tile BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS
X00 BL0 BLB0 WL0 VDD VSS rsp14t
X01 BL1 BLB1 WL0 VDD VSS rsp14t
X10 BL0 BLB0 WL1 VDD VSS rsp14t
X11 BL1 BLB1 WL1 VDD VSS rsp14t
.ends
