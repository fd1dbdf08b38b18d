v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ib_pump}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=enable}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vint}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enable_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter, logic size} -30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=enable_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {enable inverter, logic size} 290 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=dn_n}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {dn inverter, logic size} 610 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=dn_n}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {dn inverter, logic size} 930 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5 W=40 L=16 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=ib_pump}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ib_pump}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {input diode, 10 units of W=4 L=16} 1250 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=ib_pump}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=enable_n}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {stops the pump when disabled} 1570 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=sink}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ib_pump}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {one unit, 0.5 uA down current, W*L=64 keeps its mismatch near 1 %} -30 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=M8 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=pdiode}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=ib_pump}
C {lab_pin.sym} 340 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vss}
T {one unit, 0.5 uA into the PMOS diode} 290 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 260 0 0 {name=M9 W=16 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l33 lab=pdiode}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=pdiode}
C {lab_pin.sym} 660 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=vdd}
T {PMOS diode, lvt for headroom at ss_cold, W*L=256 because the up current crosses two mirrors} 610 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l37 lab=pdiode}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=enable}
C {lab_pin.sym} 980 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=vdd}
T {turns the up source off when disabled} 930 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 260 0 0 {name=M11 W=16 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l41 lab=source}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=pdiode}
C {lab_pin.sym} 1300 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1300 260 0 0 {name=l44 lab=vdd}
T {0.5 uA up current, copy of M9} 1250 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 260 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=vint}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 1620 230 0 0 {name=l47 lab=source}
C {lab_pin.sym} 1620 260 0 0 {name=l48 lab=vdd}
T {up switch, lvt so it conducts with vint near VREF at ss_cold} 1570 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=dump_up}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=dn_n}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=source}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {steers the up current away, same as M12} -30 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 520 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l53 lab=vint}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 340 550 0 0 {name=l55 lab=sink}
C {lab_pin.sym} 340 520 0 0 {name=l56 lab=vss}
T {down switch, lvt so it conducts with vint at the top at ss_cold} 290 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 520 0 0 {name=M15 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l57 lab=dump_down}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=dn_n}
C {lab_pin.sym} 660 550 0 0 {name=l59 lab=sink}
C {lab_pin.sym} 660 520 0 0 {name=l60 lab=vss}
T {steers the down current away, same as M14} 610 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=M16 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l61 lab=dump_up}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=dump_up}
C {lab_pin.sym} 980 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l64 lab=vss}
T {holds dump_up near the triangle level} 930 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 520 0 0 {name=M17 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l65 lab=dump_down}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=dump_down}
C {lab_pin.sym} 1300 490 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1300 520 0 0 {name=l68 lab=vdd}
T {holds dump_down near the triangle level} 1250 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l69 lab=vint}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=enable_n}
C {lab_pin.sym} 1620 550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l72 lab=vss}
T {clamps vint to vss when disabled, L=0.5 for low leakage} 1570 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l73 lab=vint}
C {lab_pin.sym} 0 810 0 0 {name=l74 lab=vss}
T {Cint half, 2 pF} -30 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 780 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l75 lab=vint}
C {lab_pin.sym} 320 810 0 0 {name=l76 lab=vss}
T {Cint half, 2 pF} 290 830 0 0 0.2 0.2 {}
C {capa.sym} 640 780 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 750 0 0 {name=l77 lab=dn}
C {lab_pin.sym} 640 810 0 0 {name=l78 lab=vss}
T {estimated wire load} 610 830 0 0 0.2 0.2 {}
T {Generated by xschem/gen/slow_cells.py. Edit the generator, not this schematic.} -300 1080 0 0 0.3 0.3 {}
T {The unused current is steered to dump_up or dump_down, which sit near the triangle level, so the sources never switch off.} -300 1140 0 0 0.3 0.3 {}
