v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 0 -70 0 {}
L 4 70 0 90 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=pd dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=vref dir=out}
T {@symname} -40 -15 0 0 0.3 0.3 {}
T {@name} 75 -65 0 0 0.2 0.2 {}
T {pd} -65 -37 0 0 0.2 0.2 {}
T {vref} 65 -7 0 1 0.2 0.2 {}
T {vdd} 5 -47 0 0 0.2 0.2 {}
T {vss} 5 35 0 0 0.2 0.2 {}
