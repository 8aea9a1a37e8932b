v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDDI}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=NBIAS}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=INM}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=INP}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=START}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=VREF}
T {Error amplifier: two-stage Miller, lvt input pair, MZ nulling device with replica bias} -600 -80 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=6 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {288 um2 each for 0.36 mV of offset (1 sigma); weak inversion at 3 uA; deep n-well, body on TAIL, which halves the load on the tap} 60 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M2 L=6 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l13 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 520 330 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 300 0 1 {name=l16 sig_type=std_logic lab=TAIL}
T {matched to M1; INP is VA, INM is the tap} 560 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=10 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=VDDI}
T {lvt in strong inversion: low gm/I for a small offset, and the headroom for L=10; N1 sits near OUT1, so no systematic offset} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M4 L=10 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l21 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l23 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=VDDI}
T {matched to M3} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=M5 L=2 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 230 600 0 0 {name=l26 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 270 630 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {6 uA tail, 6 x the bias unit; L=2 for headroom at ss_cold} 310 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.5 W=120 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l29 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l31 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l32 sig_type=std_logic lab=VDDI}
T {15 uA: 10 uA core, 4 uA M7; wide and short for a low VSG6, so OUT1 leaves M2 room at ss_cold} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M7 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l33 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 980 600 0 0 {name=l34 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {4 uA sink keeps M6 in its loop at light load} 1060 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=CC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l37 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l38 sig_type=std_logic lab=VREF}
T {about 1.9 pF: crossover near 0.45 MHz, below the tap pole at ss with low resistors; top plate on CZ} 1460 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 450 0 0 {name=MZ L=1 W=22 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l39 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l40 sig_type=std_logic lab=VGZ}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l41 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l42 sig_type=std_logic lab=OUT1}
T {triode nulling device in weak inversion, 1.4 x M11: RZ gm6 near 7 at every corner; deep n-well, body on OUT1} 1460 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M10 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l43 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l44 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l45 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l46 sig_type=std_logic lab=VDDI}
T {copy of M6 at its current density: X sits at OUT1 level} 1960 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 300 0 0 {name=M11 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l47 sig_type=std_logic lab=VGZ}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l48 sig_type=std_logic lab=VGZ}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l50 sig_type=std_logic lab=X}
T {diode in weak inversion, gives the MZ gate; deep n-well, body on X} 1960 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M12 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l51 sig_type=std_logic lab=VGZ}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l52 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l53 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l54 sig_type=std_logic lab=VDDI}
T {copy of M6: M11 runs at I6 / 15, so 1/RZ and gm6 both scale with I6 / UT} 2460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=M13 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l55 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l56 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {twice M15: sinks the M10 and M11 copies} 1960 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l59 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l60 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l61 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {switch; START from corestart} 2460 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M9 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l63 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l64 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {1 uA limit: VREF ramps at about 1.4 V/us through CC} 2460 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=M14 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l79 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l80 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l81 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l82 sig_type=std_logic lab=VDDI}
T {copy of M6 at I6 / 15, for the M13 sink} 2960 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=M15 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l83 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l84 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {diode for the M6 copy} 2960 280 0 0 0.25 0.25 {}
