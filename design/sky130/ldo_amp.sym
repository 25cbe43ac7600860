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
L 4 40 -10 40 230 {}
L 4 40 230 -40 230 {}
L 4 -40 230 -40 -10 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VREG dir=inout}
L 4 -60 0 -40 0 {}
T {VREG} -35 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
L 4 -60 20 -40 20 {}
T {VSS} -35 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VREF dir=in}
L 4 -60 40 -40 40 {}
T {VREF} -35 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VFB dir=in}
L 4 -60 60 -40 60 {}
T {VFB} -35 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VG dir=out}
L 4 -60 80 -40 80 {}
T {VG} -35 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=VBP dir=in}
L 4 -60 100 -40 100 {}
T {VBP} -35 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=VBN dir=in}
L 4 -60 120 -40 120 {}
T {VBN} -35 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=VBNC dir=in}
L 4 -60 140 -40 140 {}
T {VBNC} -35 134 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=VBPC dir=in}
L 4 -60 160 -40 160 {}
T {VBPC} -35 154 0 0 0.2 0.2 {}
B 5 -62.5 177.5 -57.5 182.5 {name=FB dir=inout}
L 4 -60 180 -40 180 {}
T {FB} -35 174 0 0 0.2 0.2 {}
B 5 -62.5 197.5 -57.5 202.5 {name=PB dir=inout}
L 4 -60 200 -40 200 {}
T {PB} -35 194 0 0 0.2 0.2 {}
T {@symname} -35 235 0 0 0.25 0.25 {}
T {@name} -35 -30 0 0 0.25 0.25 {}
