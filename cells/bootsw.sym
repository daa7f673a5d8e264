v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist bootsw"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 40 20 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=CK dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@name} -35 -35 0 0 0.2 0.2 {}
T {bootsw} -35 -10 0 0 0.2 0.2 {}
T {IN} -55 -15 0 0 0.15 0.15 {}
T {OUT} 42 -15 0 0 0.15 0.15 {}
T {CK} 3 -55 0 0 0.15 0.15 {}
T {VDDD} -40 -55 0 1 0.15 0.15 {}
T {VSS} 23 45 0 0 0.15 0.15 {}
