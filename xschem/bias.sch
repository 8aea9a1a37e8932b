v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -460 0 0 1 {name=l1 lab=VDDI}
C {devices/iopin.sym} -460 770 0 1 {name=l2 lab=VSS}
C {devices/ipin.sym} -400 520 0 0 {name=l3 lab=PD}
C {devices/ipin.sym} 840 100 0 1 {name=l4 lab=PDB}
C {devices/opin.sym} 2640 420 0 0 {name=l5 lab=NBIAS}
C {devices/opin.sym} 1220 420 0 0 {name=l6 lab=PBIAS}
T {Matrim bias current reference} -460 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 1 {name=MN1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Core diode at 0.25 uA. W=1
L=4 is the unit finger of
MN2 and MN7, moderate
inversion; 4 um2 a unit, so
that mismatch moves the
current by a few percent.} 50 570 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=MN2 L=4 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Eight unit fingers. The
ratio of 8 sets the Vgs
difference across R1.} 380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 630 0 1 {name=R1 W=0.35 L=346 model=res_high_po spiceprefix=X mult=1}
T {res_high_po, whose tc1
ngspice keeps. L=346 at
W=0.35 (about 340 kohm)
trims the NBIAS and PBIAS
diodes to 1.00 uA at tt 27
C.} 480 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 100 0 0 {name=MP3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Core diode at 0.25 uA. W=1
L=4 is the unit finger of
MP4 and MP5, 4 um2 for
matching.} 450 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 1 {name=MP4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {One unit finger, mirrors MP3
into MN1.} -10 90 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 100 0 0 {name=MP5 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Four unit fingers give 1 uA
into MN6. The copy keeps the
line load out of the core
loop.} 2290 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 520 0 0 {name=MN6 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NBIAS definition diode. W=2
L=2 at 1 uA at tt 27 C.} 2290 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 520 0 0 {name=MN7 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Four unit fingers give 1 uA
from MP8.} 870 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 340 0 0 {name=MP8 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PBIAS definition diode. W=2
L=2 at 1 uA at tt 27 C.} 870 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1470 340 0 0 {name=MPDETECT L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {Raises DEAD from PBIAS while
PBIAS is high and NCORE low,
which holds only while the
core carries no current.
Running, PBIAS - NCORE is at
most 0.33 V (ff_hot), below
its threshold. Minimum
width, L=4 against leakage.
lvt in its own n-well on PBIAS:
with the body on VDDI it stayed
off at ss, -40 C, 1.62 V after a
short PD pulse, so the core
stayed dead.} 1570 154 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1470 520 0 0 {name=MNCOPY L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Copy of MN1, one unit
finger. Pulls DEAD low as
soon as the core conducts.} 1580 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 340 0 0 {name=MNINJECT L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Pulls PCORE down while DEAD
is high, which turns on MP3,
MP4 and MP5 at once. W=1
L=0.5 overrides MP3 many
times over, so NBIAS is up
within 35 ns of release at
ss_cold.} 2020 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 520 0 1 {name=MNENABLE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Opens the injector path in
power-down, so PCORE can sit
at VDDI.} 1980 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 520 0 0 {name=MNOFF1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Holds NCORE at VSS in
power-down. Far stronger
than the 0.25 uA it
overrides.} -230 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 100 0 1 {name=MPOFF1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Holds PCORE at VDDI in
power-down. Far stronger
than the 0.25 uA it
overrides.} 920 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 520 0 1 {name=MNOFF2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Holds NBIAS at VSS in
power-down. Far stronger
than the 1 uA it overrides.} 2670 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 340 0 1 {name=MPOFF2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Holds PBIAS at VDDI in
power-down. Far stronger
than the 1 uA it overrides.} 1240 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 450 520 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 630 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 660 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l10 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 1180 340 0 1 {name=l11 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1490 270 0 1 {name=l12 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1950 340 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 520 0 1 {name=l15 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2600 520 0 1 {name=l16 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 80 300 0 0 {name=l17 sig_type=std_logic lab=NCORE}
C {devices/lab_wire.sym} 360 300 0 0 {name=l18 sig_type=std_logic lab=PCORE}
C {devices/lab_wire.sym} 360 575 0 0 {name=l19 sig_type=std_logic lab=NSOURCE}
C {devices/lab_wire.sym} 1570 420 0 0 {name=l20 sig_type=std_logic lab=DEAD}
C {devices/lab_wire.sym} 1860 450 0 0 {name=l21 sig_type=std_logic lab=INJECT}
N -400 520 -360 520 {lab=PD}
N -320 380 -320 490 {lab=NCORE}
N -320 380 80 380 {lab=NCORE}
N -320 520 -300 520 {lab=VSS}
N -300 520 -300 550 {lab=VSS}
N -320 550 -300 550 {lab=VSS}
N -320 550 -320 770 {lab=VSS}
N 80 0 80 70 {lab=VDDI}
N 60 100 80 100 {lab=VDDI}
N 60 70 60 100 {lab=VDDI}
N 60 70 80 70 {lab=VDDI}
N 80 130 80 300 {lab=NCORE}
N 80 300 80 380 {lab=NCORE}
N 80 380 80 440 {lab=NCORE}
N 80 440 80 490 {lab=NCORE}
N 60 520 80 520 {lab=VSS}
N 60 520 60 550 {lab=VSS}
N 60 550 80 550 {lab=VSS}
N 80 550 80 770 {lab=VSS}
N 360 0 360 70 {lab=VDDI}
N 360 100 380 100 {lab=VDDI}
N 380 70 380 100 {lab=VDDI}
N 360 70 380 70 {lab=VDDI}
N 360 130 360 150 {lab=PCORE}
N 360 150 360 180 {lab=PCORE}
N 360 180 360 300 {lab=PCORE}
N 360 300 360 490 {lab=PCORE}
N 360 550 360 575 {lab=NSOURCE}
N 360 575 360 600 {lab=NSOURCE}
N 360 520 450 520 {lab=VSS}
N 380 630 420 630 {lab=VSS}
N 120 100 220 100 {lab=PCORE}
N 220 100 320 100 {lab=PCORE}
N 220 150 360 150 {lab=PCORE}
N 220 100 220 150 {lab=PCORE}
N 120 520 160 520 {lab=NCORE}
N 160 520 200 520 {lab=NCORE}
N 200 520 320 520 {lab=NCORE}
N 80 440 160 440 {lab=NCORE}
N 160 440 160 520 {lab=NCORE}
N 200 520 200 710 {lab=NCORE}
N 200 710 680 710 {lab=NCORE}
N 680 520 680 710 {lab=NCORE}
N 680 220 680 520 {lab=NCORE}
N 740 0 740 70 {lab=VDDI}
N 720 100 740 100 {lab=VDDI}
N 720 70 720 100 {lab=VDDI}
N 720 70 740 70 {lab=VDDI}
N 360 180 740 180 {lab=PCORE}
N 740 130 740 180 {lab=PCORE}
N 780 100 840 100 {lab=PDB}
N 680 520 740 520 {lab=NCORE}
N 780 520 800 520 {lab=VSS}
N 800 520 800 550 {lab=VSS}
N 780 550 800 550 {lab=VSS}
N 780 550 780 770 {lab=VSS}
N 780 370 780 420 {lab=PBIAS}
N 780 420 780 490 {lab=PBIAS}
N 720 340 740 340 {lab=PBIAS}
N 720 340 720 420 {lab=PBIAS}
N 720 420 780 420 {lab=PBIAS}
N 780 340 800 340 {lab=VDDI}
N 800 310 800 340 {lab=VDDI}
N 780 310 800 310 {lab=VDDI}
N 1120 370 1120 420 {lab=PBIAS}
N 780 420 1120 420 {lab=PBIAS}
N 1120 420 1220 420 {lab=PBIAS}
N 1100 340 1120 340 {lab=VDDI}
N 1100 310 1100 340 {lab=VDDI}
N 1100 310 1120 310 {lab=VDDI}
N 780 270 780 310 {lab=VDDI}
N 780 270 1120 270 {lab=VDDI}
N 1120 270 1120 310 {lab=VDDI}
N 1160 340 1180 340 {lab=PDB}
N 680 220 1430 220 {lab=NCORE}
N 1430 220 1430 340 {lab=NCORE}
N 1430 340 1430 520 {lab=NCORE}
N 1430 340 1450 340 {lab=NCORE}
N 1430 520 1450 520 {lab=NCORE}
N 1490 270 1490 310 {lab=PBIAS}
N 1490 340 1510 340 {lab=PBIAS}
N 1510 310 1510 340 {lab=PBIAS}
N 1490 310 1510 310 {lab=PBIAS}
N 1490 370 1490 420 {lab=DEAD}
N 1490 420 1490 490 {lab=DEAD}
N 1490 520 1510 520 {lab=VSS}
N 1510 520 1510 550 {lab=VSS}
N 1490 550 1510 550 {lab=VSS}
N 1490 550 1490 770 {lab=VSS}
N 1490 420 1570 420 {lab=DEAD}
N 1570 420 1800 420 {lab=DEAD}
N 1800 340 1800 420 {lab=DEAD}
N 1800 340 1820 340 {lab=DEAD}
N 740 180 1860 180 {lab=PCORE}
N 1860 180 1860 310 {lab=PCORE}
N 1860 340 1950 340 {lab=VSS}
N 1860 370 1860 450 {lab=INJECT}
N 1860 450 1860 490 {lab=INJECT}
N 1840 520 1860 520 {lab=VSS}
N 1840 520 1840 550 {lab=VSS}
N 1840 550 1860 550 {lab=VSS}
N 1860 550 1860 770 {lab=VSS}
N 1900 520 1940 520 {lab=PDB}
N 1860 180 2140 180 {lab=PCORE}
N 2140 100 2140 180 {lab=PCORE}
N 2140 100 2160 100 {lab=PCORE}
N 2200 0 2200 70 {lab=VDDI}
N 2200 100 2220 100 {lab=VDDI}
N 2220 70 2220 100 {lab=VDDI}
N 2200 70 2220 70 {lab=VDDI}
N 2200 130 2200 420 {lab=NBIAS}
N 2200 420 2200 490 {lab=NBIAS}
N 2140 520 2160 520 {lab=NBIAS}
N 2140 420 2140 520 {lab=NBIAS}
N 2140 420 2200 420 {lab=NBIAS}
N 2200 520 2220 520 {lab=VSS}
N 2220 520 2220 550 {lab=VSS}
N 2200 550 2220 550 {lab=VSS}
N 2200 550 2200 770 {lab=VSS}
N 2540 420 2540 490 {lab=NBIAS}
N 2200 420 2540 420 {lab=NBIAS}
N 2540 420 2640 420 {lab=NBIAS}
N 2520 520 2540 520 {lab=VSS}
N 2520 520 2520 550 {lab=VSS}
N 2520 550 2540 550 {lab=VSS}
N 2540 550 2540 770 {lab=VSS}
N 2580 520 2600 520 {lab=PD}
N -460 0 80 0 {lab=VDDI}
N 80 0 360 0 {lab=VDDI}
N 360 0 740 0 {lab=VDDI}
N 740 0 2200 0 {lab=VDDI}
N -460 770 -320 770 {lab=VSS}
N -320 770 80 770 {lab=VSS}
N 80 770 780 770 {lab=VSS}
N 780 770 1490 770 {lab=VSS}
N 1490 770 1860 770 {lab=VSS}
N 1860 770 2200 770 {lab=VSS}
N 2200 770 2540 770 {lab=VSS}
