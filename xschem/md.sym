v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 180 {}
T {md} 0 185 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -95 -6 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VSS dir=inout}
T {VSS} -95 114 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=NUM dir=inout}
T {NUM} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=DEN dir=inout}
T {DEN} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=Y dir=inout}
T {Y} -95 54 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=P dir=inout}
T {P} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=B dir=inout}
T {B} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=E dir=inout}
T {E} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=XF dir=inout}
T {XF} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=YF dir=inout}
T {YF} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=WF dir=inout}
T {WF} 95 94 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=OUT dir=inout}
T {OUT} 95 114 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=VCPO dir=inout}
T {VCPO} 95 134 0 1 0.2 0.2 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=VCN dir=inout}
T {VCN} 95 154 0 1 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=READY dir=inout}
T {READY} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=RUN dir=inout}
T {RUN} -95 94 0 0 0.2 0.2 {}
