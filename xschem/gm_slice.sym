v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist gm_slice"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=inp dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=inn dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=outp dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=outn dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=vtail dir=in}
B 5 17.5 67.5 22.5 72.5 {name=vctl dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 57.5 67.5 62.5 72.5 {name=vss dir=inout}
T {gm_slice} -30 -10 0 0 0.3 0.3 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
