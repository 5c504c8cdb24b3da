* rsp14t: stand-in for the extracted cell of a sign-off run, for the predictions tests
.subckt rsp14t BL BLB WL VDD VSS
.ends
