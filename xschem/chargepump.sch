v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chargepump} -920 -460 0 0 0.6 0.6 {}
T {The unused current is steered to dump_up or dump_down, which sit near the triangle level,
so the sources never switch off.} -920 380 0 0 0.3 0.3 {}
C {iopin.sym} -900 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -540 180 0 0 {name=p3 lab=ib_pump}
C {ipin.sym} -940 155 0 0 {name=p4 lab=dn}
C {ipin.sym} -920 -95 0 0 {name=p5 lab=enable}
C {iopin.sym} 1100 0 0 0 {name=p6 lab=vint}

T {enable and dn inverters} -900 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -150 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -180 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -780 -150 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 -40 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -10 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -780 -40 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 100 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -780 100 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 210 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 240 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -780 210 0 1 {name=l8 lab=vss}
N -920 -95 -820 -95 {lab=enable}
N -820 -150 -820 -95 {lab=enable}
N -820 -95 -820 -40 {lab=enable}
N -780 -120 -780 -95 {lab=enable_n}
N -780 -95 -780 -70 {lab=enable_n}
N -780 -95 -700 -95 {lab=enable_n}
C {lab_pin.sym} -700 -95 0 1 {name=l9 lab=enable_n}
N -940 155 -880 155 {lab=dn}
N -880 155 -820 155 {lab=dn}
N -820 100 -820 155 {lab=dn}
N -820 155 -820 210 {lab=dn}
N -880 155 -880 190 {lab=dn}
N -780 130 -780 155 {lab=dn_n}
N -780 155 -780 180 {lab=dn_n}
N -780 155 -700 155 {lab=dn_n}
C {lab_pin.sym} -700 155 0 1 {name=l10 lab=dn_n}

T {input mirror} -500 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 240 0 1 {name=M5 W=40 L=16 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 240 0 0 {name=l11 lab=vss}
T {input diode,
10 fingers of W=4 L=16} -380 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 240 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 240 0 0 {name=l12 lab=enable_n}
C {lab_pin.sym} -440 240 0 1 {name=l13 lab=vss}
T {stops the pump
when disabled} -600 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M7 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l14 lab=ib_pump}
C {lab_pin.sym} 320 240 0 1 {name=l15 lab=vss}
T {0.5 uA down current, one unit,
W*L=64 keeps its mismatch near 1 %} 400 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 240 0 0 {name=M8 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 240 0 1 {name=l16 lab=vss}
T {0.5 uA into the
PMOS diode, one unit} -150 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -240 0 1 {name=M9 W=16 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 -240 0 0 {name=l17 lab=vdd}
T {PMOS diode, lvt for headroom at ss_cold,
W*L=256 because the up current
crosses two mirrors} -240 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -240 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -240 0 0 {name=l18 lab=enable}
C {lab_pin.sym} -280 -240 0 1 {name=l19 lab=vdd}
T {turns the up source
off when disabled} -520 -200 0 0 0.25 0.25 {}
N -540 180 -440 180 {lab=ib_pump}
N -440 180 -280 180 {lab=ib_pump}
N -280 180 -240 180 {lab=ib_pump}
N -440 180 -440 210 {lab=ib_pump}
N -280 180 -280 210 {lab=ib_pump}
N -240 180 -240 240 {lab=ib_pump}
N -240 240 -140 240 {lab=ib_pump}
N -520 270 -440 270 {lab=vss}
N -440 270 -280 270 {lab=vss}
N -280 270 -100 270 {lab=vss}
N -100 270 320 270 {lab=vss}
C {lab_pin.sym} -520 270 0 0 {name=l20 lab=vss}
N -360 -270 -280 -270 {lab=vdd}
N -280 -270 -100 -270 {lab=vdd}
N -100 -270 320 -270 {lab=vdd}
C {lab_pin.sym} -360 -270 0 0 {name=l21 lab=vdd}
N -100 210 -100 -150 {lab=pdiode}
N -100 -150 -100 -210 {lab=pdiode}
N -280 -210 -280 -150 {lab=pdiode}
N -280 -150 -100 -150 {lab=pdiode}
N -100 -150 -60 -150 {lab=pdiode}
N -60 -240 -60 -150 {lab=pdiode}
N -60 -240 280 -240 {lab=pdiode}
C {lab_wire.sym} 10 -240 0 0 {name=l22 lab=pdiode}

T {switched sources} 160 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -240 0 0 {name=M11 W=16 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -240 0 1 {name=l23 lab=vdd}
T {0.5 uA up current, copy of M9} 400 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -90 0 1 {name=M12 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -90 0 1 {name=l24 lab=dn}
C {lab_pin.sym} 420 -90 0 0 {name=l25 lab=vdd}
T {up switch, lvt to conduct with
vint near VREF at ss_cold} 520 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -90 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -90 0 0 {name=l26 lab=dn_n}
C {lab_pin.sym} 220 -90 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 90 0 1 {name=M14 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l28 lab=dn}
C {lab_pin.sym} 420 90 0 0 {name=l29 lab=vss}
T {down switch, lvt to conduct with
vint at the top at ss_cold} 480 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 90 0 0 {name=M15 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 90 0 0 {name=l30 lab=dn_n}
C {lab_pin.sym} 220 90 0 1 {name=l31 lab=vss}
T {M13 and M15 steer the current away,
same size as the switches} -80 178 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -30 0 0 {name=M16 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 0 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 0 -30 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 90 0 1 {name=M17 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 60 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 0 90 0 0 {name=l35 lab=vdd}
T {M16 and M17 hold the dump
nodes near the triangle level} -80 135 0 0 0.25 0.25 {}
N 320 -210 320 -150 {lab=source}
N 220 -150 320 -150 {lab=source}
N 320 -150 420 -150 {lab=source}
N 220 -150 220 -120 {lab=source}
N 420 -150 420 -120 {lab=source}
C {lab_wire.sym} 270 -150 0 0 {name=l36 lab=source}
N 220 120 220 150 {lab=sink}
N 220 150 320 150 {lab=sink}
N 320 150 420 150 {lab=sink}
N 420 120 420 150 {lab=sink}
N 320 150 320 210 {lab=sink}
C {lab_wire.sym} 270 150 0 0 {name=l37 lab=sink}
N 0 -60 220 -60 {lab=dump_up}
N -40 -30 -40 -60 {lab=dump_up}
N -40 -60 0 -60 {lab=dump_up}
C {lab_wire.sym} 120 -60 0 0 {name=l38 lab=dump_up}
N 220 60 40 60 {lab=dump_down}
N 40 60 40 90 {lab=dump_down}
N 40 90 40 120 {lab=dump_down}
N 0 120 40 120 {lab=dump_down}
C {lab_wire.sym} 120 60 0 0 {name=l39 lab=dump_down}

T {integrating capacitor and clamp} 700 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 60 0 0 {name=l40 lab=enable_n}
C {lab_pin.sym} 1020 60 0 1 {name=l41 lab=vss}
T {clamps vint to vss when disabled,
L=0.5 for low leakage} 940 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 60 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 60 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=31.5 MF=1 spiceprefix=X}
T {Cint, two 2 pF halves} 730 130 0 0 0.25 0.25 {}
C {capa.sym} -880 220 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -880 250 0 0 {name=l42 lab=vss}
T {estimated wire load} -960 270 0 0 0.25 0.25 {}
N 420 -60 420 0 {lab=vint}
N 420 0 420 60 {lab=vint}
N 420 0 740 0 {lab=vint}
N 740 0 860 0 {lab=vint}
N 860 0 1020 0 {lab=vint}
N 1020 0 1100 0 {lab=vint}
N 740 0 740 30 {lab=vint}
N 860 0 860 30 {lab=vint}
N 1020 0 1020 30 {lab=vint}
N 700 90 740 90 {lab=vss}
N 740 90 860 90 {lab=vss}
N 860 90 1020 90 {lab=vss}
C {lab_pin.sym} 700 90 0 0 {name=l43 lab=vss}
