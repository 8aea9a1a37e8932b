v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -220 0 0 1 {name=p1 lab=VDDI}
C {devices/iopin.sym} -220 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 940 480 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} 320 460 0 0 {name=p4 lab=NBIAS}
C {devices/ipin.sym} -80 100 0 0 {name=p5 lab=PBIAS}
C {devices/ipin.sym} 760 300 0 1 {name=p6 lab=VA}
C {devices/iopin.sym} 3060 330 0 1 {name=p7 lab=VREF}
C {devices/iopin.sym} 3700 380 0 0 {name=p8 lab=TAP}
C {devices/opin.sym} 2320 250 0 0 {name=p9 lab=START}
C {devices/opin.sym} 2030 780 0 0 {name=p10 lab=LIFTB}
C {devices/opin.sym} 1540 800 0 0 {name=p11 lab=WAKE}
T {Core start-up: START stays high until each Q1 unit carries the current of QR, about a tenth of its own at tt.
The cell also opens a wake window from PD release and holds a speed-up path from VREF to the tap until the core has settled} -220 -190 0 0 0.4 0.4 {}
T {comparator} 0 -60 0 0 0.3 0.3 {}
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
near 1.4 mV} 610 215 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MT L=2 W=7.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {3.6 uA tail: slews the 16
um2 mirror fast enough that
CO falls within 0.1 us
of VA passing VR} 510 440 0 0 0.2 0.2 {}
T {wake window} 940 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MW L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {about 0.05 uA from the bias unit:
WRAMP passes the inverter threshold
100 to 200 ns after release at tt,
later when cold, where the
comparator is slower too} 1120 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 480 0 0 {name=MWC L=3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {window capacitor,
about 80 fF} 1210 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MWR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {clears WRAMP in power-down
(PD comes from the VDD domain)} 840 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 320 0 0 {name=MWIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 480 0 0 {name=MWIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {NOR and START driver} 1560 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 100 0 0 {name=MI1P L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=MI3P L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=MI1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 400 0 0 {name=MI3N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {NOR of CO and WAKEB: START stays
high from release until the window
ends, then follows the comparator} 1800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 100 0 0 {name=MI2P L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 400 0 0 {name=MI2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {settle delay} 2280 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MS L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {about 0.7 us at tt from
the fall of START to
SETTLED, with MSC} 2540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 480 0 0 {name=MSC L=2 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {delay capacitor} 2670 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 480 0 0 {name=MSR1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MSR2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {clear DLY while START is
high and in power-down} 2320 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 100 0 0 {name=MD1P L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 480 0 0 {name=MD1N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2920 100 0 0 {name=MD2P L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 480 0 0 {name=MD2N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {speed-up path} 3100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 400 0 0 {name=MSUN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 400 2 0 {name=MSUP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {transmission gate at minimum L:
passes VREF from 0 to 1.2 V at
1.62 V, on while DB is high (from
release until SETTLED)} 3140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 460 0 0 {name=CSU model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {about 1.3 pF: couples roughly a
seventh of the VREF ramp into the tap
during the wake, to keep the tap up
with VA. Switched out once SETTLED
rises, which
leaves the loop's small-signal
design unchanged} 3480 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 360 0 0 {name=CVA model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {about 1.75 pF: slows VA to match
the lag of the tap path when
the loop takes over, so that
START lets go before VREF passes
1.2 V in the fast ramp at low C} 700 410 0 0 0.2 0.2 {}
T {lift driver} 1560 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 720 0 0 {name=MLP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 720 0 0 {name=MLP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 840 0 0 {name=MLN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 920 0 0 {name=MLN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {NAND of CO and WAKE: LIFTB falls only
once the window has closed and while
the comparator still holds START, so MZ
is lifted for the ramp and never while
the amplifier holds OUT1 at VDDI} 1990 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 670 0 1 {name=l20 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 1920 720 0 0 {name=l21 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 1680 920 0 0 {name=l22 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 1800 840 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 980 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1760 880 0 0 {name=l25 sig_type=std_logic lab=LX}
C {devices/lab_wire.sym} 2000 300 0 0 {name=l26 sig_type=std_logic lab=STARTB}
C {devices/lab_wire.sym} 110 300 0 0 {name=l1 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 360 300 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 280 240 0 0 {name=l4 sig_type=std_logic lab=CD}
C {devices/lab_wire.sym} 560 240 0 0 {name=l5 sig_type=std_logic lab=CO}
C {devices/lab_wire.sym} 420 410 0 0 {name=l6 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 940 320 0 0 {name=l7 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 980 260 0 0 {name=l8 sig_type=std_logic lab=VDDI}
C {devices/lab_wire.sym} 1460 400 0 0 {name=l9 sig_type=std_logic lab=WAKEB}
C {devices/lab_wire.sym} 960 400 0 0 {name=l23 sig_type=std_logic lab=WRAMP}
C {devices/lab_pin.sym} 1750 180 0 1 {name=l10 sig_type=std_logic lab=VDDI}
C {devices/lab_wire.sym} 1700 170 0 0 {name=l11 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2440 100 0 0 {name=l12 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2440 480 0 0 {name=l13 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 2520 200 0 0 {name=l14 sig_type=std_logic lab=DLY}
C {devices/lab_wire.sym} 2850 300 0 0 {name=l15 sig_type=std_logic lab=DB}
C {devices/lab_wire.sym} 3040 180 0 0 {name=l16 sig_type=std_logic lab=SETTLED}
C {devices/lab_wire.sym} 3480 490 0 0 {name=l17 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 3160 450 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 450 0 0 {name=l19 sig_type=std_logic lab=VDDI}
C {sky130_fd_pr/pfet_01v8.sym} 1480 720 0 0 {name=MWDP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 880 0 0 {name=MWDN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {WAKE, the window at full swing:
0 V from release until WRAMP passes
the threshold, so that MPRE holds OUT1
at VDDI and MWK stays off through the
whole window, even while WRAMP is
still below the threshold of a pfet} 1170 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 660 0 0 {name=l24 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 1500 940 0 0 {name=l25 sig_type=std_logic lab=VSS}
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
N 600 300 680 300 {lab=VA}
N 680 300 760 300 {lab=VA}
N 680 300 680 330 {lab=VA}
N 680 390 680 600 {lab=VSS}
N 940 320 980 320 {lab=PBIAS}
N 980 260 1020 260 {lab=VDDI}
N 1020 260 1380 260 {lab=VDDI}
N 1020 260 1020 290 {lab=VDDI}
N 1380 260 1380 290 {lab=VDDI}
N 1020 320 1040 320 {lab=VDDI}
N 1040 290 1040 320 {lab=VDDI}
N 1020 290 1040 290 {lab=VDDI}
N 1380 320 1400 320 {lab=VDDI}
N 1400 290 1400 320 {lab=VDDI}
N 1380 290 1400 290 {lab=VDDI}
N 1020 350 1020 400 {lab=WRAMP}
N 1020 400 1020 450 {lab=WRAMP}
N 960 400 1020 400 {lab=WRAMP}
N 1020 400 1140 400 {lab=WRAMP}
N 1140 400 1320 400 {lab=WRAMP}
N 1140 400 1140 480 {lab=WRAMP}
N 940 480 980 480 {lab=PD}
N 1020 480 1040 480 {lab=VSS}
N 1040 480 1040 510 {lab=VSS}
N 1020 510 1040 510 {lab=VSS}
N 1020 510 1020 600 {lab=VSS}
N 1180 450 1200 450 {lab=VSS}
N 1200 450 1200 480 {lab=VSS}
N 1200 480 1200 510 {lab=VSS}
N 1180 510 1200 510 {lab=VSS}
N 1180 480 1200 480 {lab=VSS}
N 1180 510 1180 600 {lab=VSS}
N 1320 320 1340 320 {lab=WRAMP}
N 1320 320 1320 400 {lab=WRAMP}
N 1320 400 1320 480 {lab=WRAMP}
N 1320 480 1340 480 {lab=WRAMP}
N 1380 350 1380 400 {lab=WAKEB}
N 1380 400 1380 450 {lab=WAKEB}
N 1380 480 1400 480 {lab=VSS}
N 1400 480 1400 510 {lab=VSS}
N 1380 510 1400 510 {lab=VSS}
N 1380 510 1380 600 {lab=VSS}
N 560 200 1600 200 {lab=CO}
N 1600 100 1660 100 {lab=CO}
N 1600 100 1600 200 {lab=CO}
N 1600 200 1600 400 {lab=CO}
N 1600 400 1660 400 {lab=CO}
N 1380 400 1460 400 {lab=WAKEB}
N 1460 400 1560 400 {lab=WAKEB}
N 1560 240 1660 240 {lab=WAKEB}
N 1560 240 1560 400 {lab=WAKEB}
N 1560 400 1560 540 {lab=WAKEB}
N 1560 540 1840 540 {lab=WAKEB}
N 1840 400 1840 540 {lab=WAKEB}
N 1700 0 1700 70 {lab=VDDI}
N 1700 100 1720 100 {lab=VDDI}
N 1720 70 1720 100 {lab=VDDI}
N 1700 70 1720 70 {lab=VDDI}
N 1700 240 1720 240 {lab=VDDI}
N 1720 180 1720 240 {lab=VDDI}
N 1720 180 1750 180 {lab=VDDI}
N 1700 130 1700 170 {lab=X1}
N 1700 170 1700 210 {lab=X1}
N 1700 270 1700 300 {lab=STARTB}
N 1700 300 1700 340 {lab=STARTB}
N 1700 340 1700 370 {lab=STARTB}
N 1700 340 1880 340 {lab=STARTB}
N 1880 340 1880 370 {lab=STARTB}
N 1700 400 1720 400 {lab=VSS}
N 1720 400 1720 430 {lab=VSS}
N 1700 430 1720 430 {lab=VSS}
N 1700 430 1700 600 {lab=VSS}
N 1880 400 1900 400 {lab=VSS}
N 1900 400 1900 430 {lab=VSS}
N 1880 430 1900 430 {lab=VSS}
N 1880 430 1880 600 {lab=VSS}
N 1700 300 2000 300 {lab=STARTB}
N 2000 300 2080 300 {lab=STARTB}
N 2080 100 2120 100 {lab=STARTB}
N 2080 100 2080 300 {lab=STARTB}
N 2080 300 2080 400 {lab=STARTB}
N 2080 400 2120 400 {lab=STARTB}
N 2160 0 2160 70 {lab=VDDI}
N 2160 100 2180 100 {lab=VDDI}
N 2180 70 2180 100 {lab=VDDI}
N 2160 70 2180 70 {lab=VDDI}
N 2160 130 2160 250 {lab=START}
N 2160 250 2160 370 {lab=START}
N 2160 400 2180 400 {lab=VSS}
N 2180 400 2180 430 {lab=VSS}
N 2160 430 2180 430 {lab=VSS}
N 2160 430 2160 600 {lab=VSS}
N 2160 250 2240 250 {lab=START}
N 2240 250 2320 250 {lab=START}
N 2240 250 2240 480 {lab=START}
N 2240 480 2260 480 {lab=START}
N 2300 480 2320 480 {lab=VSS}
N 2320 480 2320 510 {lab=VSS}
N 2300 510 2320 510 {lab=VSS}
N 2300 510 2300 600 {lab=VSS}
N 2440 100 2480 100 {lab=PBIAS}
N 2520 0 2520 70 {lab=VDDI}
N 2520 100 2540 100 {lab=VDDI}
N 2540 70 2540 100 {lab=VDDI}
N 2520 70 2540 70 {lab=VDDI}
N 2440 480 2480 480 {lab=PD}
N 2520 480 2540 480 {lab=VSS}
N 2540 480 2540 510 {lab=VSS}
N 2520 510 2540 510 {lab=VSS}
N 2520 510 2520 600 {lab=VSS}
N 2520 130 2520 200 {lab=DLY}
N 2520 200 2520 300 {lab=DLY}
N 2520 300 2520 400 {lab=DLY}
N 2520 400 2520 450 {lab=DLY}
N 2300 400 2300 450 {lab=DLY}
N 2300 400 2520 400 {lab=DLY}
N 2520 300 2600 300 {lab=DLY}
N 2600 300 2720 300 {lab=DLY}
N 2600 300 2600 480 {lab=DLY}
N 2640 450 2660 450 {lab=VSS}
N 2660 450 2660 480 {lab=VSS}
N 2660 480 2660 510 {lab=VSS}
N 2640 510 2660 510 {lab=VSS}
N 2640 480 2660 480 {lab=VSS}
N 2640 510 2640 600 {lab=VSS}
N 2720 100 2740 100 {lab=DLY}
N 2720 100 2720 300 {lab=DLY}
N 2720 300 2720 480 {lab=DLY}
N 2720 480 2740 480 {lab=DLY}
N 2780 0 2780 70 {lab=VDDI}
N 2780 100 2800 100 {lab=VDDI}
N 2800 70 2800 100 {lab=VDDI}
N 2780 70 2800 70 {lab=VDDI}
N 2780 130 2780 300 {lab=DB}
N 2780 300 2780 450 {lab=DB}
N 2780 480 2800 480 {lab=VSS}
N 2800 480 2800 510 {lab=VSS}
N 2780 510 2800 510 {lab=VSS}
N 2780 510 2780 600 {lab=VSS}
N 2780 300 2830 300 {lab=DB}
N 2830 300 2850 300 {lab=DB}
N 2850 300 2880 300 {lab=DB}
N 2880 100 2900 100 {lab=DB}
N 2880 100 2880 300 {lab=DB}
N 2880 300 2880 480 {lab=DB}
N 2880 480 2900 480 {lab=DB}
N 2940 0 2940 70 {lab=VDDI}
N 2940 100 2960 100 {lab=VDDI}
N 2960 70 2960 100 {lab=VDDI}
N 2940 70 2960 70 {lab=VDDI}
N 2940 130 2940 180 {lab=SETTLED}
N 2940 180 2940 450 {lab=SETTLED}
N 2940 480 2960 480 {lab=VSS}
N 2960 480 2960 510 {lab=VSS}
N 2940 510 2960 510 {lab=VSS}
N 2940 510 2940 600 {lab=VSS}
N 2830 300 2830 560 {lab=DB}
N 2830 560 3040 560 {lab=DB}
N 3040 400 3040 560 {lab=DB}
N 3040 400 3080 400 {lab=DB}
N 2940 180 3040 180 {lab=SETTLED}
N 3040 180 3460 180 {lab=SETTLED}
N 3460 180 3460 400 {lab=SETTLED}
N 3420 400 3460 400 {lab=SETTLED}
N 3120 330 3120 370 {lab=VREF}
N 3120 330 3380 330 {lab=VREF}
N 3380 330 3380 370 {lab=VREF}
N 3060 330 3120 330 {lab=VREF}
N 3120 430 3120 490 {lab=SU}
N 3120 490 3380 490 {lab=SU}
N 3380 430 3380 490 {lab=SU}
N 3380 490 3480 490 {lab=SU}
N 3480 490 3620 490 {lab=SU}
N 3620 380 3620 430 {lab=TAP}
N 3620 380 3700 380 {lab=TAP}
N 3120 400 3140 400 {lab=VSS}
N 3140 400 3140 450 {lab=VSS}
N 3140 450 3160 450 {lab=VSS}
N 3360 400 3380 400 {lab=VDDI}
N 3360 400 3360 450 {lab=VDDI}
N 3340 450 3360 450 {lab=VDDI}
N -220 0 20 0 {lab=VDDI}
N 20 0 280 0 {lab=VDDI}
N 280 0 560 0 {lab=VDDI}
N 560 0 1700 0 {lab=VDDI}
N 1700 0 2160 0 {lab=VDDI}
N 2160 0 2520 0 {lab=VDDI}
N 2520 0 2780 0 {lab=VDDI}
N 2780 0 2940 0 {lab=VDDI}
N -220 600 -40 600 {lab=VSS}
N -40 600 20 600 {lab=VSS}
N 20 600 420 600 {lab=VSS}
N 420 600 680 600 {lab=VSS}
N 680 600 1020 600 {lab=VSS}
N 1020 600 1180 600 {lab=VSS}
N 1180 600 1380 600 {lab=VSS}
N 1380 600 1700 600 {lab=VSS}
N 1700 600 1880 600 {lab=VSS}
N 1880 600 2160 600 {lab=VSS}
N 2160 600 2300 600 {lab=VSS}
N 2300 600 2520 600 {lab=VSS}
N 2520 600 2640 600 {lab=VSS}
N 2640 600 2780 600 {lab=VSS}
N 2780 600 2940 600 {lab=VSS}
N 1760 670 2000 670 {lab=VDDI}
N 2000 670 2040 670 {lab=VDDI}
N 1760 670 1760 690 {lab=VDDI}
N 2000 670 2000 690 {lab=VDDI}
N 1760 720 1780 720 {lab=VDDI}
N 1780 690 1780 720 {lab=VDDI}
N 1760 690 1780 690 {lab=VDDI}
N 2000 720 2020 720 {lab=VDDI}
N 2020 690 2020 720 {lab=VDDI}
N 2000 690 2020 690 {lab=VDDI}
N 1760 750 1760 780 {lab=LIFTB}
N 2000 750 2000 780 {lab=LIFTB}
N 1760 780 2000 780 {lab=LIFTB}
N 2000 780 2030 780 {lab=LIFTB}
N 1760 780 1760 810 {lab=LIFTB}
N 1760 840 1800 840 {lab=VSS}
N 1760 870 1760 880 {lab=LX}
N 1760 880 1760 890 {lab=LX}
N 1760 920 1780 920 {lab=VSS}
N 1780 920 1780 950 {lab=VSS}
N 1760 950 1780 950 {lab=VSS}
N 1760 950 1760 980 {lab=VSS}
N 1760 980 1800 980 {lab=VSS}
N 1600 400 1600 720 {lab=CO}
N 1600 720 1660 720 {lab=CO}
N 1660 720 1720 720 {lab=CO}
N 1660 720 1660 840 {lab=CO}
N 1660 840 1720 840 {lab=CO}
N 1920 720 1960 720 {lab=WAKE}
N 1680 920 1720 920 {lab=WAKE}
N 1460 400 1460 720 {lab=WAKEB}
N 1460 720 1460 880 {lab=WAKEB}
N 1500 660 1500 690 {lab=VDDI}
N 1500 720 1520 720 {lab=VDDI}
N 1520 690 1520 720 {lab=VDDI}
N 1500 690 1520 690 {lab=VDDI}
N 1500 750 1500 800 {lab=WAKE}
N 1500 800 1500 850 {lab=WAKE}
N 1500 800 1540 800 {lab=WAKE}
N 1500 880 1520 880 {lab=VSS}
N 1520 880 1520 910 {lab=VSS}
N 1500 910 1520 910 {lab=VSS}
N 1500 910 1500 940 {lab=VSS}
