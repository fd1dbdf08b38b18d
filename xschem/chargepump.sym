v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 7 60 0 80 0 {}
T {vdd} 55 -4 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 7 60 20 80 20 {}
T {vss} 55 16 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ib_pump dir=in}
L 7 -80 0 -60 0 {}
T {ib_pump} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=dn dir=in}
L 7 -80 20 -60 20 {}
T {dn} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=enable dir=in}
L 7 -80 40 -60 40 {}
T {enable} -55 36 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vint dir=inout}
L 7 60 40 80 40 {}
T {vint} 55 36 0 1 0.2 0.2 {}
T {@symname} -30 85 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
