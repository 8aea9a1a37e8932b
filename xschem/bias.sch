v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matrim bias current reference} -400 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=l1 lab=VDDI}
C {devices/iopin.sym} -400 40 0 0 {name=l2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=l3 lab=PD}
C {devices/ipin.sym} -400 120 0 0 {name=l4 lab=PDB}
C {devices/opin.sym} -400 160 0 0 {name=l5 lab=NBIAS}
C {devices/opin.sym} -400 200 0 0 {name=l6 lab=PBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=NCORE}
C {devices/lab_pin.sym} -20 100 0 0 {name=l8 lab=NCORE}
C {devices/lab_pin.sym} 20 130 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l10 lab=VSS}
T {Core diode at 0.25 uA. W=0.5 L=2 is the unit
finger of MN2 and MN7, moderate inversion.} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN2 L=2 W=4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l11 lab=PCORE}
C {devices/lab_pin.sym} 680 100 0 0 {name=l12 lab=NCORE}
C {devices/lab_pin.sym} 720 130 0 1 {name=l13 lab=NSOURCE}
C {devices/lab_pin.sym} 720 100 0 1 {name=l14 lab=VSS}
T {Eight unit fingers. The ratio of 8 sets the Vgs
difference across R1.} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=R1 W=0.35 L=346 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l15 lab=NSOURCE}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l17 lab=VSS}
T {res_high_po, whose tc1 ngspice keeps. L=346 at
W=0.35 (about 340 kohm) trims the NBIAS and PBIAS
diodes to 1.00 uA at tt 27 C.} 1360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP3 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l18 lab=PCORE}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=PCORE}
C {devices/lab_pin.sym} 20 370 0 1 {name=l20 lab=VDDI}
C {devices/lab_pin.sym} 20 400 0 1 {name=l21 lab=VDDI}
T {Core diode at 0.25 uA. W=0.5 L=2 is the unit
finger of MP4 and MP5.} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MP4 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l22 lab=NCORE}
C {devices/lab_pin.sym} 680 400 0 0 {name=l23 lab=PCORE}
C {devices/lab_pin.sym} 720 370 0 1 {name=l24 lab=VDDI}
C {devices/lab_pin.sym} 720 400 0 1 {name=l25 lab=VDDI}
T {One unit finger, mirrors MP3 into MN1.} 660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MP5 L=2 W=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l26 lab=NBIAS}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l27 lab=PCORE}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l28 lab=VDDI}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l29 lab=VDDI}
T {Four unit fingers give 1 uA into MN6. The copy
keeps the line load out of the core loop.} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN6 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l30 lab=NBIAS}
C {devices/lab_pin.sym} -20 700 0 0 {name=l31 lab=NBIAS}
C {devices/lab_pin.sym} 20 730 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l33 lab=VSS}
T {NBIAS definition diode. W=2 L=2 at 1 uA at tt 27
C.} -40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MN7 L=2 W=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l34 lab=PBIAS}
C {devices/lab_pin.sym} 680 700 0 0 {name=l35 lab=NCORE}
C {devices/lab_pin.sym} 720 730 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 720 700 0 1 {name=l37 lab=VSS}
T {Four unit fingers give 1 uA from MP8.} 660 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MP8 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l38 lab=PBIAS}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l39 lab=PBIAS}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l40 lab=VDDI}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l41 lab=VDDI}
T {PBIAS definition diode. W=2 L=2 at 1 uA at tt 27
C.} 1360 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPDETECT L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l100 lab=DEAD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l101 lab=NCORE}
C {devices/lab_pin.sym} 20 970 0 1 {name=l102 lab=PBIAS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l103 lab=VDDI}
T {Raises DEAD from PBIAS while PBIAS is high and
NCORE low, which holds only while the core carries
no current. Running, PBIAS - NCORE is at most 0.33 V
(ff_hot), below its threshold. Minimum width, L=4
against leakage.} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MNCOPY L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l104 lab=DEAD}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l105 lab=NCORE}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l107 lab=VSS}
T {Copy of MN1, one unit finger. Pulls DEAD low
as soon as the core conducts.} 660 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MNINJECT L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l108 lab=PCORE}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l109 lab=DEAD}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l110 lab=INJECT}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l111 lab=VSS}
T {Pulls PCORE down while DEAD is high, which turns
on MP3, MP4 and MP5 at once. W=1 L=0.5 overrides
MP3 many times over, so NBIAS is up within 35 ns
of release at ss_cold.} 1360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNENABLE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l112 lab=INJECT}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l113 lab=PDB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l115 lab=VSS}
T {Opens the injector path in power-down, so PCORE
can sit at VDDI.} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MNOFF1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l72 lab=NCORE}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l73 lab=PD}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l75 lab=VSS}
T {Holds NCORE at VSS in power-down. Far stronger
than the 0.25 uA it overrides.} 1360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPOFF1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l76 lab=PCORE}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l77 lab=PDB}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l78 lab=VDDI}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l79 lab=VDDI}
T {Holds PCORE at VDDI in power-down. Far stronger
than the 0.25 uA it overrides.} -40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1900 0 0 {name=MNOFF2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l80 lab=NBIAS}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l81 lab=PD}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 720 1900 0 1 {name=l83 lab=VSS}
T {Holds NBIAS at VSS in power-down. Far stronger
than the 1 uA it overrides.} 660 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1900 0 0 {name=MPOFF2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1930 0 1 {name=l84 lab=PBIAS}
C {devices/lab_pin.sym} 1380 1900 0 0 {name=l85 lab=PDB}
C {devices/lab_pin.sym} 1420 1870 0 1 {name=l86 lab=VDDI}
C {devices/lab_pin.sym} 1420 1900 0 1 {name=l87 lab=VDDI}
T {Holds PBIAS at VDDI in power-down. Far stronger
than the 1 uA it overrides.} 1360 1950 0 0 0.2 0.2 {}
