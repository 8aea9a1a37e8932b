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
T {Bandgap core: two branches into 3 and 24 pnp_05v5 units (1:8), RP shunts for super-PTAT currents} -900 -150 0 0 0.4 0.4 {}
T {res_high_po keeps its tc1 and thermal noise in ngspice, res_xhigh_po does not.
Mismatch 2.06 %um/sqrt(area): RA, RT and RB are 300 um2 or more each (0.12 % or less)} -900 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 0 0 {name=RA L=418.145 model=res_high_po_1p41 spiceprefix=X mult=1}
T {96.58 kohm, 590 um2 (0.085 %): 5 uA in branch A at 27 C, equal to branch B above the code 16 tap} -70 90 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 100 0 0 {name=RT L=418.150 model=res_high_po_1p41 spiceprefix=X mult=1}
T {96.58 kohm, 590 um2 (0.085 %): RT = R_TOTAL of ladder_sch.py less the ladder span and RB,
so G = 9.28 at code 16 and code 16 sits at 1.2 V at tt} 730 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 260 0 0 {name=RS1 L=39.460 model=res_high_po_2p85 spiceprefix=X mult=1}
T {RS = RS1||RS2 = 2.319 kohm across the ladder, the trim span that ladder_sch.py asks for.
Two 2.85 um strips of 112 um2, 0.13 % on the span} 930 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 260 0 0 {name=RS2 L=39.460 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 420 0 0 {name=RB1 L=166.595 model=res_high_po_2p85 spiceprefix=X mult=1}
T {RB = RB1||RB2 = 9.559 kohm below tap 31 (SBOT), from ladder_sch.py.
Two strips of 475 um2 for interleaving, 0.067 % in all} 930 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 420 0 0 {name=RB2 L=166.595 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 620 0 0 {name=RP1 L=1700 model=res_high_po_0p35 spiceprefix=X mult=1}
T {1.69 Mohm: centres the trimmed box on 27 C with the amplifier's offset near zero.
Narrowest strip to keep VA's capacitance low, 595 um2 (0.084 %)} -270 600 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 620 0 0 {name=RP2 L=1700 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matches RP1} 2215 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -20 620 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {Q1: three units, 1.6 uA each at tt, RP1 takes the rest of branch A.
Three units and 24 for Q2 (0.2 uA each) cut the PNPs' flicker noise at VREF by an eighth against 1:8} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 580 620 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 780 620 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 980 620 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 620 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1380 620 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1580 620 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1780 620 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1980 620 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 180 620 0 0 {name=Q1B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 380 620 0 0 {name=Q1C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 580 920 0 0 {name=Q2I model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 780 920 0 0 {name=Q2J model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 980 920 0 0 {name=Q2K model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 920 0 0 {name=Q2L model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1380 920 0 0 {name=Q2M model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1580 920 0 0 {name=Q2N model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1780 920 0 0 {name=Q2O model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1980 920 0 0 {name=Q2P model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 580 1220 0 0 {name=Q2Q model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 780 1220 0 0 {name=Q2R model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 980 1220 0 0 {name=Q2S model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1180 1220 0 0 {name=Q2T model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1380 1220 0 0 {name=Q2U model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1580 1220 0 0 {name=Q2V model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1780 1220 0 0 {name=Q2W model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1980 1220 0 0 {name=Q2X model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {Q2: 24 separate units, so that each draws its own mismatch} 600 1390 0 0 0.2 0.2 {}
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
N 0 760 200 760 {lab=VSS}
N 200 760 400 760 {lab=VSS}
N 400 760 600 760 {lab=VSS}
N 600 760 800 760 {lab=VSS}
N 800 760 1000 760 {lab=VSS}
N 1000 760 1200 760 {lab=VSS}
N 1200 760 1400 760 {lab=VSS}
N 1400 760 1600 760 {lab=VSS}
N 1600 760 1800 760 {lab=VSS}
N 1800 760 2000 760 {lab=VSS}
N 2000 760 2100 760 {lab=VSS}
N 2100 760 2200 760 {lab=VSS}
N 200 520 200 590 {lab=VA}
N 160 620 160 680 {lab=VSS}
N 160 680 200 680 {lab=VSS}
N 200 650 200 680 {lab=VSS}
N 200 680 200 760 {lab=VSS}
N 400 520 400 590 {lab=VA}
N 360 620 360 680 {lab=VSS}
N 360 680 400 680 {lab=VSS}
N 400 650 400 680 {lab=VSS}
N 400 680 400 760 {lab=VSS}
N 0 520 200 520 {lab=VA}
N 200 520 400 520 {lab=VA}
N 600 820 600 890 {lab=E2}
N 560 920 560 980 {lab=VSS}
N 560 980 600 980 {lab=VSS}
N 600 950 600 980 {lab=VSS}
N 600 980 600 1060 {lab=VSS}
N 600 820 800 820 {lab=E2}
N 600 1060 800 1060 {lab=VSS}
N 800 820 800 890 {lab=E2}
N 760 920 760 980 {lab=VSS}
N 760 980 800 980 {lab=VSS}
N 800 950 800 980 {lab=VSS}
N 800 980 800 1060 {lab=VSS}
N 800 820 1000 820 {lab=E2}
N 800 1060 1000 1060 {lab=VSS}
N 1000 820 1000 890 {lab=E2}
N 960 920 960 980 {lab=VSS}
N 960 980 1000 980 {lab=VSS}
N 1000 950 1000 980 {lab=VSS}
N 1000 980 1000 1060 {lab=VSS}
N 1000 820 1200 820 {lab=E2}
N 1000 1060 1200 1060 {lab=VSS}
N 1200 820 1200 890 {lab=E2}
N 1160 920 1160 980 {lab=VSS}
N 1160 980 1200 980 {lab=VSS}
N 1200 950 1200 980 {lab=VSS}
N 1200 980 1200 1060 {lab=VSS}
N 1200 820 1400 820 {lab=E2}
N 1200 1060 1400 1060 {lab=VSS}
N 1400 820 1400 890 {lab=E2}
N 1360 920 1360 980 {lab=VSS}
N 1360 980 1400 980 {lab=VSS}
N 1400 950 1400 980 {lab=VSS}
N 1400 980 1400 1060 {lab=VSS}
N 1400 820 1600 820 {lab=E2}
N 1400 1060 1600 1060 {lab=VSS}
N 1600 820 1600 890 {lab=E2}
N 1560 920 1560 980 {lab=VSS}
N 1560 980 1600 980 {lab=VSS}
N 1600 950 1600 980 {lab=VSS}
N 1600 980 1600 1060 {lab=VSS}
N 1600 820 1800 820 {lab=E2}
N 1600 1060 1800 1060 {lab=VSS}
N 1800 820 1800 890 {lab=E2}
N 1760 920 1760 980 {lab=VSS}
N 1760 980 1800 980 {lab=VSS}
N 1800 950 1800 980 {lab=VSS}
N 1800 980 1800 1060 {lab=VSS}
N 1800 820 2000 820 {lab=E2}
N 1800 1060 2000 1060 {lab=VSS}
N 2000 820 2000 890 {lab=E2}
N 1960 920 1960 980 {lab=VSS}
N 1960 980 2000 980 {lab=VSS}
N 2000 950 2000 980 {lab=VSS}
N 2000 980 2000 1060 {lab=VSS}
N 500 520 500 820 {lab=E2}
N 500 820 600 820 {lab=E2}
N 2100 760 2100 1060 {lab=VSS}
N 2000 1060 2100 1060 {lab=VSS}
N 600 1120 600 1190 {lab=E2}
N 560 1220 560 1280 {lab=VSS}
N 560 1280 600 1280 {lab=VSS}
N 600 1250 600 1280 {lab=VSS}
N 600 1280 600 1360 {lab=VSS}
N 600 1120 800 1120 {lab=E2}
N 600 1360 800 1360 {lab=VSS}
N 800 1120 800 1190 {lab=E2}
N 760 1220 760 1280 {lab=VSS}
N 760 1280 800 1280 {lab=VSS}
N 800 1250 800 1280 {lab=VSS}
N 800 1280 800 1360 {lab=VSS}
N 800 1120 1000 1120 {lab=E2}
N 800 1360 1000 1360 {lab=VSS}
N 1000 1120 1000 1190 {lab=E2}
N 960 1220 960 1280 {lab=VSS}
N 960 1280 1000 1280 {lab=VSS}
N 1000 1250 1000 1280 {lab=VSS}
N 1000 1280 1000 1360 {lab=VSS}
N 1000 1120 1200 1120 {lab=E2}
N 1000 1360 1200 1360 {lab=VSS}
N 1200 1120 1200 1190 {lab=E2}
N 1160 1220 1160 1280 {lab=VSS}
N 1160 1280 1200 1280 {lab=VSS}
N 1200 1250 1200 1280 {lab=VSS}
N 1200 1280 1200 1360 {lab=VSS}
N 1200 1120 1400 1120 {lab=E2}
N 1200 1360 1400 1360 {lab=VSS}
N 1400 1120 1400 1190 {lab=E2}
N 1360 1220 1360 1280 {lab=VSS}
N 1360 1280 1400 1280 {lab=VSS}
N 1400 1250 1400 1280 {lab=VSS}
N 1400 1280 1400 1360 {lab=VSS}
N 1400 1120 1600 1120 {lab=E2}
N 1400 1360 1600 1360 {lab=VSS}
N 1600 1120 1600 1190 {lab=E2}
N 1560 1220 1560 1280 {lab=VSS}
N 1560 1280 1600 1280 {lab=VSS}
N 1600 1250 1600 1280 {lab=VSS}
N 1600 1280 1600 1360 {lab=VSS}
N 1600 1120 1800 1120 {lab=E2}
N 1600 1360 1800 1360 {lab=VSS}
N 1800 1120 1800 1190 {lab=E2}
N 1760 1220 1760 1280 {lab=VSS}
N 1760 1280 1800 1280 {lab=VSS}
N 1800 1250 1800 1280 {lab=VSS}
N 1800 1280 1800 1360 {lab=VSS}
N 1800 1120 2000 1120 {lab=E2}
N 1800 1360 2000 1360 {lab=VSS}
N 2000 1120 2000 1190 {lab=E2}
N 1960 1220 1960 1280 {lab=VSS}
N 1960 1280 2000 1280 {lab=VSS}
N 2000 1250 2000 1280 {lab=VSS}
N 2000 1280 2000 1360 {lab=VSS}
N 500 820 500 1120 {lab=E2}
N 500 1120 600 1120 {lab=E2}
N 2100 1060 2100 1360 {lab=VSS}
N 2000 1360 2100 1360 {lab=VSS}
N 500 520 600 520 {lab=E2}
