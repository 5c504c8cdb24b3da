* RSP-14T device lines with no .subckt around them, for the Seevinck rewriting
XP6 a6 S0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP4 Q QB a6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
