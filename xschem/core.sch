v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 0 0 1 {name=p1 lab=VREF}
C {devices/opin.sym} 100 300 0 0 {name=p2 lab=VA}
C {devices/iopin.sym} 500 180 0 1 {name=p3 lab=STOP}
C {devices/iopin.sym} 500 340 0 1 {name=p4 lab=SBOT}
C {devices/iopin.sym} -900 760 0 1 {name=p5 lab=VSS}
T {Bandgap core: two branches into a 1:8 pnp_05v5 pair, RP shunts for super-PTAT currents} -900 -150 0 0 0.4 0.4 {}
T {res_high_po keeps its tc1 and thermal noise in ngspice, res_xhigh_po does not.
Mismatch 2.06 %um/sqrt(area): RA, RT and RB are 300 um2 or more each (0.12 % or less)} -900 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 0 0 {name=RA L=418.145 model=res_high_po_1p41 spiceprefix=X mult=1}
T {96.58 kohm, 590 um2 (0.085 %): 5 uA in branch A at 27 C, equal to branch B above the code 16 tap} -70 90 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 100 0 0 {name=RT L=415.205 model=res_high_po_1p41 spiceprefix=X mult=1}
T {95.90 kohm, 585 um2 (0.085 %): RT = R_TOTAL of ladder_sch.py less the ladder span and RB,
so G = 8.8 at code 16 and code 16 sits at 1.2 V at tt} 730 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 260 0 0 {name=RS1 L=43.850 model=res_high_po_2p85 spiceprefix=X mult=1}
T {RS = RS1||RS2 = 2.569 kohm across the ladder, the trim span that ladder_sch.py asks for.
Two 2.85 um strips of 125 um2, 0.13 % on the span} 930 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 260 0 0 {name=RS2 L=43.850 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 420 0 0 {name=RB1 L=174.275 model=res_high_po_2p85 spiceprefix=X mult=1}
T {RB = RB1||RB2 = 9.997 kohm below tap 31 (SBOT), from ladder_sch.py.
Two strips of 497 um2 for interleaving, 0.065 % in all} 930 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 420 0 0 {name=RB2 L=174.275 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 620 0 0 {name=RP1 L=1700 model=res_high_po_0p35 spiceprefix=X mult=1}
T {1.69 Mohm: centres the trimmed box on 27 C with the amplifier's offset near zero, 4.0 mV box at tt.
Narrowest strip to keep VA's capacitance low, 595 um2 (0.084 %)} -270 600 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 620 0 0 {name=RP2 L=1700 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matches RP1} 2215 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -20 620 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {one unit, 3.4 uA at tt, RP1 takes the rest of branch A} 130 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 580 620 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 780 620 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 980 620 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 620 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1380 620 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1580 620 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1780 620 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1980 620 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {Q2: eight separate units, so that each draws its own mismatch} 600 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 260 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 260 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 420 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 420 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 620 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 520 0 0 {name=l9 sig_type=std_logic lab=E2}
N -900 0 0 0 {lab=VREF}
N 0 0 600 0 {lab=VREF}
N 0 0 0 70 {lab=VREF}
N 600 0 600 70 {lab=VREF}
N 0 130 0 300 {lab=VA}
N 0 300 0 520 {lab=VA}
N 0 520 0 590 {lab=VA}
N 0 300 100 300 {lab=VA}
N 0 520 -200 520 {lab=VA}
N -200 520 -200 590 {lab=VA}
N 600 130 600 180 {lab=STOP}
N 600 180 600 230 {lab=STOP}
N 500 180 600 180 {lab=STOP}
N 600 180 800 180 {lab=STOP}
N 800 180 800 230 {lab=STOP}
N 600 290 600 340 {lab=SBOT}
N 600 340 600 390 {lab=SBOT}
N 800 290 800 340 {lab=SBOT}
N 800 340 800 390 {lab=SBOT}
N 500 340 600 340 {lab=SBOT}
N 600 340 800 340 {lab=SBOT}
N 600 450 600 520 {lab=E2}
N 800 450 800 520 {lab=E2}
N 600 520 800 520 {lab=E2}
N 800 520 1000 520 {lab=E2}
N 1000 520 1200 520 {lab=E2}
N 1200 520 1400 520 {lab=E2}
N 1400 520 1600 520 {lab=E2}
N 1600 520 1800 520 {lab=E2}
N 1800 520 2000 520 {lab=E2}
N 2000 520 2200 520 {lab=E2}
N 600 520 600 590 {lab=E2}
N 800 520 800 590 {lab=E2}
N 1000 520 1000 590 {lab=E2}
N 1200 520 1200 590 {lab=E2}
N 1400 520 1400 590 {lab=E2}
N 1600 520 1600 590 {lab=E2}
N 1800 520 1800 590 {lab=E2}
N 2000 520 2000 590 {lab=E2}
N 2200 520 2200 590 {lab=E2}
N -40 620 -40 680 {lab=VSS}
N -40 680 0 680 {lab=VSS}
N 0 650 0 680 {lab=VSS}
N 0 680 0 760 {lab=VSS}
N 560 620 560 680 {lab=VSS}
N 560 680 600 680 {lab=VSS}
N 600 650 600 680 {lab=VSS}
N 600 680 600 760 {lab=VSS}
N 760 620 760 680 {lab=VSS}
N 760 680 800 680 {lab=VSS}
N 800 650 800 680 {lab=VSS}
N 800 680 800 760 {lab=VSS}
N 960 620 960 680 {lab=VSS}
N 960 680 1000 680 {lab=VSS}
N 1000 650 1000 680 {lab=VSS}
N 1000 680 1000 760 {lab=VSS}
N 1160 620 1160 680 {lab=VSS}
N 1160 680 1200 680 {lab=VSS}
N 1200 650 1200 680 {lab=VSS}
N 1200 680 1200 760 {lab=VSS}
N 1360 620 1360 680 {lab=VSS}
N 1360 680 1400 680 {lab=VSS}
N 1400 650 1400 680 {lab=VSS}
N 1400 680 1400 760 {lab=VSS}
N 1560 620 1560 680 {lab=VSS}
N 1560 680 1600 680 {lab=VSS}
N 1600 650 1600 680 {lab=VSS}
N 1600 680 1600 760 {lab=VSS}
N 1760 620 1760 680 {lab=VSS}
N 1760 680 1800 680 {lab=VSS}
N 1800 650 1800 680 {lab=VSS}
N 1800 680 1800 760 {lab=VSS}
N 1960 620 1960 680 {lab=VSS}
N 1960 680 2000 680 {lab=VSS}
N 2000 650 2000 680 {lab=VSS}
N 2000 680 2000 760 {lab=VSS}
N -200 650 -200 760 {lab=VSS}
N 2200 650 2200 760 {lab=VSS}
N -900 760 -200 760 {lab=VSS}
N -200 760 0 760 {lab=VSS}
N 0 760 600 760 {lab=VSS}
N 600 760 800 760 {lab=VSS}
N 800 760 1000 760 {lab=VSS}
N 1000 760 1200 760 {lab=VSS}
N 1200 760 1400 760 {lab=VSS}
N 1400 760 1600 760 {lab=VSS}
N 1600 760 1800 760 {lab=VSS}
N 1800 760 2000 760 {lab=VSS}
N 2000 760 2200 760 {lab=VSS}
