v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
L 4 -120 -80 -100 -80 {}
T {vdd} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
L 4 -120 -40 -100 -40 {}
T {vss} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vref dir=in}
L 4 -120 0 -100 0 {}
T {vref} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ib_amp dir=in}
L 4 -120 40 -100 40 {}
T {ib_amp} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=hold dir=in}
L 4 -120 80 -100 80 {}
T {hold} -95 74 0 0 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=tia_out dir=out}
L 4 100 -40 120 -40 {}
T {tia_out} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=tia_fb dir=inout}
L 4 100 0 120 0 {}
T {tia_fb} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=iout dir=out}
L 4 100 40 120 40 {}
T {iout} 95 34 0 1 0.15 0.15 {}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
