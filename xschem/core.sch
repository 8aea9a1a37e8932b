v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VREF}
C {devices/opin.sym} -600 40 0 0 {name=p2 lab=VA}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=STOP}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=SBOT}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VSS}
T {Bandgap core: two branches into a 1:8 pnp_05v5 pair, RP shunts for super-PTAT currents} -600 -80 0 0 0.35 0.35 {}
T {res_high_po keeps its tc1 and thermal noise in ngspice, res_xhigh_po does not.
Mismatch 2.06 %um/sqrt(area): RA, RT and RB are 300 um2 or more each (0.12 % or less)} 0 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RA L=418.145 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l6 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 30 0 1 {name=l7 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {96.58 kohm, 590 um2 (0.085 %): 5 uA in branch A at 27 C, equal to branch B above the code 16 tap} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=RT L=415.205 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {95.90 kohm, 585 um2 (0.085 %): RT = R_TOTAL of ladder_sch.py less the ladder span and RB,
so G = 8.8 at code 16 and code 16 sits at 1.2 V at tt} 660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 300 0 0 {name=RS1 L=43.850 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 1 {name=l12 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 600 330 0 1 {name=l13 sig_type=std_logic lab=SBOT}
C {devices/lab_pin.sym} 580 300 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {RS = RS1||RS2 = 2.569 kohm across the ladder, the trim span that ladder_sch.py asks for.\nTwo 2.85 um strips of 125 um2, 0.13 % on the span} 660 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 300 0 0 {name=RS2 L=43.850 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 1 {name=l15 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 900 330 0 1 {name=l16 sig_type=std_logic lab=SBOT}
C {devices/lab_pin.sym} 880 300 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 600 0 0 {name=RB1 L=174.275 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l18 sig_type=std_logic lab=SBOT}
C {devices/lab_pin.sym} 600 630 0 1 {name=l19 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {RB = RB1||RB2 = 9.997 kohm below tap 31 (SBOT), from ladder_sch.py.\nTwo strips of 497 um2 for interleaving, 0.065 % in all} 660 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 600 0 0 {name=RB2 L=174.275 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 1 {name=l21 sig_type=std_logic lab=SBOT}
C {devices/lab_pin.sym} 900 630 0 1 {name=l22 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 880 600 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 300 0 0 {name=RP1 L=1700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 1 {name=l27 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 300 330 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 300 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {1.69 Mohm: centres the trimmed box on 27 C with the amplifier's offset near zero, 4.0 mV box at tt.\nNarrowest strip to keep VA's capacitance low, 595 um2 (0.084 %)} 360 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 900 0 0 {name=RP2 L=1700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l30 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {matches RP1} 1260 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {one unit, 3.4 uA at tt, RP1 takes the rest of branch A} 60 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1200 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l36 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 1200 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l39 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 600 1200 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l42 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 900 1200 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l45 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1200 1200 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l48 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1500 1200 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l51 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1800 1200 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l54 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 2100 1200 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l57 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {Q2: eight separate units, so that each draws its own mismatch} 0 1320 0 0 0.25 0.25 {}
