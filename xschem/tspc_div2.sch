v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2} -440 -460 0 0 0.6 0.6 {}
C {iopin.sym} -420 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -420 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -420 -5 0 0 {name=p3 lab=enable}
C {ipin.sym} -420 -300 0 0 {name=p4 lab=clk}
C {opin.sym} 1160 -10 0 0 {name=p5 lab=out}

T {stage 1, transparent
while clk is low} -60 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -100 0 0 {name=l1 lab=q}
C {lab_pin.sym} 0 -100 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -20 -10 0 0 {name=M2 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -10 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 0 -10 0 1 {name=l4 lab=vdd}
T {long L cuts leakage
onto s1 at 125 C} -60 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 80 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 80 0 0 {name=l5 lab=q}
C {lab_pin.sym} 0 80 0 1 {name=l6 lab=vss}

T {stage 2, precharge
and evaluate} 160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=M4 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -100 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 200 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 -10 0 0 {name=M5 W=1.68 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -10 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 80 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 80 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 200 80 0 1 {name=l11 lab=vss}
T {long L on M4 and M5 cuts
leakage onto and off s2} 140 150 0 0 0.25 0.25 {}

T {stage 3, output q} 360 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 0 {name=M7 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -100 0 1 {name=l12 lab=vdd}
T {q rise, two gate
delays after clk} 340 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -10 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -10 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 400 -10 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 80 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 80 0 1 {name=l15 lab=vss}
T {M8 and M9 weak, q fall
matches the rise path} 340 150 0 0 0.25 0.25 {}

T {enable inverter} -340 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -320 -60 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -90 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -300 -60 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -320 50 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 80 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -300 50 0 1 {name=l19 lab=vss}
N -420 -5 -340 -5 {lab=enable}
N -340 -60 -340 -5 {lab=enable}
N -340 -5 -340 50 {lab=enable}
N -300 -30 -300 -5 {lab=enable_b}
N -300 -5 -300 20 {lab=enable_b}
N -300 -5 -220 -5 {lab=enable_b}
C {lab_pin.sym} -220 -5 0 1 {name=l20 lab=enable_b}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 80 0 0 {name=l21 lab=enable_b}
C {lab_pin.sym} 620 80 0 1 {name=l22 lab=vss}
T {holds q low
while disabled} 570 150 0 0 0.25 0.25 {}

T {buffer} 880 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -100 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -100 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 80 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 80 0 1 {name=l24 lab=vss}
T {P/N ratio
balances the delays} 860 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -100 0 0 {name=M15 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 80 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 80 0 1 {name=l26 lab=vss}
T {drives the fclk load} 1040 150 0 0 0.25 0.25 {}

T {keeper} 740 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 1 {name=M17 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -100 0 1 {name=l27 lab=qb}
C {lab_pin.sym} 780 -100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 1 {name=M18 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 80 0 1 {name=l29 lab=qb}
C {lab_pin.sym} 780 80 0 0 {name=l30 lab=vss}
T {weak keeper, holds q
against hot leakage} 700 -220 0 0 0.25 0.25 {}
C {capa.sym} 700 -10 0 0 {name=Cq m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 20 0 1 {name=l31 lab=vss}
T {estimated wire load} 660 40 0 0 0.25 0.25 {}

N -60 -130 0 -130 {lab=vdd}
N 0 -130 200 -130 {lab=vdd}
N 200 -130 400 -130 {lab=vdd}
N 400 -130 780 -130 {lab=vdd}
N 780 -130 900 -130 {lab=vdd}
N 900 -130 1080 -130 {lab=vdd}
C {lab_pin.sym} -60 -130 0 0 {name=l32 lab=vdd}
N -60 110 0 110 {lab=vss}
N 0 110 200 110 {lab=vss}
N 200 110 400 110 {lab=vss}
N 400 110 620 110 {lab=vss}
N 620 110 780 110 {lab=vss}
N 780 110 900 110 {lab=vss}
N 900 110 1080 110 {lab=vss}
C {lab_pin.sym} -60 110 0 0 {name=l33 lab=vss}
N 0 -70 0 -40 {lab=a1}
C {lab_wire.sym} 0 -55 3 0 {name=l34 lab=a1}
N 0 20 0 35 {lab=s1}
N 0 35 0 50 {lab=s1}
N 0 35 120 35 {lab=s1}
N 120 35 120 -10 {lab=s1}
N 120 -10 160 -10 {lab=s1}
C {lab_wire.sym} 60 35 0 0 {name=l35 lab=s1}
N 200 -70 200 -55 {lab=s2}
N 200 -55 200 -40 {lab=s2}
N 200 -55 300 -55 {lab=s2}
N 300 -55 300 -100 {lab=s2}
N 300 -100 360 -100 {lab=s2}
N 300 -55 300 80 {lab=s2}
N 300 80 360 80 {lab=s2}
C {lab_wire.sym} 250 -55 0 0 {name=l36 lab=s2}
N 200 20 200 50 {lab=a2}
C {lab_wire.sym} 200 35 3 0 {name=l37 lab=a2}
N 400 20 400 50 {lab=a3}
C {lab_wire.sym} 400 35 3 0 {name=l38 lab=a3}
N 400 -70 400 -55 {lab=q}
N 400 -55 400 -40 {lab=q}
N 400 -55 620 -55 {lab=q}
N 620 -55 700 -55 {lab=q}
N 700 -55 780 -55 {lab=q}
N 780 -55 860 -55 {lab=q}
N 620 -55 620 50 {lab=q}
N 700 -55 700 -40 {lab=q}
N 780 -70 780 -55 {lab=q}
N 780 -55 780 50 {lab=q}
N 860 -100 860 -55 {lab=q}
N 860 -55 860 80 {lab=q}
C {lab_wire.sym} 560 -55 0 0 {name=l39 lab=q}
N 900 -70 900 -10 {lab=qb}
N 900 -10 900 50 {lab=qb}
N 900 -10 1040 -10 {lab=qb}
N 1040 -100 1040 -10 {lab=qb}
N 1040 -10 1040 80 {lab=qb}
C {lab_wire.sym} 970 -10 0 0 {name=l40 lab=qb}
N 1080 -70 1080 -10 {lab=out}
N 1080 -10 1080 50 {lab=out}
N 1080 -10 1160 -10 {lab=out}
