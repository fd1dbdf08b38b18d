v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -620 -460 0 0 0.6 0.6 {}
T {No start-up circuit is needed, because ibias comes from the bench and no loop is self-biased.
While enable is low, M7 takes the bench current, ngate is pulled low and pgate is pulled
to vdd, so every output is off.} -620 400 0 0 0.3 0.3 {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p3 lab=ibias}
C {ipin.sym} -600 -95 0 0 {name=p4 lab=enable}
C {opin.sym} 440 20 1 0 {name=p5 lab=ib_amp}
C {opin.sym} 580 20 1 0 {name=p6 lab=ib_pump}
C {opin.sym} 720 20 1 0 {name=p7 lab=ib_comp}
C {opin.sym} 860 20 1 0 {name=p8 lab=ib_ring}

T {enable inverter} -580 -260 0 0 0.3 0.3 {}
N -600 -95 -520 -95 {lab=enable}
N -520 -150 -520 -95 {lab=enable}
N -520 -95 -520 -40 {lab=enable}
N -480 -120 -480 -95 {lab=enable_n}
N -480 -95 -480 -70 {lab=enable_n}
N -480 -95 -400 -95 {lab=enable_n}
C {lab_pin.sym} -400 -95 0 1 {name=l1 lab=enable_n}
C {sky130_fd_pr/pfet_01v8.sym} -500 -150 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -180 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -480 -150 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -40 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -10 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -480 -40 0 1 {name=l5 lab=vss}

T {reference} -300 -60 0 0 0.3 0.3 {}
N -300 0 -160 0 {lab=ibias}
N -160 0 -20 0 {lab=ibias}
N -20 0 100 0 {lab=ibias}
N -160 0 -160 130 {lab=ibias}
N -20 0 -20 130 {lab=ibias}
N 100 0 100 30 {lab=ibias}
N 100 90 100 160 {lab=ngate}
N 20 160 100 160 {lab=ngate}
N 100 160 180 160 {lab=ngate}
N 100 160 100 250 {lab=ngate}
C {lab_wire.sym} 60 160 0 0 {name=l6 lab=ngate}
N -240 190 -160 190 {lab=vss}
N -160 190 -20 190 {lab=vss}
N -20 190 220 190 {lab=vss}
C {lab_pin.sym} -240 190 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 1 {name=M3 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l8 lab=vss}
T {5 uA diode, W*L=128
to match M6} -110 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 60 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 60 0 0 {name=l9 lab=enable}
C {lab_pin.sym} 100 60 0 1 {name=l10 lab=vss}
T {closes the diode, no DC} 240 75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 280 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 280 0 0 {name=l11 lab=enable_n}
C {lab_pin.sym} 100 310 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 100 280 0 1 {name=l13 lab=vss}
T {pulls ngate low when disabled} 190 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 160 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 160 0 0 {name=l14 lab=enable_n}
C {lab_pin.sym} -160 160 0 1 {name=l15 lab=vss}
T {sinks the bench current
when disabled} -300 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M6 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 160 0 1 {name=l16 lab=vss}
T {1:1 copy of M3} 310 150 0 0 0.25 0.25 {}

T {PMOS mirror and outputs} 0 -300 0 0 0.3 0.3 {}
N 20 -130 80 -130 {lab=vdd}
N 80 -130 220 -130 {lab=vdd}
N 220 -130 440 -130 {lab=vdd}
N 440 -130 580 -130 {lab=vdd}
N 580 -130 720 -130 {lab=vdd}
N 720 -130 860 -130 {lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l17 lab=vdd}
N 220 130 220 -40 {lab=pgate}
N 220 -40 220 -70 {lab=pgate}
N 80 -70 80 -40 {lab=pgate}
N 80 -40 220 -40 {lab=pgate}
N 220 -40 260 -40 {lab=pgate}
N 260 -100 260 -40 {lab=pgate}
N 260 -40 320 -40 {lab=pgate}
N 320 -40 400 -40 {lab=pgate}
N 400 -40 540 -40 {lab=pgate}
N 540 -40 680 -40 {lab=pgate}
N 680 -40 820 -40 {lab=pgate}
N 400 -100 400 -40 {lab=pgate}
N 540 -100 540 -40 {lab=pgate}
N 680 -100 680 -40 {lab=pgate}
N 820 -100 820 -40 {lab=pgate}
C {lab_wire.sym} 360 -40 0 0 {name=l18 lab=pgate}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 1 {name=M8 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -100 0 0 {name=l19 lab=vdd}
T {W/L=4 for headroom at ss_cold,
W*L=256 holds each output to 1 % sigma} 160 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -100 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -100 0 0 {name=l20 lab=enable}
C {lab_pin.sym} 80 -100 0 1 {name=l21 lab=vdd}
T {pulls pgate to vdd
when disabled} -40 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -100 0 0 {name=M10 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -100 0 1 {name=l22 lab=vdd}
N 440 -70 440 20 {lab=ib_amp}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 0 {name=M11 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 1 {name=l23 lab=vdd}
N 580 -70 580 20 {lab=ib_pump}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M12 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l24 lab=vdd}
N 720 -70 720 20 {lab=ib_comp}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=M13 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -100 0 1 {name=l25 lab=vdd}
N 860 -70 860 20 {lab=ib_ring}
T {5 uA each, same size as M8} 460 -230 0 0 0.25 0.25 {}
C {capa.sym} 320 -10 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 20 0 1 {name=l26 lab=vss}
T {estimated wire load} 280 35 0 0 0.25 0.25 {}
