* A cascoded pMOS mirror of two chains into an nMOS diode, for the netlist comparison.
.subckt mirror VDD VSS IN OUT VCP
XM1 mid1 IN VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XM2 IN VCP mid1 VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XM3 mid2 IN VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XM4 OUT VCP mid2 VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XM5 OUT OUT VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XQ1 IN IN VSS VSS npn13G2 Nx=1
.ends
