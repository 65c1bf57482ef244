v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {no_such_library/no_such_device.sym} 0 0 0 0 {name=M_first}
