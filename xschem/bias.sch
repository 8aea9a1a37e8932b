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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 100 0 0 {name=R1 L=46.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l15 lab=NSOURCE}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l17 lab=VSS}
T {L=46.8 (about 340 kohm) trims the NBIAS and
PBIAS diodes to 1.00 uA at tt 27 C.} 1360 150 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CKICK model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l42 lab=KICK}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l43 lab=VDDI}
T {About 76 fF, large against the gate load on
KICK, so KICK follows VDDI up on every power-up.} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MNKICK L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l44 lab=PCORE}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l45 lab=KICK}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l46 lab=INJECT}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l47 lab=VSS}
T {Pulls PCORE down while KICK is high, which
forces the core out of the zero-current state.} 660 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MNBOOST L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l48 lab=PBIAS}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l49 lab=KICK}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l50 lab=INJECT}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l51 lab=VSS}
T {Pulls PBIAS down during the kick, so the line
does not have to slew on 1 uA.} 1360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNENABLE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l52 lab=INJECT}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l53 lab=PDB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l55 lab=VSS}
T {Opens the injector path in power-down, so PCORE
and PBIAS can sit at VDDI.} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MNFOLLOW L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l56 lab=FEED}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l57 lab=KICK}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l58 lab=NBIAS}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l59 lab=VSS}
T {Follower lifts NBIAS towards KICK minus Vt
during the kick, then MN6 pulls it back.} 660 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MPENABLE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l60 lab=FEED}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l61 lab=PD}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l62 lab=VDDI}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l63 lab=VDDI}
T {Opens the follower supply in power-down, so
NBIAS can sit at VSS.} 1360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNSTOP L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l64 lab=KICK}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l65 lab=NCORE}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l67 lab=VSS}
T {Discharges KICK within 50 ns of the core
starting. KICK has no DC load, so the start-up
draws only leakage.} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=MPRESET L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l68 lab=KICK}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l69 lab=PDB}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l70 lab=VDDI}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l71 lab=VDDI}
T {Presets KICK to VDDI in power-down, so a wake-up
without a VDDI edge still starts the core.
Minimum size.} 660 1650 0 0 0.2 0.2 {}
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
