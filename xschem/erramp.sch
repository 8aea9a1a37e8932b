v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=VDDI}
C {devices/iopin.sym} -100 660 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 570 0 0 {name=p3 lab=NBIAS}
C {devices/ipin.sym} 200 400 0 0 {name=p5 lab=INM}
C {devices/ipin.sym} 720 400 0 1 {name=p6 lab=INP}
C {devices/ipin.sym} 880 400 0 0 {name=p7 lab=START}
C {devices/ipin.sym} 2200 260 0 0 {name=p9 lab=LIFTB}
C {devices/ipin.sym} 780 90 0 0 {name=p10 lab=WAKE}
C {devices/opin.sym} 2820 300 0 0 {name=p8 lab=VREF}
T {Error amplifier: two-stage Miller, lvt input pair, MZ nulling device with replica bias} -100 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 90 0 1 {name=M3 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
T {lvt in strong inversion, L=10 for a small
offset and little 1/f noise, W=10 for a low
VSG3: N1 stays 0.2 V above TAIL at ss, -40 C,
1.62 V with low R and C, OUT1 0.21 V above it.
N1 - OUT1 is 0.07 V there and moves little
over temperature (offset bench)} 210 -20 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 90 0 0 {name=M4 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
T {matched to M3} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 400 0 0 {name=M1 L=6 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {288 um2 each for 0.36 mV of offset (1 sigma)
weak inversion at 3 uA
deep n-well, body on TAIL, which halves
the load on the tap} 240 430 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 400 0 1 {name=M2 L=6 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {matched to M1
INP is VA, INM is the tap} 680 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 570 0 0 {name=M5 L=2 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {6 uA tail, 6 x the bias unit
with L=2 for headroom at ss_cold} 550 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {switch, START from corestart} 1070 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 570 0 0 {name=M9 L=2 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {3 uA pulls OUT1 down for the
START ramp, so M6 brings VREF up
at about 1.6 V/us through Cc} 1070 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 300 0 0 {name=M14 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {copy of M6 at I6 / 15,
for the M13 sink} 1430 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 570 0 1 {name=M15 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {diode for the M6 copy} 1420 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 300 0 0 {name=M10 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {copy of M6 at its
current density
X sits at OUT1 level} 1730 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 300 0 0 {name=M12 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {copy of M6. M11 runs at I6 / 15, so
1/RZ and gm6 both scale with I6 / UT} 2050 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 440 0 0 {name=M11 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {diode in weak inversion,
gives the MZ gate
deep n-well, body on X} 2050 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 570 0 0 {name=M13 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {twice M15, sinks the
M10 and M11 copies} 2050 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 370 2 1 {name=MZ L=1 W=24.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {triode nulling device in weak inversion
1.52 x M11, puts the zero between 0.7 and 1.3
of the output pole at every corner and crossing
deep n-well, body on OUT1} 2460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 490 0 0 {name=CC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {about 1.9 pF, top plate on CZ
crossover near 0.45 MHz, below the
tap pole at ss with low resistors} 2460 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 90 0 0 {name=M6 L=0.5 W=120 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {15 uA (10 uA core, 4 uA M7)
wide and short for a low VSG6,
so OUT1 leaves M2 room at ss_cold.
L stays 0.5: at 0.42 the copies' DIBL
puts z/p2 at 0.58 at ff, 105 C, high R, C} 2790 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 570 0 0 {name=M7 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {4 uA sink keeps M6
in its loop at light load} 2790 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 90 0 0 {name=MPRE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {holds OUT1 at VDDI, so M6 off,
until the wake window closes:
VREF does not jump at release} 890 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 260 0 0 {name=MLIFT L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {lifts VGZ to VDDI for the START
ramp (LIFTB low): MZ conducts, so
Cc holds OUT1 and bounds the ramp} 2350 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 485 0 0 {name=MWK L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {open only once the wake window
has closed, so MPRE alone holds OUT1
while it is open} 1070 480 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 980 443 0 0 {name=l18 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 900 485 0 0 {name=l16 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 1020 485 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 400 180 0 0 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 400 480 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 860 180 0 0 {name=l3 sig_type=std_logic lab=OUT1}
C {devices/lab_wire.sym} 980 515 0 0 {name=l4 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 570 0 0 {name=l6 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1390 240 0 1 {name=l7 sig_type=std_logic lab=VDDI}
C {devices/lab_wire.sym} 1540 570 0 0 {name=l8 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1690 240 0 1 {name=l9 sig_type=std_logic lab=VDDI}
C {devices/lab_wire.sym} 1780 500 0 0 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2010 240 0 1 {name=l11 sig_type=std_logic lab=VDDI}
C {devices/lab_wire.sym} 2100 370 0 0 {name=l12 sig_type=std_logic lab=VGZ}
C {devices/lab_wire.sym} 2340 430 0 0 {name=l13 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l14 sig_type=std_logic lab=NBIAS}
N 280 90 300 90 {lab=VDDI}
N 280 60 280 90 {lab=VDDI}
N 280 60 300 60 {lab=VDDI}
N 620 90 640 90 {lab=VDDI}
N 640 60 640 90 {lab=VDDI}
N 620 60 640 60 {lab=VDDI}
N 300 400 320 400 {lab=TAIL}
N 320 400 320 430 {lab=TAIL}
N 300 430 320 430 {lab=TAIL}
N 600 400 620 400 {lab=TAIL}
N 600 400 600 430 {lab=TAIL}
N 600 430 620 430 {lab=TAIL}
N 460 570 480 570 {lab=VSS}
N 480 570 480 600 {lab=VSS}
N 460 600 480 600 {lab=VSS}
N 300 0 300 60 {lab=VDDI}
N 620 0 620 60 {lab=VDDI}
N 340 90 460 90 {lab=N1}
N 460 90 580 90 {lab=N1}
N 300 120 300 180 {lab=N1}
N 300 180 300 370 {lab=N1}
N 300 180 460 180 {lab=N1}
N 460 90 460 180 {lab=N1}
N 620 120 620 180 {lab=OUT1}
N 620 180 620 370 {lab=OUT1}
N 300 430 300 480 {lab=TAIL}
N 300 480 460 480 {lab=TAIL}
N 460 480 620 480 {lab=TAIL}
N 620 430 620 480 {lab=TAIL}
N 460 480 460 540 {lab=TAIL}
N 460 600 460 660 {lab=VSS}
N 200 400 260 400 {lab=INM}
N 660 400 720 400 {lab=INP}
N 200 570 420 570 {lab=NBIAS}
N -100 0 300 0 {lab=VDDI}
N 300 0 620 0 {lab=VDDI}
N 620 0 860 0 {lab=VDDI}
N 860 0 2700 0 {lab=VDDI}
N -100 660 460 660 {lab=VSS}
N 460 660 980 660 {lab=VSS}
N 980 660 1340 660 {lab=VSS}
N 1340 660 1960 660 {lab=VSS}
N 1960 660 2700 660 {lab=VSS}
N 620 180 860 180 {lab=OUT1}
N 860 180 980 180 {lab=OUT1}
N 980 180 1280 180 {lab=OUT1}
N 1280 180 1900 180 {lab=OUT1}
N 1900 180 2340 180 {lab=OUT1}
N 2340 180 2620 180 {lab=OUT1}
N 980 180 980 370 {lab=OUT1}
N 980 430 980 443 {lab=NW}
N 980 443 980 455 {lab=NW}
N 980 515 980 540 {lab=NS}
N 980 400 1020 400 {lab=VSS}
N 880 400 940 400 {lab=START}
N 980 570 1000 570 {lab=VSS}
N 1000 570 1000 600 {lab=VSS}
N 980 600 1000 600 {lab=VSS}
N 980 600 980 660 {lab=VSS}
N 900 570 940 570 {lab=NBIAS}
N 1340 300 1360 300 {lab=VDDI}
N 1360 270 1360 300 {lab=VDDI}
N 1340 270 1360 270 {lab=VDDI}
N 1320 570 1340 570 {lab=VSS}
N 1320 570 1320 600 {lab=VSS}
N 1320 600 1340 600 {lab=VSS}
N 1340 240 1340 270 {lab=VDDI}
N 1340 240 1390 240 {lab=VDDI}
N 1280 300 1300 300 {lab=OUT1}
N 1280 180 1280 300 {lab=OUT1}
N 1340 330 1340 510 {lab=NR}
N 1340 510 1340 540 {lab=NR}
N 1340 510 1400 510 {lab=NR}
N 1400 510 1400 570 {lab=NR}
N 1380 570 1400 570 {lab=NR}
N 1400 570 1920 570 {lab=NR}
N 1340 600 1340 660 {lab=VSS}
N 1640 300 1660 300 {lab=VDDI}
N 1660 270 1660 300 {lab=VDDI}
N 1640 270 1660 270 {lab=VDDI}
N 1640 240 1640 270 {lab=VDDI}
N 1640 240 1690 240 {lab=VDDI}
N 1640 330 1640 360 {lab=X}
N 1640 360 1640 500 {lab=X}
N 1640 500 1960 500 {lab=X}
N 1580 300 1600 300 {lab=X}
N 1580 300 1580 360 {lab=X}
N 1580 360 1640 360 {lab=X}
N 1960 300 1980 300 {lab=VDDI}
N 1980 270 1980 300 {lab=VDDI}
N 1960 270 1980 270 {lab=VDDI}
N 1960 440 1980 440 {lab=X}
N 1980 440 1980 470 {lab=X}
N 1960 470 1980 470 {lab=X}
N 1960 570 1980 570 {lab=VSS}
N 1980 570 1980 600 {lab=VSS}
N 1960 600 1980 600 {lab=VSS}
N 1960 240 1960 270 {lab=VDDI}
N 1960 240 2010 240 {lab=VDDI}
N 1900 300 1920 300 {lab=OUT1}
N 1900 180 1900 300 {lab=OUT1}
N 1960 330 1960 370 {lab=VGZ}
N 1960 370 1960 410 {lab=VGZ}
N 1880 370 1960 370 {lab=VGZ}
N 1880 370 1880 440 {lab=VGZ}
N 1880 440 1920 440 {lab=VGZ}
N 1960 470 1960 500 {lab=X}
N 1960 500 1960 540 {lab=X}
N 1960 600 1960 660 {lab=VSS}
N 1960 370 2280 370 {lab=VGZ}
N 2280 370 2300 370 {lab=VGZ}
N 2340 180 2340 340 {lab=OUT1}
N 2340 370 2360 370 {lab=OUT1}
N 2360 340 2360 370 {lab=OUT1}
N 2340 340 2360 340 {lab=OUT1}
N 2340 400 2340 460 {lab=CZ}
N 2340 520 2700 520 {lab=VREF}
N 2700 90 2720 90 {lab=VDDI}
N 2720 60 2720 90 {lab=VDDI}
N 2700 60 2720 60 {lab=VDDI}
N 2700 570 2720 570 {lab=VSS}
N 2720 570 2720 600 {lab=VSS}
N 2700 600 2720 600 {lab=VSS}
N 2700 0 2700 60 {lab=VDDI}
N 2700 600 2700 660 {lab=VSS}
N 2620 90 2620 180 {lab=OUT1}
N 2620 90 2660 90 {lab=OUT1}
N 2700 120 2700 300 {lab=VREF}
N 2700 300 2700 520 {lab=VREF}
N 2700 520 2700 540 {lab=VREF}
N 2700 300 2820 300 {lab=VREF}
N 2620 570 2660 570 {lab=NBIAS}
N 860 0 860 60 {lab=VDDI}
N 860 60 880 60 {lab=VDDI}
N 880 60 880 90 {lab=VDDI}
N 860 120 860 180 {lab=OUT1}
N 780 90 820 90 {lab=WAKE}
N 2280 290 2280 370 {lab=VGZ}
N 2200 260 2240 260 {lab=LIFTB}
N 2280 230 2300 230 {lab=VDDI}
N 2300 230 2300 260 {lab=VDDI}
N 2280 210 2280 230 {lab=VDDI}
N 2280 210 2330 210 {lab=VDDI}
C {devices/lab_pin.sym} 2330 210 0 1 {name=l15 sig_type=std_logic lab=VDDI}
N 860 90 880 90 {lab=VDDI}
N 2280 260 2300 260 {lab=VDDI}
N 900 485 940 485 {lab=WAKE}
N 980 485 1020 485 {lab=VSS}
