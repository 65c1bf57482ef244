* A cascoded pMOS chain whose inner net xschem named itself, for the test of automatic net names.
.subckt chain VDD G VC OUT
XM1 net1 G VDD VDD sg13_hv_pmos w=6u l=9u ng=1 m=1
XM2 OUT VC net1 VDD sg13_hv_pmos w=6u l=1u ng=1 m=1
.ends
