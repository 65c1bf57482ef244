v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M_first l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
