v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ib_comp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vref}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vin}
C {opin.sym} -300 200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=40 L=8 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib_comp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_comp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input diode, 5 units of W=8 L=8} -30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=tail_in}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib_comp}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {one unit, 1 uA tail of the vin side, W/L=1 for a low Vdsat because the tail falls to 0.1 V at ss_cold} 290 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=tail_ref}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ib_comp}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {one unit, 1 uA tail of the vref side} 610 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M18 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=hyst}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ib_comp}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {one unit, 1 uA hysteresis current, W*L=64 because its error scales the hysteresis} 930 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=tail_in}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=out}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=hyst}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {steers the hysteresis current to the vin side while out is high} 1250 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=tail_ref}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=stage_n}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=hyst}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {steers the hysteresis current to the vref side while out is low} 1570 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M4 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=left}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=vin}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=tail_in}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {input pair, lvt for tail headroom at ss_cold} -30 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 260 0 0 {name=M5 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=right}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 340 290 0 0 {name=l31 lab=tail_ref}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vss}
T {input pair, lvt for tail headroom at ss_cold} 290 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 260 0 0 {name=R1 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 230 0 0 {name=l33 lab=tail_in}
C {lab_pin.sym} 640 290 0 0 {name=l34 lab=tail_r1}
C {lab_pin.sym} 620 260 0 0 {name=l35 lab=vss}
T {degeneration segment, 65 kOhm, four in series set the hysteresis} 610 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 260 0 0 {name=R2 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 230 0 0 {name=l36 lab=tail_r1}
C {lab_pin.sym} 960 290 0 0 {name=l37 lab=tail_r2}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=vss}
T {degeneration segment, 65 kOhm, four in series set the hysteresis} 930 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 260 0 0 {name=R3 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 0 {name=l39 lab=tail_r2}
C {lab_pin.sym} 1280 290 0 0 {name=l40 lab=tail_r3}
C {lab_pin.sym} 1260 260 0 0 {name=l41 lab=vss}
T {degeneration segment, 65 kOhm, four in series set the hysteresis} 1250 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 260 0 0 {name=R4 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 230 0 0 {name=l42 lab=tail_r3}
C {lab_pin.sym} 1600 290 0 0 {name=l43 lab=tail_ref}
C {lab_pin.sym} 1580 260 0 0 {name=l44 lab=vss}
T {degeneration segment, 65 kOhm, four in series set the hysteresis} 1570 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l45 lab=left}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=left}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l48 lab=vdd}
T {diode load, W*L=4 to cut the load mismatch} -30 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 520 0 0 {name=M7 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l49 lab=right}
C {lab_pin.sym} 300 520 0 0 {name=l50 lab=right}
C {lab_pin.sym} 340 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 340 520 0 0 {name=l52 lab=vdd}
T {diode load, same as M6} 290 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 520 0 0 {name=M8 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l53 lab=left}
C {lab_pin.sym} 620 520 0 0 {name=l54 lab=right}
C {lab_pin.sym} 660 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 660 520 0 0 {name=l56 lab=vdd}
T {cross-coupled load at half the diode, so it stays short of latching under mismatch} 610 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 520 0 0 {name=M9 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l57 lab=right}
C {lab_pin.sym} 940 520 0 0 {name=l58 lab=left}
C {lab_pin.sym} 980 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l60 lab=vdd}
T {cross-coupled load at half the diode, so it stays short of latching under mismatch} 930 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 520 0 0 {name=M10 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l61 lab=stage}
C {lab_pin.sym} 1260 520 0 0 {name=l62 lab=left}
C {lab_pin.sym} 1300 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1300 520 0 0 {name=l64 lab=vdd}
T {output stage, copies the vin side} 1250 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 520 0 0 {name=M11 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l65 lab=mirror}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=right}
C {lab_pin.sym} 1620 490 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 520 0 0 {name=l68 lab=vdd}
T {output stage, copies the vref side} 1570 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M12 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=mirror}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=mirror}
C {lab_pin.sym} 20 810 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=vss}
T {output stage mirror} -30 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=M13 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l73 lab=stage}
C {lab_pin.sym} 300 780 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 340 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l76 lab=vss}
T {output stage mirror} 290 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 780 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l77 lab=stage_n}
C {lab_pin.sym} 620 780 0 0 {name=l78 lab=stage}
C {lab_pin.sym} 660 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 660 780 0 0 {name=l80 lab=vdd}
T {buffer, logic size} 610 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l81 lab=stage_n}
C {lab_pin.sym} 940 780 0 0 {name=l82 lab=stage}
C {lab_pin.sym} 980 810 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l84 lab=vss}
T {buffer, logic size} 930 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l85 lab=out}
C {lab_pin.sym} 1260 780 0 0 {name=l86 lab=stage_n}
C {lab_pin.sym} 1300 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1300 780 0 0 {name=l88 lab=vdd}
T {buffer, drives the pump and a kit buffer} 1250 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l89 lab=out}
C {lab_pin.sym} 1580 780 0 0 {name=l90 lab=stage_n}
C {lab_pin.sym} 1620 810 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l92 lab=vss}
T {buffer, drives the pump and a kit buffer} 1570 830 0 0 0.2 0.2 {}
T {Generated by xschem/gen/slow_cells.py. Edit the generator, not this schematic.} -300 1080 0 0 0.3 0.3 {}
T {The trip points sit near vref +- Ih*R/2, with Ih the 1 uA from M18 and R the 260 kOhm of R1 to R4. M19 and M20 move Ih to the tail that sets the next trip point.} -300 1140 0 0 0.3 0.3 {}
T {The cross-coupled loads are half the diode loads. At a ratio of one the load sat on the edge of latching, and its mismatch set most of the hysteresis spread.} -300 1200 0 0 0.3 0.3 {}
