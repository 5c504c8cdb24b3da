* RSP-14T schematic with XN2 cut short after its source, for the Seevinck rewriting
.subckt rsp14t BL BLB WL VDD VSS
XP6 a6 S0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP4 Q QB a6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP3 a3 S1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP2 QB Q a3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP0 a0 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP1 S0 S1 a0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP7 a7 QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP5 S1 S0 a7 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN2 Q QB VSS
XN1 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN0 S1 QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN3 S0 Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN5 BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
