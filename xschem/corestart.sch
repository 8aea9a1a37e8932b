v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -220 0 0 1 {name=p1 lab=VDDI}
C {devices/iopin.sym} -220 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 320 460 0 0 {name=p3 lab=NBIAS}
C {devices/ipin.sym} -80 100 0 0 {name=p4 lab=PBIAS}
C {devices/ipin.sym} 640 300 0 1 {name=p5 lab=VA}
C {devices/opin.sym} 1340 200 0 0 {name=p6 lab=START}
T {Core start-up: START stays high until each Q1 unit carries the current of QR, about a tenth of its own at tt} -220 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 460 0 0 {name=QR model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {same unit as Q1 at 0.15 uA:
VR sits 20 mV or more below VA
once started, at ss_cold too} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MR L=2.8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {0.15 uA from the bias unit:
least width, and L longer than the
unit's, for VA - VR at ss_cold} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 300 0 1 {name=MA L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {comparator pair, VA against
VR; 16 um2 for an offset
near 1.4 mV} 710 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 300 0 0 {name=MB L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {matched to MA} 140 312 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 1 {name=MC L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {mirror diode, 16 um2: its
offset counts at the input} 300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 100 0 0 {name=MD L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {mirror output: CO high while
VA is below VR} 650 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MT L=2 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {1.2 uA tail: slews the 16
um2 mirror fast enough that
START lets go within 0.1 us
of VA passing VR} 510 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=MI1P L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {buffer: START follows CO} 1050 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 300 0 0 {name=MI1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=MI2P L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=MI2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 110 300 0 0 {name=l7 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 360 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 280 240 0 0 {name=l10 sig_type=std_logic lab=CD}
C {devices/lab_wire.sym} 560 240 0 0 {name=l11 sig_type=std_logic lab=CO}
C {devices/lab_wire.sym} 420 410 0 0 {name=l12 sig_type=std_logic lab=CT}
C {devices/lab_wire.sym} 1060 200 0 0 {name=l13 sig_type=std_logic lab=CB}
N -80 100 -20 100 {lab=PBIAS}
N 20 0 20 70 {lab=VDDI}
N 20 100 40 100 {lab=VDDI}
N 40 70 40 100 {lab=VDDI}
N 20 70 40 70 {lab=VDDI}
N 20 130 20 300 {lab=VR}
N 20 300 20 430 {lab=VR}
N -40 460 -20 460 {lab=VSS}
N -40 460 -40 600 {lab=VSS}
N 20 490 20 600 {lab=VSS}
N 20 300 110 300 {lab=VR}
N 110 300 240 300 {lab=VR}
N 280 0 280 70 {lab=VDDI}
N 560 0 560 70 {lab=VDDI}
N 260 100 280 100 {lab=VDDI}
N 260 70 260 100 {lab=VDDI}
N 260 70 280 70 {lab=VDDI}
N 560 100 580 100 {lab=VDDI}
N 580 70 580 100 {lab=VDDI}
N 560 70 580 70 {lab=VDDI}
N 280 130 280 150 {lab=CD}
N 280 150 280 240 {lab=CD}
N 280 240 280 270 {lab=CD}
N 560 130 560 200 {lab=CO}
N 560 200 560 240 {lab=CO}
N 560 240 560 270 {lab=CO}
N 320 100 420 100 {lab=CD}
N 420 100 520 100 {lab=CD}
N 280 150 420 150 {lab=CD}
N 420 100 420 150 {lab=CD}
N 600 300 640 300 {lab=VA}
N 280 300 360 300 {lab=VSS}
N 480 300 560 300 {lab=VSS}
N 280 330 280 380 {lab=CT}
N 280 380 420 380 {lab=CT}
N 420 380 560 380 {lab=CT}
N 560 330 560 380 {lab=CT}
N 420 380 420 410 {lab=CT}
N 420 410 420 430 {lab=CT}
N 320 460 380 460 {lab=NBIAS}
N 420 460 440 460 {lab=VSS}
N 440 460 440 490 {lab=VSS}
N 420 490 440 490 {lab=VSS}
N 420 490 420 600 {lab=VSS}
N 560 200 900 200 {lab=CO}
N 900 100 920 100 {lab=CO}
N 900 100 900 200 {lab=CO}
N 900 200 900 300 {lab=CO}
N 900 300 920 300 {lab=CO}
N 960 0 960 70 {lab=VDDI}
N 960 100 980 100 {lab=VDDI}
N 980 70 980 100 {lab=VDDI}
N 960 70 980 70 {lab=VDDI}
N 960 300 980 300 {lab=VSS}
N 980 300 980 330 {lab=VSS}
N 960 330 980 330 {lab=VSS}
N 960 130 960 200 {lab=CB}
N 960 200 960 270 {lab=CB}
N 960 330 960 600 {lab=VSS}
N 1200 100 1220 100 {lab=CB}
N 1200 100 1200 200 {lab=CB}
N 1200 200 1200 300 {lab=CB}
N 1200 300 1220 300 {lab=CB}
N 1260 0 1260 70 {lab=VDDI}
N 1260 100 1280 100 {lab=VDDI}
N 1280 70 1280 100 {lab=VDDI}
N 1260 70 1280 70 {lab=VDDI}
N 1260 300 1280 300 {lab=VSS}
N 1280 300 1280 330 {lab=VSS}
N 1260 330 1280 330 {lab=VSS}
N 1260 130 1260 200 {lab=START}
N 1260 200 1260 270 {lab=START}
N 1260 330 1260 600 {lab=VSS}
N 960 200 1060 200 {lab=CB}
N 1060 200 1200 200 {lab=CB}
N 1260 200 1340 200 {lab=START}
N -220 0 20 0 {lab=VDDI}
N 20 0 280 0 {lab=VDDI}
N 280 0 560 0 {lab=VDDI}
N 560 0 960 0 {lab=VDDI}
N 960 0 1260 0 {lab=VDDI}
N -220 600 -40 600 {lab=VSS}
N -40 600 20 600 {lab=VSS}
N 20 600 420 600 {lab=VSS}
N 420 600 960 600 {lab=VSS}
N 960 600 1260 600 {lab=VSS}
