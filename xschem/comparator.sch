v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -520 -460 0 0 0.6 0.6 {}
T {The trip points sit near vref +- Ih*R/2, with R the four segments R1 to R4. Ih is VREF over the
14 segments of RH, copied to M18, so Ih*R is 0.9 V * 4/14 whatever the sheet resistance and temperature.
M19 and M20 move Ih to the tail that sets the next trip point.
The cross-coupled loads are half the diode loads. At a ratio of one the load sat on the edge
of latching, and its mismatch set most of the hysteresis spread.} -520 1060 0 0 0.3 0.3 {}
C {iopin.sym} -500 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -420 240 0 0 {name=p3 lab=ib_comp}
C {ipin.sym} 600 0 0 1 {name=p4 lab=vref}
C {ipin.sym} -200 0 0 0 {name=p5 lab=vin}
C {opin.sym} 1300 0 0 0 {name=p6 lab=out}
C {ipin.sym} -420 920 0 0 {name=p7 lab=enable}

T {tail currents and hysteresis steering} -460 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 1 {name=M1 W=40 L=8 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l1 lab=vss}
T {input diode,
5 fingers of W=8 L=8} -480 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 300 0 0 {name=M2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 300 0 1 {name=l2 lab=vss}
T {1 uA tail, W/L=1 for a low Vdsat
because the tail falls to 0.1 V at ss_cold} -260 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 1 {name=M3 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 300 0 1 {name=l3 lab=ib_comp}
C {lab_pin.sym} 500 300 0 0 {name=l4 lab=vss}
T {1 uA tail, same as M2} 560 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 0 {name=M18 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 300 0 0 {name=l5 lab=nh}
C {lab_pin.sym} 200 300 0 1 {name=l6 lab=vss}
T {hysteresis current, copy of MV7,
W*L=64 because its error scales the window} 160 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l7 lab=out}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 1 {name=M20 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 200 0 1 {name=l9 lab=stage_n}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=vss}
T {M19 steers Ih to the vin side
while out is high, M20 to the
vref side while out is low} 560 180 0 0 0.25 0.25 {}

T {input pair and degeneration} -460 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 0 0 0 {name=M4 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 0 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 1 {name=M5 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {input pair, lvt for tail headroom at ss_cold} 80 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -10 100 3 0 {name=R1 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -10 120 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 130 100 3 0 {name=R2 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 130 120 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 270 100 3 0 {name=R3 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 270 120 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 410 100 3 0 {name=R4 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 410 120 0 1 {name=l16 lab=vss}
T {65 kOhm segments, four in series set the hysteresis} 80 35 0 0 0.25 0.25 {}
N -200 0 -140 0 {lab=vin}
N 540 0 600 0 {lab=vref}
N -100 30 -100 100 {lab=tail_in}
N -100 100 -100 150 {lab=tail_in}
N -100 150 -100 270 {lab=tail_in}
N -100 100 -40 100 {lab=tail_in}
N -100 150 120 150 {lab=tail_in}
N 120 150 120 170 {lab=tail_in}
C {lab_wire.sym} 0 150 0 0 {name=l17 lab=tail_in}
N 500 30 500 100 {lab=tail_ref}
N 500 100 500 150 {lab=tail_ref}
N 500 150 500 270 {lab=tail_ref}
N 440 100 500 100 {lab=tail_ref}
N 280 150 500 150 {lab=tail_ref}
N 280 150 280 170 {lab=tail_ref}
C {lab_wire.sym} 410 150 0 0 {name=l18 lab=tail_ref}
N 20 100 100 100 {lab=tail_r1}
C {lab_wire.sym} 60 100 0 0 {name=l19 lab=tail_r1}
N 160 100 240 100 {lab=tail_r2}
C {lab_wire.sym} 200 100 0 0 {name=l20 lab=tail_r2}
N 300 100 380 100 {lab=tail_r3}
C {lab_wire.sym} 340 100 0 0 {name=l21 lab=tail_r3}
N 120 230 120 240 {lab=hyst}
N 120 240 200 240 {lab=hyst}
N 200 240 280 240 {lab=hyst}
N 280 230 280 240 {lab=hyst}
N 200 240 200 270 {lab=hyst}
C {lab_wire.sym} 160 240 0 0 {name=l22 lab=hyst}
N -420 240 -320 240 {lab=ib_comp}
N -320 240 -280 240 {lab=ib_comp}
N -320 240 -320 270 {lab=ib_comp}
N -280 240 -280 300 {lab=ib_comp}
N -280 300 -140 300 {lab=ib_comp}
N -360 330 -320 330 {lab=vss}
N -320 330 -100 330 {lab=vss}
N -100 330 200 330 {lab=vss}
N 200 330 500 330 {lab=vss}
C {lab_pin.sym} -360 330 0 0 {name=l23 lab=vss}

T {loads} -460 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -120 0 1 {name=M6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 -120 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -120 0 0 {name=M7 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -120 0 1 {name=l25 lab=vdd}
T {M6 and M7 diode loads,
W*L=4 to cut the load mismatch} -340 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -120 0 0 {name=M8 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -120 0 0 {name=l26 lab=right}
C {lab_pin.sym} 80 -120 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -120 0 1 {name=M9 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -120 0 1 {name=l28 lab=left}
C {lab_pin.sym} 340 -120 0 0 {name=l29 lab=vdd}
T {M8 and M9 cross-coupled at half the diode,
so they stay short of latching under mismatch} 60 -260 0 0 0.25 0.25 {}
N -140 -150 -100 -150 {lab=vdd}
N -100 -150 80 -150 {lab=vdd}
N 80 -150 340 -150 {lab=vdd}
N 340 -150 500 -150 {lab=vdd}
N 500 -150 700 -150 {lab=vdd}
N 700 -150 900 -150 {lab=vdd}
C {lab_pin.sym} -140 -150 0 0 {name=l30 lab=vdd}
N -100 -90 -100 -60 {lab=left}
N -100 -60 -100 -30 {lab=left}
N -60 -120 -60 -60 {lab=left}
N -100 -60 -60 -60 {lab=left}
N -60 -60 80 -60 {lab=left}
N 80 -90 80 -60 {lab=left}
C {lab_wire.sym} 10 -60 0 0 {name=l31 lab=left}
N 500 -90 500 -60 {lab=right}
N 500 -60 500 -30 {lab=right}
N 460 -120 460 -60 {lab=right}
N 460 -60 500 -60 {lab=right}
N 340 -60 460 -60 {lab=right}
N 340 -90 340 -60 {lab=right}
C {lab_wire.sym} 400 -60 0 0 {name=l32 lab=right}

T {output stage} 660 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -120 0 0 {name=M10 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -120 0 0 {name=l33 lab=left}
C {lab_pin.sym} 900 -120 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -120 0 0 {name=M11 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -120 0 0 {name=l35 lab=right}
C {lab_pin.sym} 700 -120 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 1 {name=M12 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 100 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=M13 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 100 0 1 {name=l38 lab=vss}
N 700 -90 700 40 {lab=mirror}
N 700 40 700 70 {lab=mirror}
N 700 40 740 40 {lab=mirror}
N 740 40 740 100 {lab=mirror}
N 740 100 860 100 {lab=mirror}
C {lab_wire.sym} 800 100 0 0 {name=l39 lab=mirror}
N 660 130 700 130 {lab=vss}
N 700 130 900 130 {lab=vss}
C {lab_pin.sym} 660 130 0 0 {name=l40 lab=vss}
N 900 -90 900 0 {lab=stage}
N 900 0 900 70 {lab=stage}
N 900 0 1020 0 {lab=stage}
C {lab_wire.sym} 970 0 0 0 {name=l41 lab=stage}

T {buffer} 1020 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -90 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 -60 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1060 60 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 -60 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l49 lab=vss}
T {M16 and M17 drive the pump
and a kit buffer} 1160 130 0 0 0.25 0.25 {}
N 1020 -60 1020 0 {lab=stage}
N 1020 0 1020 60 {lab=stage}
N 1060 -30 1060 0 {lab=stage_n}
N 1060 0 1060 30 {lab=stage_n}
N 1060 0 1180 0 {lab=stage_n}
N 1180 -60 1180 0 {lab=stage_n}
N 1180 0 1180 60 {lab=stage_n}
C {lab_wire.sym} 1120 0 0 0 {name=l50 lab=stage_n}
N 1220 -30 1220 0 {lab=out}
N 1220 0 1220 30 {lab=out}
N 1220 0 1300 0 {lab=out}

T {hysteresis current, VREF across the degeneration strip} -460 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 920 0 0 {name=MV0 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 920 0 0 {name=l51 lab=ib_comp}
C {lab_pin.sym} -100 920 0 1 {name=l52 lab=vss}
C {lab_pin.sym} -100 950 0 1 {name=l53 lab=vss}
T {0.25 uA tail, puts the loop
crossing near 1 MHz} -320 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 820 0 0 {name=MV1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 820 0 0 {name=l54 lab=vset}
C {lab_pin.sym} -180 820 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 820 0 1 {name=MV2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l56 lab=vref}
C {lab_pin.sym} -20 820 0 0 {name=l57 lab=vss}
T {error amplifier, lvt pair at VREF} -440 810 0 0 0.25 0.25 {}
N -180 850 -180 870 {lab=vtail}
N -180 870 -100 870 {lab=vtail}
N -100 870 -20 870 {lab=vtail}
N -20 870 -20 850 {lab=vtail}
N -100 870 -100 890 {lab=vtail}
C {lab_wire.sym} -60 870 0 0 {name=l58 lab=vtail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 700 0 0 {name=MV3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 700 0 0 {name=l59 lab=vm}
C {lab_pin.sym} -180 700 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -180 670 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 1 {name=MV4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 700 0 1 {name=l62 lab=vm}
C {lab_pin.sym} -20 700 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -20 670 0 0 {name=l64 lab=vdd}
T {mirror load} -140 640 0 0 0.25 0.25 {}
N -180 730 -180 760 {lab=vm}
N -180 760 -180 790 {lab=vm}
C {lab_wire.sym} -180 760 0 0 {name=l65 lab=vm}
N -20 730 -20 760 {lab=vg}
N -20 760 -20 790 {lab=vg}
N -20 760 100 760 {lab=vg}
N 100 760 100 700 {lab=vg}
N 100 700 180 700 {lab=vg}
C {lab_wire.sym} 60 760 0 0 {name=l66 lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MV8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l67 lab=enable}
C {lab_pin.sym} 120 600 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 120 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 120 630 0 1 {name=l70 lab=vg}
T {holds MV5 and MV6 off
while disabled} 150 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=MV5 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 700 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 220 670 0 1 {name=l72 lab=vdd}
N 220 730 220 780 {lab=vset}
C {lab_pin.sym} 220 780 0 1 {name=l73 lab=vset}
T {drives vset, W*L=64
to match MV6} 240 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 800 0 0 {name=CZ W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l74 lab=vg}
C {lab_pin.sym} 340 830 0 1 {name=l75 lab=vset}
T {1 pF Miller capacitor, bottom plate
on vset. No peaking at any corner} 360 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 900 0 0 {name=RH[14:1] W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 870 0 1 {name=l76 lab=vset,rh_[13:1]}
C {lab_pin.sym} 220 930 0 1 {name=l77 lab=rh_[13:1],vss}
C {lab_pin.sym} 200 900 0 0 {name=l78 lab=vss}
T {14 segments of the R1 to R4 strip,
Ih = VREF / 910 kOhm} 240 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 700 0 0 {name=MV6 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l79 lab=vg}
C {lab_pin.sym} 520 700 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 520 670 0 1 {name=l81 lab=vdd}
T {copy of the resistor current} 540 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 880 0 0 {name=MV7 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 880 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 520 910 0 1 {name=l83 lab=vss}
T {diode for M18, same size} 540 930 0 0 0.25 0.25 {}
N 520 730 520 800 {lab=nh}
N 520 800 520 850 {lab=nh}
N 480 880 460 880 {lab=nh}
N 460 880 460 800 {lab=nh}
N 460 800 520 800 {lab=nh}
C {lab_wire.sym} 520 780 0 0 {name=l84 lab=nh}
