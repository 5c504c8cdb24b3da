* a comparator that never flips: XP held low and XN held high whatever its inputs
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
rxp XP VSS 1k
rxn XN VDD 1k
rinp INP VSS 1e12
rinn INN VSS 1e12
rclk CLK VSS 1e12
routp OUTP VDD 1k
routn OUTN VSS 1k
.ends
