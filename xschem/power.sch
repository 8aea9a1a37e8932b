v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matrim power switch} -400 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=l1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=l2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=l3 lab=PD}
C {devices/opin.sym} -400 120 0 0 {name=l4 lab=PDB}
C {devices/iopin.sym} -400 160 0 0 {name=l5 lab=VDDI}
C {devices/iopin.sym} -400 200 0 0 {name=l6 lab=VREF}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 100 0 0 {name=MHEADER L=0.5 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=VDDI}
C {devices/lab_pin.sym} -20 100 0 0 {name=l8 lab=HEADER_GATE}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 20 100 0 1 {name=l10 lab=VDD}
T {HVT for low leakage at 105 C. W=24 L=0.5 gives
18 mV drop at 30 uA at ss_cold (limit 30 mV).} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 100 0 0 {name=MPINV1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l11 lab=PDB}
C {devices/lab_pin.sym} 680 100 0 0 {name=l12 lab=PD}
C {devices/lab_pin.sym} 720 70 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 720 100 0 1 {name=l14 lab=VDD}
T {PD inverter. HVT and L=0.5 keep the off leakage
in the pA range at 105 C. W=2 drives the PDB
gates of other cells.} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNINV1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l15 lab=PDB}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l16 lab=PD}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l18 lab=VSS}
T {PD inverter. L=0.5 instead of 0.15 for low
leakage at 105 C.} 1360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MPINV2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=HEADER_GATE}
C {devices/lab_pin.sym} -20 400 0 0 {name=l20 lab=PDB}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l22 lab=VDD}
T {Header gate driver for about 0.1 pF of gate. HVT
for low leakage.} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MNINV2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l23 lab=HEADER_GATE}
C {devices/lab_pin.sym} 680 400 0 0 {name=l24 lab=PDB}
C {devices/lab_pin.sym} 720 430 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 720 400 0 1 {name=l26 lab=VSS}
T {Header gate driver. L=0.5 keeps its off leakage
low in power-down.} 660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNVREF L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l27 lab=VREF}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l28 lab=PD}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l30 lab=VSS}
T {Pulls 10 pF from 1.2 V to 10 mV in 11 ns at
ss_cold (limit 30 ns). Off leakage 0.4 nA at
ff_hot.} 1360 450 0 0 0.2 0.2 {}
