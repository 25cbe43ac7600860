v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 40 -10 40 150 {}
L 4 40 150 -40 150 {}
L 4 -40 150 -40 -10 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VREG dir=inout}
L 4 -60 0 -40 0 {}
T {VREG} -35 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
L 4 -60 20 -40 20 {}
T {VSS} -35 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VBP dir=in}
L 4 -60 40 -40 40 {}
T {VBP} -35 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VBN dir=in}
L 4 -60 60 -40 60 {}
T {VBN} -35 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=BD dir=inout}
L 4 -60 80 -40 80 {}
T {BD} -35 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=BX dir=inout}
L 4 -60 100 -40 100 {}
T {BX} -35 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=LK dir=in}
L 4 -60 120 -40 120 {}
T {LK} -35 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=VG dir=inout}
L 4 -60 140 -40 140 {}
T {VG} -35 134 0 0 0.2 0.2 {}
T {@symname} -35 155 0 0 0.25 0.25 {}
T {@name} -35 -30 0 0 0.25 0.25 {}
