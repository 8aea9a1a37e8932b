v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matrim power switch} 0 -100 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} 0 500 0 1 {name=l2 lab=VSS}
C {devices/ipin.sym} 0 250 0 0 {name=l3 lab=PD}
C {devices/opin.sym} 520 440 0 0 {name=l4 lab=PDB}
C {devices/iopin.sym} 1360 250 0 0 {name=l5 lab=VDDI}
C {devices/iopin.sym} 2040 250 0 0 {name=l6 lab=VREF}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 120 0 0 {name=MHEADER L=0.5 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {HVT for low leakage at 105 C. W=24 L=0.5 gives
18 mV drop at 30 uA at ss_cold (limit 30 mV).} 1340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 120 0 0 {name=MPINV1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {PD inverter. HVT and L=0.5 keep the off leakage
in the pA range at 105 C. W=2 drives the PDB
gates of other cells.} 340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=MNINV1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {PD inverter. L=0.5 instead of 0.15 for low
leakage at 105 C.} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 120 0 0 {name=MPINV2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {Header gate driver for about 0.1 pF of gate. HVT
for low leakage.} 840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=MNINV2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Header gate driver. L=0.5 keeps its off leakage
low in power-down.} 840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 380 0 0 {name=MNVREF L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Pulls 10 pF from 1.2 V to 10 mV in 11 ns at
ss_cold (limit 30 ns). Off leakage 0.4 nA at
ff_hot.} 1740 370 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 880 250 0 0 {name=l7 sig_type=std_logic lab=HEADER_GATE}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l8 sig_type=std_logic lab=PD}
N 220 90 220 0 {lab=VDD}
N 220 120 320 120 {lab=VDD}
N 320 120 320 0 {lab=VDD}
N 720 90 720 0 {lab=VDD}
N 720 120 820 120 {lab=VDD}
N 820 120 820 0 {lab=VDD}
N 1220 90 1220 0 {lab=VDD}
N 1220 120 1320 120 {lab=VDD}
N 1320 120 1320 0 {lab=VDD}
N 220 410 220 500 {lab=VSS}
N 220 380 320 380 {lab=VSS}
N 320 380 320 500 {lab=VSS}
N 720 410 720 500 {lab=VSS}
N 720 380 820 380 {lab=VSS}
N 820 380 820 500 {lab=VSS}
N 1620 410 1620 500 {lab=VSS}
N 1620 380 1720 380 {lab=VSS}
N 1720 380 1720 500 {lab=VSS}
N 0 0 220 0 {lab=VDD}
N 220 0 320 0 {lab=VDD}
N 320 0 720 0 {lab=VDD}
N 720 0 820 0 {lab=VDD}
N 820 0 1220 0 {lab=VDD}
N 1220 0 1320 0 {lab=VDD}
N 0 500 220 500 {lab=VSS}
N 220 500 320 500 {lab=VSS}
N 320 500 720 500 {lab=VSS}
N 720 500 820 500 {lab=VSS}
N 820 500 1620 500 {lab=VSS}
N 1620 500 1720 500 {lab=VSS}
N 180 120 160 120 {lab=PD}
N 160 120 160 250 {lab=PD}
N 160 250 160 380 {lab=PD}
N 160 380 180 380 {lab=PD}
N 220 150 220 250 {lab=PDB}
N 220 250 220 350 {lab=PDB}
N 680 120 660 120 {lab=PDB}
N 660 120 660 250 {lab=PDB}
N 660 250 660 380 {lab=PDB}
N 660 380 680 380 {lab=PDB}
N 720 150 720 250 {lab=HEADER_GATE}
N 720 250 720 350 {lab=HEADER_GATE}
N 0 250 160 250 {lab=PD}
N 220 250 420 250 {lab=PDB}
N 420 250 660 250 {lab=PDB}
N 420 250 420 440 {lab=PDB}
N 420 440 520 440 {lab=PDB}
N 720 250 1140 250 {lab=HEADER_GATE}
N 1140 250 1140 120 {lab=HEADER_GATE}
N 1140 120 1180 120 {lab=HEADER_GATE}
N 1220 150 1220 250 {lab=VDDI}
N 1220 250 1360 250 {lab=VDDI}
N 1620 350 1620 250 {lab=VREF}
N 1620 250 2040 250 {lab=VREF}
N 1580 380 1540 380 {lab=PD}
