# Design failures

Each failure met while building the first cut, with its cause and the fix.

## Trim steps near 5 mV instead of 4.3 mV
The first ladder was graded with dVBE (53.3 mV) as the VREF change per unit of G, and the transistor trim sweep at tt gave steps of 4.9 to 5.1 mV. The branch currents move with the code, and with them VBE1, dVBE and the share taken by the RP shunts, so VREF moves about 16 % more than G times dVBE. The generator now grades the ladder with the sensitivity that the sweep showed (61.6 mV per unit of G), and the steps are 4.30 to 4.44 mV.

## Untrimmed spread beyond the trim range
With core resistors of a few square microns, ten mismatch samples at tt spread from 1.12 to 1.28 V at code 16, outside the trim range. The kit gives res_xhigh_po a mismatch of 4.64 % um / sqrt(area), so RB alone (0.47 um2) was 6.8 % (1 sigma). RA, RT and RB are now res_xhigh_po_5p73 strips of 1400 um2 or more each (0.12 %), RS is two strips of 80 um2, and the input pair and mirror were enlarged to 128 and 32 um2 per device. The spread at code 16 is now 12.6 mV (1 sigma over ten samples at tt, from the trim bench of the signoff run in the README).

## False operating points
Plain operating points put the res_xhigh_po network on false solutions: a tap at -0.3 V with VREF at 1.8 V, or Q2's emitter at -4.7e8 V in the power-down state at t = 0. A few nodesets, rshunt and gmin or source stepping each fixed some samples and broke others, and the DC sweeps of code and temperature jumped between solutions. Every bench now wakes the macro in a transient whose power-down operating point skips the plain Newton start (`.option noopiter`). Benches that need an operating point start it from all node voltages at the end of that transient (ngspice `wrnodev`), and the trim sweep steps the code in one transient.

## Line shift of 6.7 mV between 1.62 and 1.8 V
With the mirror M3/M4 at L = 4 and M6 at L = 1, OUT1 sat 0.3 V below the mirror diode, so M2 ran at 0.24 V of VDS at 1.62 V while M1 had 0.53 V, and the difference moved with VDDI. The mirror now has M6's short L and a similar VSG, and VREF moves by less than 0.5 mV over the supply range at tt.

## PSRR of 26.8 dB at ss_cold
OUT1 sits one VSG6 below VDDI, which was 1.19 V at ss_cold, so M2 had 0.15 V of VDS and eight times the output conductance of M4. OUT1 then followed ground more than VDDI, and VDD reached VREF through M6. M6 is now W = 120 um, L = 0.5 um, which lowers VSG6, and PSRR at ss_cold is 38.7 dB.

## Phase margin of 54.9 deg at ss_cold
With Cc at 0.7 pF and a 270 kohm ladder, the crossover was 1.16 MHz at ss_cold and the tap pole about 2.9 MHz. Cc is now 1 pF, MZ was shortened to keep RZ near the output pole, and the ladder is 135 kohm of res_xhigh_po_0p69 units, which halves its Thevenin resistance at the tap. The smallest margin is now 68.6 deg.

## Start-up comparator margin of 13 mV at ss_cold
The first corestart biased its reference PNP at about 60 nA, which put VR only 13 mV below VA at ss_cold once started, within reach of the comparator's offset. VR now comes from 26 nA, and the comparator pair has 8 um2 per device.

## Bias cell: lines inside the loop, and no start after a short PD pulse
Using the beta multiplier's own diodes as NBIAS and PBIAS put their load inside the loop, and settling at ss_cold took 0.8 us with 0.5 pF. The core now runs at 0.25 uA with four-times copies feeding separate diodes. The start-up kick node was reset to VSS in power-down, so a short PD pulse with no VDDI edge left the reference off. It is now preset to VDDI in power-down.

## Nulling replica out of headroom when hot
With MZ and M11 as nfet_01v8_lvt devices with their bodies at VSS, MZ's gate sat about 0.85 V above OUT1, and at ff_hot only 45 mV was left across M12, which then fed M11 half of its current. RZ times gm6 was 21 at ss_cold, 25 at tt and 51 at ff_hot, so the zero moved by more than a factor of two. MZ and M11 are now in deep n-well with their bodies on their sources, and M11 is four times wider with MZ widened to match, which leaves M12 a quarter of a volt. The loop bench now reads RZ times gm6 between 14.0 and 17.0 over the three corners and codes 0, 16 and 31.

## Start-up comparator margin when cold
The comparator compared VA with a small PNP fed 26 nA from a long device. At -40 C the margin was 26 mV against an offset of about 7.7 mV (1 sigma), because Q1's current drops faster than that feed when cold and the small PNP has a different model card. The reference PNP is now the same unit as Q1, fed 0.47 uA from a device at the bias unit's L, and the comparator's pair and mirror are 16 um2 per device. The loop bench reads a margin (VA - VR) of 24.9 mV at ss_cold, 41.6 mV at tt and 61.5 mV at ff_hot, against an offset that the kit's mismatch terms put near 3.3 mV (1 sigma), most of it from the feed device.

## Untrimmed spread of 16 mV and a tempco of up to 135 ppm/C after trim
The trim cancels a constant error (the amplifier's offset times 1 + G) with a PTAT step, which leaves a tilt of about half that error across the temperature range. The old amplifier had an input offset of 1.25 mV (1 sigma) with a mean of 0.8 mV at tt, from 30 mismatch samples of the offset bench, and the mirror M3/M4 (std pfet, 32 um2) gave 1.08 mV of it. The pair is now 288 um2 per device in its own deep n-well with the bodies on TAIL, the mirror is a long pfet_01v8_lvt (W = 6 um, L = 10 um), and the offset is 0.49 mV (1 sigma) at tt, 0.50 mV at ss_cold and 0.49 mV at ff_hot (offset bench on the schematic of e95076f). A mirror degenerated with 60 kohm of res_high_po gave 0.38 mV, but its extra headroom left the std PMOS mirror without VSG at ss_cold and VREF locked at VDDI, so it was dropped.

## Tempco box centred on the old amplifier's offset
With the core on res_high_po, RP was first tuned (430 kohm) with the old amplifier, whose mean offset of 0.8 mV put the untrimmed part about 8 mV high and tilted every trimmed part. Once the offset was near zero, the trimmed parts peaked at 80 C and ten mismatch samples per corner gave up to 127 ppm/C at ff_hot (signoff run on 7afd061). RP is now 1.69 Mohm, which centres the box on 27 C, and RT, RS, RB and the ladder were fitted again so that code 16 sits at 1.2 V. The worst of ten samples is now 38 ppm/C at tt, 47 at ss_cold and 57 at ff_hot (tempco bench on c78874b).

## Zero off the output pole at the mixed corners
The replica copied M6's DC level with a PMOS diode and MZ with an NMOS, so the ratio of the two mobilities entered RZ times gm6, and the zero over the output pole was 0.70 at sf and 1.45 at fs. MZ and its replica M11 now run in weak inversion, fed by copies of M6 (M12, M14), so RZ is about n UT over the replica's current and gm6 follows M6's own current, and the ratio holds for either device type. A narrow MZ (W = 13 um) left sf and fs at 0.85 to 0.98. At W = 22 um the loop bench reads 0.96 to 1.14 at tt, ss_cold, ff_hot, sf and fs.

## Bias dead after short PD pulses
The bias start-up kick capacitor followed VDDI below VSS on PD entry, so PD pulses of 30 to 100 ns from the running state at ss_cold left the bias dead and VREF at 0.72 to 0.76 V. The kick is replaced by a level-sensitive start-up that injects while the beta multiplier's current is absent and is shut off by a copy of that current, so start-up no longer depends on what PD did before.

## Input pair near triode at ss_cold with low resistors
With mismatch samples at ss, -40 C, 1.62 V and low resistors and capacitors, the lvt mirror's VSG of about 1.1 V left M1 0.1 V of VDS, and one sample of ten read a loop gain of the wrong sign at 100 Hz (loop bench, crossings configuration, schematic). A mirror of W = 12 um gave the pair more headroom, but it lifted N1 above OUT1 and put a systematic offset of -0.5 mV at the amplifier's input that changed with temperature, which bent the trimmed curve down by 5 mV at 105 C. Moving M6 and its copies to pfet_01v8_lvt to lift OUT1 as well broke the output stage when hot (60 mV of offset at ff_hot). The mirror is back at W = 6 um, and the case stays in the crossings record.

## Negative node capacitance in the loop bench
The loop bench read C1 from OUT1's admittance with VREF held at AC ground. M6's whole gm current then flowed through the header, and VDDI fed it back to OUT1 through M4 as a lagging negative conductance, so some samples at ss_cold read C1 below zero and the bench stopped. The admittance runs now hold VDDI at AC ground too.

## Zero below the band at ff, 105 C with high passives
The first crossings run (doc/crossings.md, then on 20dc9a9) put the zero at 0.63 to 0.66 of the output pole at ff, 105 C, 1.98 V with high resistors and capacitors, while ss, -40 C with low ones read 1.10 to 1.13. The high-capacitance MIM and the hotter, larger RZ gm6 both move the ratio down. MZ went from W = 22 um to 24.3 um, which centres the spread, and every crossing now reads 0.71 to 1.27.

## Running core refused as not started when hot
After RP was retuned, code 0 at ff_hot settled at 1.092 to 1.100 V, and the benches' started check (VREF above 1.1 V) stopped the loop bench on a running core. The check now takes VREF above 1.0 V, which still refuses the false states seen (VREF parked near 0.75 V or at the supply), and a test holds both cases.

## One cold sample woke in 4.01 us
With the extracted amplifier, sample 7 at ss_cold woke in 4.008 us (signoff run on f82a20a). Its start-up comparator asserted START about 0.3 us late and released it about 0.3 us late, because a 0.3 uA tail slews the comparator's 16 um2 mirror at about 0.5 V/us. The tail is now 1.2 uA, and the slowest of the ten samples wakes in 3.64 us. A 2.4 uA tail gained only 0.04 us more.

## Offset judged on 30 samples
The offset row's 30 samples read 0.49 mV on the schematic, then 0.60 mV after two unused devices were dropped from the bench deck, because the mismatch draws follow the order of devices in the deck. On 200 samples the same amplifier reads 0.49 mV (schematic) and 0.52 mV (extracted). Sizes are now judged on 200 samples; the row keeps its 30.

## PNP law of the model off by 0.34 mV
The model's first PNP law was one fit over every current and temperature, VG0 (1 - T/T0) + VBE0 T/T0 - eta VT ln(T/T0) + n VT ln(I/I0), and it missed the PNP unit's simulated VBE by up to 337 uV (at 10 uA and 105 C), which times G would be about 3 mV at VREF. The residual followed the current: the fall of the current gain at low current and the series resistance at high current. The law is now fitted at each simulated temperature as VBE(5 uA) + n VT u + c u^2 + rE I, with u = ln(I / 5 uA), which misses by 2.6 uV at most, and the model bench stops if any fit misses by more than 20 uV.

## Noise at 1 kHz above the stretch row
Once the ladder's res_xhigh_po bodies were put back (ngspice leaves them silent), the noise bench read 1.049 uV/rtHz at 1 kHz at tt, against 1 uV/rtHz: 1.016 from .noise and 0.262 from the bodies (noise bench, work after 9a34b03). The breakdown from .noise gave 0.892 uV/rtHz to the PNPs, 0.739 of it from the single Q1 unit, then 0.372 to the input pair, 0.190 to the bias cell and 0.171 to the mirror. The kit's PNP has af = 1.30, so its flicker voltage falls with more units at a lower current density. Three trials were run with the noise and main benches at tt, on a scratch copy of 7c08959.
1. Q1 as two units and Q2 as 16, netlist only: 0.977 uV/rtHz, but VREF at code 16 fell to 1.181 V. With RT raised to put code 16 back near 1.2 V and the start-up reference current halved, VREF was 1.208 V and the noise 0.993 uV/rtHz, too close to the row to keep.
2. Q1 as three units and Q2 as 24, with RT raised: 1.2002 V and 0.958 uV/rtHz.
3. The same units with branch B regenerated by the ladder generator (X_MID 10.546 kohm, so G = 9.28 at code 16) and RT, RS and RB redrawn to it: 0.971 uV/rtHz at tt with every row met (signoff run on b5a0c4e). This is the design now. It cost margin elsewhere. The PNPs run at a third of their old current density, which loses part of the high-injection term that made dVBE slightly super-PTAT, so the tempco at ss_cold rose by about 10 ppm/C on average: the ten samples at ss_cold reach 67.1 ppm/C (49.6 before), and the model's 400 parts a corner in `doc/records.md` give the spread. Scaling RP2 by 1.2 to 1.42 in the model pulled ss_cold down to about 60 ppm/C but pushed ff_hot to 83 to 104 ppm/C (200 parts), so RP was kept.

## Trim prediction after the PNP change
With three and 24 PNP units, trim_prediction rose from 0.19 to 0.43 mV at ss_cold (signoff run on the scratch copy). The Q2 units now run at 0.2 uA, below the 1 to 8 uA over which the trim's PNP law had been fitted, and the trim took the amplifier's gain as infinite, while each code step moves VREF by 4.3 mV and the gain of about 4300 turns that into an input error that tilts the steps by about 0.15 mV over the range. The trim law now carries the curvature and series resistance of the model bench's fit from 0.1 to 10 uA at tt, the trim reads the unit counts from the netlist, and it holds the amplifier's gain from the model bench at tt. trim_prediction is now 0.04 to 0.26 mV (signoff run on b5a0c4e).

## Start-up margin at ss_cold after the PNP change
With Q1 at a third of its old current density, VA - VR of the start-up comparator fell to 13.2 mV at ss_cold, and to 7.5 mV on one of the ten samples there (signoff run on 0c99c84), which is about five times the comparator's offset. The reference PNP's current went from 0.21 to 0.15 uA (MR at W = 0.42, L = 2.8), which gives 20.0 mV at ss_cold and at least 14.4 mV on the ten samples. Its slower charge made the slowest cold sample wake in 3.73 us instead of 3.65 us (signoff run on b5a0c4e).

## VREF overshoots at wake-up
The wake bench meets its row (1.01 to 1.39 us in the signoff run on 4649989), but in that run's wake transients VREF rises to 1.77 V at tt, 1.59 V at ss_cold and 1.92 V at ff_hot before it settles. A transient at tt with the inner nodes saved shows two fast rises. In power-down VDDI is at 0 V and so is OUT1, the gate of M6. When the header restores VDDI, OUT1 is coupled up to only about 0.5 V, so M6 charges VREF to 0.6 V within 50 ns and pulls VDDI down to 1.59 V. Later, once the PNPs conduct and VA exceeds the tap, the input pair and START pull OUT1 down to 0.38 V, and VREF goes from 0.85 to 1.55 V in about 20 ns, far faster than the 7 V/us that the Miller path through MZ and Cc should allow. In that rise M6 draws about 400 uA, VDDI sags by 0.19 V across the header, VGZ falls with VDDI, and MZ saturates at a few microamps, so Cc cannot hold OUT1. Two trials left the peak unchanged: anti-parallel diodes across MZ, and a PMOS that held OUT1 at VDDI until the bias lines ran (the bias lines come up within 10 ns, so it let go at once). Two more trials limited M6's current (wake and psrr benches at tt, ss_cold and ff_hot on scratch copies of the amplifier, not kept). A series PMOS on M6 biased from the bias lines, with a replica limiter, held the peak to 1.24 V at tt and 1.46 V at ff_hot, but cost PSRR (26.7 dB at ss_cold) and slowed wake at ss_cold to 3.92 us. A limiter switched by START, with its gate pulled from PBIAS, gave peaks of 1.28, 1.21 and 1.65 V at tt, ss_cold and ff_hot, but wake took 4.0 to 4.6 us, because OUT1 winds down while M6 is limited and must recover afterwards. MZ in weak inversion passes at most about a tenth of M6's current, which is less than the Cc/CL share that slewing needs, so the Miller hold breaks in any fast rise. A fifth trial added a capacitor from VREF to the tap, so that the tap follows VREF during the ramp and the pair lets go before VREF passes 1.2 V (wake, loop and psrr benches at tt, ss_cold and ff_hot on the schematic, with the capacitor in the assembly, scratch copies on 391ce13 not kept). With 0.7 pF, Cc at 1.5 pF and MZ at W = 31 um, the peaks were 1.20, 1.27 and 1.21 V, wake 2.2 to 2.6 us and the phase margin 78 to 81 deg, but the zero sat at 1.7 to 1.9 times the output pole. With MZ narrowed to W = 17.7 um to put the zero back on the pole, the peaks rose to 1.35 to 1.42 V and wake at ss_cold took 4.2 us, because a weaker MZ passes less of the slewing current. With Cc kept at 1.9 pF, 0.7 pF gave peaks of 1.25 to 1.37 V and 4.9 us at ss_cold. The capacitor works on the peak; the next step is an MZ that is strong in large signal and still tracks gm6 in small signal.

A transient at tt on the extracted amplifier with VA, TAP, OUT1, CZ and START saved then showed the second cause plainly. From 0.20 to 0.35 us after release VREF climbed from 0.83 to 1.6 V at about 6 V/us while VA - TAP stayed near +0.1 V, because the tap lags VA (24 PNP units and the ladder's Thevenin resistance into M1's 288 um2 gate, against three units on VA), so the pair saw balance only near 1.6 V. Further trials, each on a scratch copy of the assembly with the wake and loop benches at tt, ss_cold, ss_cold_lowrc, ff_hot, sf and fs and no samples:

1. A capacitor from VA to VSS, to match the two inputs' time constants: 1.5 pF held the peak to 1.198 to 1.206 V except 1.358 V at ff_hot; 2 pF held ff_hot to 1.256 V but wake at ss_cold took 4.63 us, because the slower VA delays the start-up comparator and the amplifier then fights START.
2. MZ's gate lifted to VDDI while START is high, alone: 1.38 to 1.56 V. With 1 pF on VA as well: 1.20 to 1.25 V, but 1.344 V at ff_hot.
3. A series resistor into INP of 20, 40 or 80 kohm: ff_hot 1.56, 1.38 and 1.195 V, but about 1.55 V when cold. 40 kohm with 1.5 pF held every corner to 1.211 V but added 0.26 uV/rtHz of noise; the capacitor after the resistor delayed START to 4.8 to 7.4 us.
4. OUT1 preset to VDDI until START falls: at most 1.208 V, but wake took up to 4.5 us.
5. A faster START release without the MZ lift: 1.57 to 1.74 V. The speed-up capacitor from VREF to the tap alone (1 pF): 1.20 to 1.38 V.
6. The combination kept: a wake window in corestart (WAKE, charged from a PBIAS copy into a MOS capacitor and cleared by PD) that holds START high and OUT1 at VDDI (MPRE) until the bias lines exist, MZ's gate lifted while START holds the ramp, a 1.3 pF speed-up path from VREF to the tap switched out about 0.7 us after START falls (the settle delay), 1.5 pF on VA, M9 at 3 uA and a 3.6 uA comparator tail. With the speed-up capacitor at 1.1 pF and M9 at 2 uA the ten samples at ss_cold held the peak to 1.245 V but one woke in 4.08 us, so the capacitor went to 1.3 pF and M9 to 3 uA.

With the design kept, the same tt transient shows the cause gone: VREF stays below 0.05 V for the first 20 ns, the tap follows VA through the speed-up path during the ramp, and START falls with VREF near 1.1 V. The peaks are at most 1.21 V over the six corners, and wake takes 1.86 to 2.78 us (schematic, wake bench on c1c9db2).

## START fell just after release
At tt START fell for about 80 ns right after release and then rose again, because VA was coupled up to 0.4 to 0.5 V before VR was biased, and the comparator read VA above VR. A core that stayed at a false point with VA coupled high would have been released. START is now the NOR of the comparator's output and the inverted wake window, so it stays asserted until the bias lines have charged the window capacitor. The wake bench counts START's falling edges, and every corner reads exactly one.

## Core dead after a 30 ns PD pulse at the cold low-supply corner
With the wake window in place, 3 of 10 mismatch samples at ss, -40 C, 1.62 V with low passives stayed dead after a 30 ns PD pulse from the running state (pulse bench, schematic): VREF ended at 0.16 to 0.30 V. During the pulse VDDI fell to 0.52 V and the bias cell's DEAD node was coupled to -0.37 V. After release NCORE sat at 0.09 V and PBIAS at only 1.06 to 1.08 V, so the detector pfet, with its body on VDDI, saw 0.5 V of back bias and stayed off; DEAD crept up at about 0.03 V/us. An NMOS that held DEAD at VSS in power-down stopped the negative swing, but DEAD still rose only to 0.5 V within 11 us. A capacitor from PDB into DEAD restarted every sample, but the early restart let VREF rise to 1.56 V after the pulse. The detector is now an lvt pfet in its own n-well with its body on PBIAS: the three samples restart within 70 ns, and in running DEAD sits at 12 mV at ff_hot, far below MNINJECT's threshold. The 20 samples at ss_cold and ss_cold_lowrc all recover.

## Overshoot after a short PD pulse
With the bias restarting at once, VREF rose to 1.32 V after a 30 ns pulse at ss_cold_lowrc nominal, and to 1.37 to 1.43 V on three samples. In the pulse VREF is pulled to 0 V and VDDI falls to 0.52 V, which couples OUT1 to -0.37 V, so M6 charges VREF to 0.8 V within 40 ns of release. Once the bias ran, 70 ns after release, the START pull-down and the input pair pulled OUT1 down against MPRE while the window was still open, and VREF went from 0.85 to 1.35 V in 80 ns. A wider MPRE (W = 4 and 10 um) did not help, because its VSG is near threshold while VDDI recovers. The START pull-down now conducts only once the window has closed (MWK, gate on WAKE, in series with M8), and MZ is lifted only then (LIFTB is the NAND of the comparator output and WAKE). The peak after 30, 100 and 300 ns pulses and after a 50 ns toggle inside the window is at most 1.224 V over the six corners, and at most 1.256 V on the ten samples at ss_cold_lowrc (pulse bench, schematic, c1c9db2).

## Zero below the band with M6 at L = 0.42 um
To give M1 and M2 more VDS at ss, -40 C, 1.62 V with low passives, M6 and its copies went to L = 0.42 um, which lifts OUT1. The loop bench on the schematic then put the zero at 0.58 of the output pole at ff, 105 C, 1.98 V with high resistors and capacitors (crossings configuration). M6 and its copies are back at L = 0.5 um, and the headroom comes from the mirror alone (M3 and M4 at W = 10 um, L = 10 um): VDS of M1 0.23 to 0.28 V and of M2 0.21 V at that corner at code 31, with N1 about 0.07 V from OUT1 (loop bench settle points, schematic, on 93e0095).

## Phase margin of one sample at the cold low-supply corner
With the new mirror, sample 3 at ss, -40 C, 1.62 V with low passives read 55.2 deg on the schematic and 56.7 deg on the extracted amplifier (loop bench, 10 samples, on 65b9d52), where the other samples read 58 to 72 deg. Its input headroom was not the cause: its bias current was 1.63 uA against 1.16 uA nominal (+41 %), from the mismatch of the beta multiplier's 1 um2 devices, so the tail was 12.6 against 8.9 uA, gm1 32 % higher and the crossing at 873 against 680 kHz, where the output pole costs more phase. The beta multiplier's devices (MN1, MN2, MP3, MP4, the copies MP5 and MN7, and MNCOPY) went to four times the area at the same W/L, which halves the current's mismatch; the ten samples there now read 62.1 deg at least (signoff run on 1744a0a).

## Overshoot after a 30 ns PD pulse at ss_cold on the extracted amplifier
With the new layout, the pulse bench read a peak of 1.261 V after a 30 ns pulse at ss_cold (on 65b9d52). A transient with the inner nodes saved showed OUT1 held at 0.30 to 0.47 V from 80 to 160 ns after release, while VREF rose from 0.86 to 1.26 V. Current probes put 15 uA into M2, which the tap's lag behind VA turned fully on, against 0.3 to 7 uA from MPRE: MPRE's gate was the window ramp itself, which sat at 0.2 to 0.5 V by then, and that left MPRE near the threshold of a cold slow pfet. A wider MPRE alone (W = 2 and 4 um) only brought the peak to 1.248 and 1.235 V. The window now drives MPRE and MWK through a second inverter (WAKE, at full swing; the ramp is WRAMP), so MPRE holds OUT1 at VDDI and MWK stays off for the whole window: the same pulse at ss_cold shows no overshoot at all (1.194 V, the settled value).

## Slow cold samples and overshoot on low-capacitance samples after that change
Holding OUT1 at VDDI through the window leaves a dead time before the ramp, while the 3 uA START pull-down brings OUT1 down to M6's threshold, so sample 8 at ss_cold woke in 4.02 us. At ss, -40 C, 1.62 V with low passives six of ten samples rose above 1.26 V, up to 1.306 V (wake bench, work after 65b9d52). The ramp's rate is M9's current over Cc: it is fastest with low capacitors and a high bias current, and VA lags VREF by the ramp rate times VA's time constant, so START lets go late; in sample 3 VA was 0.739 V with VREF already at 1.227 V. Trials on scratch copies of the run folders (wake bench, four samples and four corners):
1. CVA at about 0.75 pF or removed: the low-capacitance peaks rose to 1.36 to 1.47 V.
2. M9 at W = 8 um: sample 8 at ss_cold woke in 3.57 us, but the low-capacitance peaks rose to 1.33 to 1.40 V; with CVA at 2.4 pF as well, 1.29 to 1.42 V.
3. CVA at 2 or 2.4 pF: the peaks fell to 1.20 to 1.27 V, but the cold samples woke in 4.4 to 4.9 us. The speed-up capacitor at 1.6 or 2.0 pF in place of 1.3 pF gave peaks of 1.25 to 1.28 V and 4.0 to 4.2 us.
4. The bias change above (four times the area), which narrows the spread of the ramp's rate: the cold samples woke in 3.50 us at most, and two of ten low-capacitance samples still rose above 1.26 V (1.271 V at most).
5. That bias change with CVA at 1.75 pF: the six highest low-capacitance samples of trial 4 peak at 1.240 V at most, and its four slowest cold samples wake in 3.69 us at most. This is the design now, and wake_peak_samples holds the peak on ten samples at ss_cold and at the cold low-capacitance corner.

## Amplifier offset on 200 samples
On 200 samples at tt the extracted amplifier reads 0.569 mV of input offset (1 sigma; mean -0.33 mV), against the 0.5 mV budget, and the schematic 0.483 mV (`signoff sim signoff/erramp.toml offset --corner tt --samples 200`, with and without `--schematic`, on 1744a0a). Netlist copies of the schematic with the devices split as drawn show where the difference comes from: the mirror as two W = 5 um units a side reads 0.552 mV, the pair as four W = 12 um units 0.520 mV, both 0.568 mV, so the kit's mismatch of the units is larger than that of one device of their total area. Tried in netlist copies, 200 samples each: the mirror as W = 10 um units (twice the area), 0.568 mV with a mean of about -0.9 mV; the pair as two W = 24 um units, 0.551 mV; the mirror at W = 20 um, L = 20 um as one device, 0.432 mV; the pair at W = 96 um, L = 12 um as one device, 0.335 mV. The pair sets most of the offset (about 0.40 of the 0.48 mV). The pair at 648 um2 a side, four units of W = 18 um, L = 9 um, with the mirror as drawn, reads 0.447 mV, but its gate loads the tap: the loop bench on that schematic read a phase margin of 51.5 deg and the zero at 1.35 times the output pole at ss_cold_lowrc. The pair was kept at 288 um2, and the 200-sample figure stays open in signoff/pending until the pair and the compensation are redone together.

## Slow wake at ff, 105 C, 1.98 V with high passives
After the wake changes above, the crossings record (`make crossings` on 5ddfd59) reads a wake-up of 3.63 us at ff, 105 C, 1.98 V with high resistors and capacitors, and 4.13 and 4.22 us on two of its ten samples, against 4 us; before them the record on b284037 read 1.97 to 3.22 us there, with peaks of 1.58 to 1.80 V. A transient of the nominal case with the inner nodes saved shows the ramp braked at 0.82 V, 0.5 us after release, with the tap 64 mV above VA, and START falling at 0.84 V, because VA - VR is 57 mV when hot (20 mV at ss_cold). From there the loop settles at its own small-signal speed, about 0.6 us a time constant, and VREF is within 0.1 % only after 3.6 us. Three trials on scratch copies of the crossing's run folders (the nominal case and samples 7 and 8): CVA at 1.5 pF gave 4.18 us at worst; the speed-up capacitor at 1.1 pF, 4.13 us; at 0.92 pF, 4.04 us, but sample 3 at ss_cold_lowrc then peaked at 1.279 V. The crossing stays in signoff/pending; a start-up threshold that tracks VA over temperature is the next step.
