v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDDI}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=NBIAS}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=PBIAS}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=VA}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=START}
T {Core start-up: START stays high until Q1 carries the current of QR, about an eighth of its own at tt} -600 -80 0 0 0.35 0.35 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 600 0 0 {name=QR model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l7 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} -20 600 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 630 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {same unit as Q1 at 0.47 uA: VR is 40 mV or more below VA once started} 60 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR L=2 W=0.94 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=VDDI}
T {0.47 uA from the bias unit, at its L} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MA L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l14 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 480 300 0 0 {name=l15 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 520 330 0 1 {name=l16 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 520 300 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {comparator pair, VA against VR; 16 um2 for an offset near 1.4 mV} 560 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MB L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l18 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l19 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 920 330 0 1 {name=l20 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 920 300 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {matched to MA} 960 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MC L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l22 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l23 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l24 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 920 0 0 1 {name=l25 sig_type=std_logic lab=VDDI}
T {mirror diode, 16 um2: its offset counts at the input} 960 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MD L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l26 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 480 0 0 0 {name=l27 sig_type=std_logic lab=CD}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l28 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 520 0 0 1 {name=l29 sig_type=std_logic lab=VDDI}
T {mirror output: CO high while VA is below VR} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MT L=2 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l30 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 680 600 0 0 {name=l31 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 720 630 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 600 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {1.2 uA tail: slews the 16 um2 mirror fast enough
that START lets go within 0.1 us of VA passing VR} 760 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MI1P L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l34 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l35 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l36 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l37 sig_type=std_logic lab=VDDI}
T {buffer: START follows CO} 1460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MI1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l38 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l39 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MI2P L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l42 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l43 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l44 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l45 sig_type=std_logic lab=VDDI}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MI2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l46 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l47 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l49 sig_type=std_logic lab=VSS}
