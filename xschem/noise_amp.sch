v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noise_amp} -640 -520 0 0 0.6 0.6 {}
T {The resistors use the kit's fixed-width symbols, because Magic extracts a res_high_po strip
as its fixed-width device. Wiring capacitance comes from the extracted layout.} -640 620 0 0 0.3 0.3 {}
C {iopin.sym} -620 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -620 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} -220 370 0 0 {name=p3 lab=vref}
C {ipin.sym} -620 140 0 0 {name=p4 lab=ib_amp}
C {ipin.sym} 620 -95 0 0 {name=p5 lab=hold}
C {opin.sym} 300 60 3 0 {name=p6 lab=tia_out}
C {iopin.sym} -620 -300 0 0 {name=p7 lab=tia_fb}
C {opin.sym} 1680 160 0 0 {name=p8 lab=iout}

T {bias diode} -640 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 200 0 1 {name=MB0[4:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 230 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -520 200 0 0 {name=l2 lab=vss}
T {5 uA diode, 5 units of 1 uA,
L=4 for mirror accuracy} -640 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -110 200 0 0 {name=MB1[7:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 200 0 0 {name=l3 lab=ib_amp}
C {lab_pin.sym} -90 200 0 1 {name=l4 lab=vss}
T {8 uA tail, 4 uA in each
input device, weak inversion} -240 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB2[7:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l5 lab=ib_amp}
C {lab_pin.sym} 220 200 0 1 {name=l6 lab=vss}
T {8 uA second-stage sink} 160 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 260 0 0 {name=MB3 W=3.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 260 0 0 {name=l7 lab=ib_amp}
C {lab_pin.sym} 1110 290 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1110 260 0 1 {name=l9 lab=vss}
T {1.75 uA OTA tail (3.5 Ich), because with n near 1.4
a 3 Ich tail leaves gm/Ich below 33 /V at 125 C} 1000 320 0 0 0.25 0.25 {}

T {transimpedance amplifier} -240 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 0 0 1 {name=MA1 W=50 L=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 0 0 1 {name=l10 lab=tap}
C {lab_pin.sym} 0 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=MA2 W=50 L=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 0 0 1 {name=l12 lab=vss}
T {MA1 and MA2: W*L=120 um2
for sigma(Vos) near 0.75 mV
with MA3 and MA4, W/L=21
keeps 4 uA in weak inversion} -330 85 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -150 0 1 {name=MA3 W=10 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -150 0 0 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -150 0 0 {name=MA4 W=10 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 -150 0 1 {name=l14 lab=vdd}
T {MA3 and MA4 in strong inversion, so their mismatch reaches the input
scaled by gm_p/gm_n (about 0.25). More area would pull the mirror pole
toward the loop crossing.} -240 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=MA5 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l15 lab=vdd}
T {W/L=2.5 at 8 uA is the current density
of MA4, so stage1 rests at the mirror
voltage and the systematic offset
stays near 0.15 mV} 300 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 190 -40 3 0 {name=CM model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {0.15 pF Miller capacitor, loop crossing
near 0.65 MHz and phase margin above
70 deg on the extracted core} 300 -100 0 0 0.25 0.25 {}

T {feedback} -640 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 30 0 0 {name=R4 L=9.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -320 30 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -300 60 0 0 {name=l17 lab=vref}
T {5 kOhm unit, same strip as R3. The narrow
W=0.69 strip keeps the string near 0.2 pF,
which at W=1.41 cost 9 deg of phase margin.} -640 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 -150 0 0 {name=R3[1:100] L=9.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -180 0 0 {name=l18 lab=tia_fb,r3_[1:99]}
C {lab_pin.sym} -400 -120 0 0 {name=l19 lab=r3_[1:99],inn}
C {lab_pin.sym} -420 -150 0 0 {name=l20 lab=vss}
T {100 units of R4 in series, so the gain
1 + R3/R4 = 101 does not depend on
sheet resistance} -640 -90 0 0 0.25 0.25 {}

T {noise divider} -240 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R1 L=205 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=vss}
T {200 kOhm noise source. Matching does not
matter, because no DC current flows.} 100 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=R2 L=205 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 0 530 0 1 {name=l23 lab=vref}
T {200 kOhm, returns next to R4,
so the tap carries no current} 100 490 0 0 0.25 0.25 {}

T {coupling and hold} 460 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 1 0 {name=CC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {1.94 pF, bottom plate on
tia_out, the low-impedance side} 340 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 160 0 0 {name=RB[10:1] L=205 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 130 0 1 {name=l63 lab=ota_in,rb_[9:1]}
C {lab_pin.sym} 480 160 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 500 190 0 0 {name=l25 lab=rb_[9:1],vref}
T {2 MOhm in ten 205 um strips, so that it
is drawn beside R1 and R2. High-pass at
37 kHz (tt) and 45 kHz (ff_hot), below
fs/4 at every corner} 380 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 180 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 180 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 640 180 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 180 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 180 0 0 {name=l28 lab=hold_b}
C {lab_pin.sym} 800 180 0 1 {name=l29 lab=vdd}
T {MS1 minimum size, so the charge injected
into Cc stays small. MS2 passes vref at
1.62 V, where MS1 alone is weak.} 600 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 720 -150 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -10 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 720 -40 0 1 {name=l33 lab=vss}
T {hold inverter} 660 -230 0 0 0.25 0.25 {}

T {OTA} 980 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MO1 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 100 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 100 0 1 {name=MO2 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 100 0 1 {name=l35 lab=vref}
C {lab_pin.sym} 1200 100 0 0 {name=l36 lab=vss}
T {MO1 and MO2: W/L=10 keeps 0.875 uA in weak
inversion, W*L=160 um2 for offset. The gate of
MO1 takes about 20 % of the signal from Cc.} 1000 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -50 0 0 {name=MO3 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 -50 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -50 0 1 {name=MO4 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -50 0 0 {name=l38 lab=vdd}
T {MO3 and MO4 in strong inversion scale their mismatch by
gm_p/gm_n (about 0.27). Their diode voltage puts the smallest
systematic offset at ss_cold, where the clock is slowest.} 980 -180 0 0 0.25 0.25 {}

T {output switch} 1380 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=MS5 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l39 lab=hold_b}
C {lab_pin.sym} 1420 100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 100 0 0 {name=MS6 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 100 0 0 {name=l41 lab=hold}
C {lab_pin.sym} 1580 100 0 1 {name=l42 lab=vdd}
T {The switches open the OTA output from vint
while hold is high. Cint starts from vss, and
with vint below the tail MO1 would sink the
whole pump current, or with the tail off feed
the clamp from MO3. Both are lvt, because
regular devices barely conduct at vint near
VREF at ss_cold and 1.62 V, where their
resistance took half the OTA current. Their
charge into the 4 pF Cint is negligible.} 1380 260 0 0 0.25 0.25 {}


N -620 140 -520 140 {lab=ib_amp}
N -520 140 -480 140 {lab=ib_amp}
N -520 140 -520 170 {lab=ib_amp}
N -480 140 -480 200 {lab=ib_amp}
N -240 -180 -180 -180 {lab=vdd}
N -180 -180 0 -180 {lab=vdd}
N 0 -180 220 -180 {lab=vdd}
C {lab_pin.sym} -240 -180 0 0 {name=l48 lab=vdd}
N -180 -120 -180 -90 {lab=mirror_amp}
N -180 -90 -180 -30 {lab=mirror_amp}
N -140 -150 -140 -90 {lab=mirror_amp}
N -180 -90 -140 -90 {lab=mirror_amp}
N -140 -150 -40 -150 {lab=mirror_amp}
C {lab_wire.sym} -90 -150 0 0 {name=l49 lab=mirror_amp}
N 0 -120 0 -75 {lab=stage1}
N 0 -75 0 -30 {lab=stage1}
N 0 -75 140 -75 {lab=stage1}
N 140 -75 140 -150 {lab=stage1}
N 140 -150 180 -150 {lab=stage1}
N 140 -75 140 -40 {lab=stage1}
N 140 -40 160 -40 {lab=stage1}
C {lab_wire.sym} 70 -75 0 0 {name=l50 lab=stage1}
N 220 -120 220 -40 {lab=tia_out}
N 220 -40 220 100 {lab=tia_out}
N 220 100 220 170 {lab=tia_out}
N 220 100 300 100 {lab=tia_out}
N 300 100 370 100 {lab=tia_out}
N 300 100 300 60 {lab=tia_out}
N -180 30 -180 60 {lab=tail_amp}
N -180 60 -90 60 {lab=tail_amp}
N -90 60 0 60 {lab=tail_amp}
N 0 30 0 60 {lab=tail_amp}
N -90 60 -90 170 {lab=tail_amp}
C {lab_wire.sym} -135 60 0 0 {name=l51 lab=tail_amp}
N -240 230 -90 230 {lab=vss}
N -90 230 220 230 {lab=vss}
C {lab_pin.sym} -240 230 0 0 {name=l52 lab=vss}
N -300 0 -220 0 {lab=inn}
C {lab_wire.sym} -260 0 0 0 {name=l53 lab=inn}
N -220 370 0 370 {lab=vref}
N 0 430 0 450 {lab=tap}
N 0 450 0 470 {lab=tap}
N 0 450 60 450 {lab=tap}
C {lab_pin.sym} 60 450 0 1 {name=l54 lab=tap}
N 430 100 500 100 {lab=ota_in}
N 500 100 640 100 {lab=ota_in}
N 640 100 800 100 {lab=ota_in}
N 800 100 980 100 {lab=ota_in}
N 640 100 640 150 {lab=ota_in}
N 800 100 800 150 {lab=ota_in}
C {lab_wire.sym} 465 100 0 0 {name=l55 lab=ota_in}
N 640 210 640 240 {lab=vref}
N 640 240 800 240 {lab=vref}
N 800 210 800 240 {lab=vref}
C {lab_wire.sym} 720 240 0 0 {name=l56 lab=vref}
N 620 -95 680 -95 {lab=hold}
N 680 -150 680 -95 {lab=hold}
N 680 -95 680 -40 {lab=hold}
N 720 -120 720 -95 {lab=hold_b}
N 720 -95 720 -70 {lab=hold_b}
N 720 -95 800 -95 {lab=hold_b}
C {lab_pin.sym} 800 -95 0 1 {name=l57 lab=hold_b}
N 980 -80 1020 -80 {lab=vdd}
N 1020 -80 1200 -80 {lab=vdd}
C {lab_pin.sym} 980 -80 0 0 {name=l58 lab=vdd}
N 1060 -50 1160 -50 {lab=mirror_ota}
N 1160 -50 1160 10 {lab=mirror_ota}
N 1160 10 1200 10 {lab=mirror_ota}
N 1200 -20 1200 10 {lab=mirror_ota}
N 1200 10 1200 70 {lab=mirror_ota}
C {lab_wire.sym} 1110 -50 0 0 {name=l59 lab=mirror_ota}
N 1020 -20 1020 20 {lab=ota_out}
N 1020 20 1020 70 {lab=ota_out}
N 1020 20 1080 20 {lab=ota_out}
C {lab_pin.sym} 1080 20 0 1 {name=l60 lab=ota_out}
N 1020 130 1020 160 {lab=tail_ota}
N 1020 160 1110 160 {lab=tail_ota}
N 1110 160 1200 160 {lab=tail_ota}
N 1200 130 1200 160 {lab=tail_ota}
N 1110 160 1110 230 {lab=tail_ota}
C {lab_wire.sym} 1065 160 0 0 {name=l61 lab=tail_ota}
N 1420 70 1420 40 {lab=ota_out}
N 1420 40 1580 40 {lab=ota_out}
N 1580 40 1580 70 {lab=ota_out}
C {lab_wire.sym} 1500 40 0 0 {name=l62 lab=ota_out}
N 1420 130 1420 160 {lab=iout}
N 1420 160 1580 160 {lab=iout}
N 1580 130 1580 160 {lab=iout}
N 1580 160 1680 160 {lab=iout}
