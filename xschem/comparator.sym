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
B 5 -82.5 -2.5 -77.5 2.5 {name=ib_comp dir=in}
L 7 -80 0 -60 0 {}
T {ib_comp} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vref dir=in}
L 7 -80 20 -60 20 {}
T {vref} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vin dir=in}
L 7 -80 40 -60 40 {}
T {vin} -55 36 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=out dir=out}
L 7 60 40 80 40 {}
T {out} 55 36 0 1 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=enable dir=in}
L 7 -80 60 -60 60 {}
T {enable} -55 56 0 0 0.2 0.2 {}
T {@symname} -30 85 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
