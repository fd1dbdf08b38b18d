v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring} -780 -520 0 0 0.6 0.6 {}
T {current-starved ring oscillator} -780 -440 0 0 0.3 0.3 {}
C {iopin.sym} -760 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -760 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -760 220 0 0 {name=p3 lab=ib_ring}
C {ipin.sym} 1020 120 0 0 {name=p4 lab=enable}
C {ipin.sym} -340 180 0 0 {name=p5 lab=trim0}
C {ipin.sym} -140 180 0 0 {name=p6 lab=trim1}
C {ipin.sym} 60 180 0 0 {name=p7 lab=trim2}
C {ipin.sym} 260 180 0 0 {name=p8 lab=trim3}
C {ipin.sym} 460 180 0 0 {name=p9 lab=trim4}
C {opin.sym} 3360 -50 0 0 {name=p10 lab=osc}

T {trim current DAC} -700 40 0 0 0.3 0.3 {}
T {Every mirror unit is W=1 L=2, L=2 for matching.
MREF is the 20-unit reference diode and MK the fixed k=9 branch.
MB0 to MB4 are the binary trim branches of 1 to 16 units.
MSW0 to MSW4 are the trim switches, with a drop under 20 mV,
and MSK is always on to copy that drop into the fixed branch.} -700 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -640 300 0 1 {name=MREF[19:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 300 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -460 300 0 0 {name=MK[8:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 300 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -460 180 0 0 {name=MSK W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 180 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -440 180 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 300 0 0 {name=MB0[0:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 300 0 0 {name=l5 lab=ib_ring}
C {lab_pin.sym} -240 300 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 180 0 0 {name=MSW0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 180 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -60 300 0 0 {name=MB1[1:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 300 0 0 {name=l8 lab=ib_ring}
C {lab_pin.sym} -40 300 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -60 180 0 0 {name=MSW1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 180 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 300 0 0 {name=MB2[3:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 300 0 0 {name=l11 lab=ib_ring}
C {lab_pin.sym} 160 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 180 0 0 {name=MSW2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 180 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MB3[7:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 0 {name=l14 lab=ib_ring}
C {lab_pin.sym} 360 300 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 180 0 0 {name=MSW3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 180 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 300 0 0 {name=MB4[15:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 300 0 0 {name=l17 lab=ib_ring}
C {lab_pin.sym} 560 300 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 180 0 0 {name=MSW4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 180 0 1 {name=l19 lab=vss}
N -760 220 -660 220 {lab=ib_ring}
N -660 220 -620 220 {lab=ib_ring}
N -660 220 -660 270 {lab=ib_ring}
N -620 220 -620 300 {lab=ib_ring}
N -620 300 -480 300 {lab=ib_ring}
N -700 330 -660 330 {lab=vss}
N -660 330 -440 330 {lab=vss}
N -440 330 -240 330 {lab=vss}
N -240 330 -40 330 {lab=vss}
N -40 330 160 330 {lab=vss}
N 160 330 360 330 {lab=vss}
N 360 330 560 330 {lab=vss}
C {lab_pin.sym} -700 330 0 0 {name=l20 lab=vss}
N -440 210 -440 270 {lab=nk}
C {lab_wire.sym} -440 240 3 0 {name=l21 lab=nk}
N -240 210 -240 270 {lab=nb0}
C {lab_wire.sym} -240 240 3 0 {name=l22 lab=nb0}
N -40 210 -40 270 {lab=nb1}
C {lab_wire.sym} -40 240 3 0 {name=l23 lab=nb1}
N 160 210 160 270 {lab=nb2}
C {lab_wire.sym} 160 240 3 0 {name=l24 lab=nb2}
N 360 210 360 270 {lab=nb3}
C {lab_wire.sym} 360 240 3 0 {name=l25 lab=nb3}
N 560 210 560 270 {lab=nb4}
C {lab_wire.sym} 560 240 3 0 {name=l26 lab=nb4}
N -340 180 -280 180 {lab=trim0}
N -140 180 -80 180 {lab=trim1}
N 60 180 120 180 {lab=trim2}
N 260 180 320 180 {lab=trim3}
N 460 180 520 180 {lab=trim4}
N -440 150 -440 100 {lab=vbp}
N -240 150 -240 100 {lab=vbp}
N -40 150 -40 100 {lab=vbp}
N 160 150 160 100 {lab=vbp}
N 360 150 360 100 {lab=vbp}
N 560 150 560 100 {lab=vbp}
N -440 100 -240 100 {lab=vbp}
N -240 100 -40 100 {lab=vbp}
N -40 100 160 100 {lab=vbp}
N 160 100 360 100 {lab=vbp}
N 360 100 560 100 {lab=vbp}
N 560 100 720 100 {lab=vbp}
C {lab_wire.sym} 640 100 0 0 {name=l27 lab=vbp}

T {summing diode and NMOS bias} 660 -120 0 0 0.3 0.3 {}
T {MPD sums the branch currents,
4 units of W=2 L=2. MPC0 and
MND0 copy one unit into vbn.} 660 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 40 0 1 {name=MPD[3:0] W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 40 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 40 0 0 {name=MPC0 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 40 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=MND0 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 900 160 0 1 {name=l31 lab=vss}
N 720 100 720 70 {lab=vbp}
N 720 100 760 100 {lab=vbp}
N 760 100 760 40 {lab=vbp}
N 760 40 860 40 {lab=vbp}
N 680 10 720 10 {lab=vdd}
N 720 10 900 10 {lab=vdd}
C {lab_pin.sym} 680 10 0 0 {name=l32 lab=vdd}
N 900 70 900 100 {lab=vbn}
N 900 100 900 130 {lab=vbn}
N 860 160 860 100 {lab=vbn}
N 860 100 900 100 {lab=vbn}
C {lab_wire.sym} 880 100 0 0 {name=l33 lab=vbn}

T {starved stages} 1060 -440 0 0 0.3 0.3 {}
T {MPS and MNS are four units wide and set the rise and fall currents.
MP and MN use L=0.35 to keep f close to linear in current.
Stage 1 is a NAND with enable (MNE1 in series, MPE1 unstarved),
so the ring stops with n1 high.
CLn1 to CLn5 are linear MIM loads, so f tracks the current.
Cn1 to Cn5 and Cosc are estimated wire loads.} 1060 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -240 0 0 {name=MPS1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -240 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1120 -240 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 0 {name=MP1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -120 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 20 0 0 {name=MN1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 20 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MNE1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1230 -180 0 0 {name=MPE1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 -180 0 0 {name=l39 lab=enable}
C {lab_pin.sym} 1250 -210 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1250 -180 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=MNS1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 220 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1120 220 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -240 0 0 {name=MPS2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -240 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 1440 -240 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -120 0 0 {name=MP2 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -120 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 20 0 0 {name=MN2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 20 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 220 0 0 {name=MNS2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 220 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 1440 220 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -240 0 0 {name=MPS3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -240 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1760 -240 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -120 0 0 {name=MP3 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -120 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 20 0 0 {name=MN3 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 20 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 220 0 0 {name=MNS3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 220 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1760 220 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -240 0 0 {name=MPS4 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -240 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 2080 -240 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -120 0 0 {name=MP4 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -120 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2060 20 0 0 {name=MN4 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 20 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2060 220 0 0 {name=MNS4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 220 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 2080 220 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -240 0 0 {name=MPS5 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -240 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2400 -240 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -120 0 0 {name=MP5 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -120 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 20 0 0 {name=MN5 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 20 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2380 220 0 0 {name=MNS5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 220 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 2400 220 0 1 {name=l67 lab=vss}
C {capa.sym} 1350 -20 0 0 {name=Cn1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 10 0 1 {name=l68 lab=vss}
C {capa.sym} 1670 -20 0 0 {name=Cn2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1670 10 0 1 {name=l69 lab=vss}
C {capa.sym} 1990 -20 0 0 {name=Cn3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1990 10 0 1 {name=l70 lab=vss}
C {capa.sym} 2310 -20 0 0 {name=Cn4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2310 10 0 1 {name=l71 lab=vss}
C {capa.sym} 2630 -20 0 0 {name=Cn5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2630 10 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -20 0 0 {name=CLn1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 10 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -20 0 0 {name=CLn2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 10 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -20 0 0 {name=CLn3 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 10 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -20 0 0 {name=CLn4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 10 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 -20 0 0 {name=CLn5 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 10 0 0 {name=l77 lab=vss}
N 1060 -270 1120 -270 {lab=vdd}
N 1120 -270 1440 -270 {lab=vdd}
N 1440 -270 1760 -270 {lab=vdd}
N 1760 -270 2080 -270 {lab=vdd}
N 2080 -270 2400 -270 {lab=vdd}
C {lab_pin.sym} 1060 -270 0 0 {name=l78 lab=vdd}
N 1060 250 1120 250 {lab=vss}
N 1120 250 1440 250 {lab=vss}
N 1440 250 1760 250 {lab=vss}
N 1760 250 2080 250 {lab=vss}
N 2080 250 2400 250 {lab=vss}
C {lab_pin.sym} 1060 250 0 0 {name=l79 lab=vss}
N 1120 -210 1120 -150 {lab=ps1}
C {lab_wire.sym} 1120 -180 3 0 {name=l80 lab=ps1}
N 1440 -210 1440 -150 {lab=ps2}
C {lab_wire.sym} 1440 -180 3 0 {name=l81 lab=ps2}
N 1760 -210 1760 -150 {lab=ps3}
C {lab_wire.sym} 1760 -180 3 0 {name=l82 lab=ps3}
N 2080 -210 2080 -150 {lab=ps4}
C {lab_wire.sym} 2080 -180 3 0 {name=l83 lab=ps4}
N 2400 -210 2400 -150 {lab=ps5}
C {lab_wire.sym} 2400 -180 3 0 {name=l84 lab=ps5}
N 1120 50 1120 90 {lab=ne1}
C {lab_wire.sym} 1120 70 3 0 {name=l85 lab=ne1}
N 1120 150 1120 190 {lab=ns1}
C {lab_wire.sym} 1120 170 3 0 {name=l86 lab=ns1}
N 1440 50 1440 190 {lab=ns2}
C {lab_wire.sym} 1440 120 3 0 {name=l87 lab=ns2}
N 1760 50 1760 190 {lab=ns3}
C {lab_wire.sym} 1760 120 3 0 {name=l88 lab=ns3}
N 2080 50 2080 190 {lab=ns4}
C {lab_wire.sym} 2080 120 3 0 {name=l89 lab=ns4}
N 2400 50 2400 190 {lab=ns5}
C {lab_wire.sym} 2400 120 3 0 {name=l90 lab=ns5}
N 1080 120 1020 120 {lab=enable}
N 1000 -50 1080 -50 {lab=n5}
N 1080 -120 1080 -50 {lab=n5}
N 1080 -50 1080 20 {lab=n5}
N 1120 -90 1120 -50 {lab=n1}
N 1120 -50 1120 -10 {lab=n1}
N 1120 -50 1250 -50 {lab=n1}
N 1250 -150 1250 -50 {lab=n1}
N 1250 -50 1280 -50 {lab=n1}
N 1280 -50 1350 -50 {lab=n1}
N 1350 -50 1400 -50 {lab=n1}
C {lab_wire.sym} 1180 -50 0 0 {name=l91 lab=n1}
N 1400 -120 1400 -50 {lab=n1}
N 1400 -50 1400 20 {lab=n1}
N 1440 -90 1440 -50 {lab=n2}
N 1440 -50 1440 -10 {lab=n2}
N 1440 -50 1600 -50 {lab=n2}
N 1600 -50 1670 -50 {lab=n2}
N 1670 -50 1720 -50 {lab=n2}
C {lab_wire.sym} 1520 -50 0 0 {name=l92 lab=n2}
N 1720 -120 1720 -50 {lab=n2}
N 1720 -50 1720 20 {lab=n2}
N 1760 -90 1760 -50 {lab=n3}
N 1760 -50 1760 -10 {lab=n3}
N 1760 -50 1920 -50 {lab=n3}
N 1920 -50 1990 -50 {lab=n3}
N 1990 -50 2040 -50 {lab=n3}
C {lab_wire.sym} 1840 -50 0 0 {name=l93 lab=n3}
N 2040 -120 2040 -50 {lab=n3}
N 2040 -50 2040 20 {lab=n3}
N 2080 -90 2080 -50 {lab=n4}
N 2080 -50 2080 -10 {lab=n4}
N 2080 -50 2240 -50 {lab=n4}
N 2240 -50 2310 -50 {lab=n4}
N 2310 -50 2360 -50 {lab=n4}
C {lab_wire.sym} 2160 -50 0 0 {name=l94 lab=n4}
N 2360 -120 2360 -50 {lab=n4}
N 2360 -50 2360 20 {lab=n4}
N 2400 -90 2400 -50 {lab=n5}
N 2400 -50 2400 -10 {lab=n5}
N 2400 -50 2560 -50 {lab=n5}
N 2560 -50 2630 -50 {lab=n5}
N 2630 -50 2680 -50 {lab=n5}
N 2680 -50 2740 -50 {lab=n5}
N 2680 -50 2680 -320 {lab=n5}
N 2680 -320 1000 -320 {lab=n5}
N 1000 -320 1000 -50 {lab=n5}
C {lab_wire.sym} 2480 -50 0 0 {name=l95 lab=n5}

T {squaring buffer and driver} 2720 -440 0 0 0.3 0.3 {}
T {MPQ1 and MNQ1 are small, a light load on the tap.
MPQ3 and MNQ3 gate osc low while disabled,
and the series NMOS pair has double W.
MPQ4 and MNQ4 drive the divider clock.} 2720 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -120 0 0 {name=MPQ1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -120 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2760 20 0 0 {name=MNQ1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 50 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2780 20 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -120 0 0 {name=MPQ2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -120 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -120 0 1 {name=MPQ3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -120 0 1 {name=l100 lab=enable}
C {lab_pin.sym} 3040 -120 0 0 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2920 20 0 0 {name=MNQ2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 20 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2920 120 0 0 {name=MNQ3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 120 0 0 {name=l103 lab=enable}
C {lab_pin.sym} 2940 150 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 2940 120 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -120 0 0 {name=MPQ4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 -120 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3180 20 0 0 {name=MNQ4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 50 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3200 20 0 1 {name=l108 lab=vss}
C {capa.sym} 3300 -20 0 0 {name=Cosc m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3300 10 0 1 {name=l109 lab=vss}
N 2780 -150 2940 -150 {lab=vdd}
N 2940 -150 3040 -150 {lab=vdd}
N 3040 -150 3200 -150 {lab=vdd}
C {lab_pin.sym} 2780 -150 0 0 {name=l110 lab=vdd}
N 2740 -120 2740 -50 {lab=n5}
N 2740 -50 2740 20 {lab=n5}
N 2780 -90 2780 -50 {lab=sq1}
N 2780 -50 2780 -10 {lab=sq1}
N 2780 -50 2900 -50 {lab=sq1}
N 2900 -120 2900 -50 {lab=sq1}
N 2900 -50 2900 20 {lab=sq1}
C {lab_wire.sym} 2840 -50 0 0 {name=l111 lab=sq1}
N 2940 -90 2940 -50 {lab=sq2}
N 2940 -50 2940 -10 {lab=sq2}
N 3040 -90 3040 -50 {lab=sq2}
N 2940 -50 3040 -50 {lab=sq2}
N 3040 -50 3160 -50 {lab=sq2}
C {lab_wire.sym} 3110 -50 0 0 {name=l112 lab=sq2}
N 2940 50 2940 90 {lab=nq}
C {lab_wire.sym} 2940 70 3 0 {name=l113 lab=nq}
N 3160 -120 3160 -50 {lab=sq2}
N 3160 -50 3160 20 {lab=sq2}
N 3200 -90 3200 -50 {lab=osc}
N 3200 -50 3200 -10 {lab=osc}
N 3200 -50 3300 -50 {lab=osc}
N 3300 -50 3360 -50 {lab=osc}
