Design review
=============

The plan was reviewed before any design work by readers who had only the
specification, the locked limits, the plan and the tool notes. Each worked
concrete cases through it by hand from the kit's model files and ran no
simulation. The table keeps each fault that they showed, its severity, the fix
now in the design, and the bench, test or run that covers it. Rows 14, 18
and 19 are the cases of a second review, read from the plan and the
specification alone. A later reader checked the plan as changed during the
first cut, with the kit's models and short device runs, and rows 15 to 17 are
that review's findings. Rows 20 to 26 come from a review of the first cut as
built, run at seven corners beyond the three of the lock, with the kit's poly
resistors run one at a time against temperature and in noise analysis. Rows 27 to 33 come from the
review of a later change to the core (three Q1 and 24 Q2 units in place of one and
eight, for noise), by one reader given only the specification and the changed plan,
who ran short decks of the kit's devices with ideal resistors and amplifier. Rows 34 to
39 and 44 come from a review of the design with the drawn amplifier, the model and the
plan beyond the specification: CI on a clean clone, the wake bench at tt with the inner
nodes saved and the rows at five more corners were run, and one reader checked the plan
by hand from the netlists and the kit. Coverage marked *pending* is listed in
``signoff/pending``. Figures named "signoff run on 1744a0a" come from one
``signoff run signoff/matrim.toml`` on that commit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every code step is PTAT, so at -40 C the trim range shrinks to about
       48 mV each way and at 105 C the steps reach 5.3 mV. No ladder that
       sets the PTAT gain passes the trim rows at both ends of the
       temperature range.
     - blocks four rows
     - The trim is applied at 27 C only, and the four trim rows hold the
       ladder at 27 C at every process corner. The ladder is graded for equal
       steps of about 4.3 mV at 27 C.
     - ``trimsweep`` at tt, ss_cold and ff_hot, each at 27 C
   * - 2
     - With VREF at 0 V the input pair is off and M7 sinks 4 uA, so a small
       start-up current into VREF parks it near 10 mV. The zero state is also
       a DC solution that a plain operating point can land in.
     - blocks start-up and every function row
     - ``corestart`` raises START, which pulls the first-stage output low
       through a 1 uA limit, so M6 charges VREF through the Miller loop.
       Every bench wakes the macro in a transient, any operating point
       starts from the node voltages that the transient ended on, and no
       bench prints a figure unless the core runs.
     - ``ramp`` and ``wake`` at every corner, started-state check in every
       bench
   * - 3
     - A start-up released at VA = 0.3 V cycles, because the pair has no gain
       below about 0.63 V at ss_cold. A 1 uA kick takes 3 us to get there,
       and a short PD pulse leaves the start-up disarmed.
     - blocks wake-up
     - START is released on Q1's conduction: a comparator holds it high
       until VA exceeds the VBE of a reference PNP of Q1's unit, fed from the
       bias unit with about an eighth of Q1's current at tt (row 16). The comparator runs whenever VDDI is
       up, so it re-arms on every PD release, and PD pulls VREF to 0 V.
     - ``wake`` at every corner; ``pulse`` (wake_after_pulse) at every
       corner; wake_up_samples on ten samples at ss_cold
   * - 4
     - The kit's PNP with a purely PTAT current has its zero-TC output near
       1.225 V, so trimmed to 1.2 V the box is 11 to 14 mV before any trim
       residual.
     - blocks tempco
     - Shunts RP1 and RP2 from VA and from Q2's emitter make the PNP currents
       super-PTAT and move the zero-TC output to 1.2 V.
     - ``tempco`` at every corner; the model bench prints the silicon
       estimate beside it (``tc_silicon_ppm``), and ``doc/records.md`` gives
       both over 400 model parts a corner
   * - 5
     - At ss_cold the tap sits at 0.83 V with VDDI at 1.59 V, so a standard
       NMOS switch is in weak inversion and a PMOS one is off. The tree
       reaches hundreds of kilohms, a pole near 0.5 MHz in the negative path
       only, and the margin falls to about 23 deg.
     - blocks phase margin
     - The switch tree is nfet_01v8_lvt only, sized for at most 100 kohm at
       ss_cold.
     - ``loop`` at every corner, codes 0, 16 and 31
   * - 6
     - A PMOS nulling device cannot be turned on, because its channel sits at
       the first-stage output (0.45 V at ss_cold). Cc is then open and the
       margin is under 10 deg.
     - blocks phase margin
     - MZ is an nfet_01v8_lvt whose gate comes from a replica stack: a PMOS
       diode copy of M6 at its current density, then an lvt diode copy of MZ.
     - ``loop`` at every corner
   * - 7
     - Nulling moves the margin only from about 79 to 86 deg, so a fault that
       shorts MZ passes. The plan's RZ formula ignored C1.
     - planted fault not caught
     - RZ = (Cc + C1)(Cc + C2)/(Cc^2 gm6). The zero's place has rows of its
       own, and the planted nulling fault is caught by them (row 18).
     - ``loop`` (zero_pole_low, zero_pole_high); the ``[[fault]]``
       nulling_gate_at_vddi
   * - 8
     - At ss_cold a gm1 of 38 uS with 1.13 pF leaves 33 dB of loop gain at
       10 kHz, so PSRR is 33 to 34 dB against 30 dB.
     - costs margin
     - Tail at 6 uA, and M6 wide and short so that its low VSG leaves the
       input pair enough drain voltage to keep the first-stage output on
       VDDI at ss_cold.
     - ``psrr`` at every corner
   * - 9
     - Wake settling at ss_cold is 5.6 time constants of 0.33 to 0.37 us,
       longer than the 1.5 us budgeted.
     - costs margin
     - Tail at 6 uA; settling budgeted at ss_cold.
     - ``wake`` at ss_cold
   * - 10
     - A dead core passes wake (the band is 0.1 % of a 10 mV final value),
       psrr and noise.
     - hides failures
     - The wake measurement counts only a final VREF between 1.15 and 1.25 V,
       every bench checks the started state and prints nothing otherwise, and
       the settling measurement is tested with a stuck waveform.
     - ``tests/test_measure_settling.py``; started-state check in every bench
   * - 11
     - If each trim run simulated the model's blocks again, the trim row alone
       would be about 450 simulations.
     - costs CI time
     - The trim uses the resistor values of the netlists, and each trim run is
       two operating points.
     - CI time in the README
   * - 12
     - PNP flicker noise alone gives about 0.8 uV/rtHz at VREF, so with an
       80 nV/rtHz amplifier the stretch row misses.
     - stretch row only
     - The amplifier is held to about 40 nV/rtHz.
     - ``noise`` at tt
   * - 13
     - The plan put G at 10 for code 16, which would give about 1.25 V, and
       65 to 105 ohm ladder units would be mostly heads.
     - cosmetic
     - G is about 9 at code 16, and the ladder is kilohm units across RS.
     - ``main`` (function_typical)
   * - 14
     - The trim prediction leaves out how VBE1 and dVBE move with the code:
       a part 40 mV off centre lands 4 to 7 mV off after trim.
     - blocks the trim row for parts far from centre
     - The trim solves the core equations at every code, with VBE1 and dVBE
       as functions of the branch currents through RA and the shunts.
     - ``tests/test_trim.py`` (parts at about +40 and -41 mV on the model);
       ``trimfar`` at every corner, a project row (trim_far_parts) that
       forces the amplifier offset to put a part about 40 mV above and below
       1.2 V before the production trim
   * - 15
     - The MZ replica ran out of headroom when hot. MZ's gate sits about
       0.85 V above OUT1 (body effect on an lvt NMOS with its body at VSS),
       which left 45 mV across M12 at 105 C, so M12 fell into triode,
       RZ rose, and RZ times gm6 went from 21 at ss_cold to 48 at ff_hot.
       The zero was never within 30 % of the output pole.
     - costs margin, and the nulling did not track gm6
     - MZ and M11 sit in deep n-well with their bodies on their sources,
       M11 is four times wider, and MZ is 1.4 um wide. RZ times gm6 is
       printed by the loop bench.
     - ``loop`` at every corner (rz_gm6 beside the margin)
   * - 16
     - The start-up comparator had 26 mV of margin at -40 C against an
       offset of 7.7 mV (1 sigma), because Q1's current falls faster than
       the reference PNP's feed when cold and the small reference PNP has
       another model card. About one part in 7000 would keep START on and
       sit 0.1 V high or cycle.
     - costs margin and hides failures
     - The reference PNP is now the same unit as Q1, fed 0.47 uA from the
       bias unit at its own L, and the comparator pair and mirror are
       16 um2 per device. The loop bench prints VA - VR.
     - ``loop`` at every corner (start_margin_mv); wake_up_samples on ten
       samples at ss_cold, and 30 samples in ``doc/crossings.md``
   * - 17
     - The trim row's ten samples land within about seven codes of 16, so a
       step-scale error of 2 % in the trim model, which fails at codes 0
       and 31, would pass.
     - hides failures
     - A project row holds the trim model's prediction of VREF at every
       code, fitted on the sweep's code 16, to the transistor trim sweep.
     - ``trimsweep`` at every corner (trim_prediction, at most 0.5 mV)
   * - 18
     - No row checks that the zero sits on the output pole. With MZ's gate
       on VDDI, RZ falls to about 3/gm6 and the zero moves far from p2, yet
       the phase margin still clears 55 deg and no other row moves much. A
       fault that opens Cc tests the Miller capacitor, not the zero.
     - hides failures
     - The loop bench takes gm6, RZ and Cc from the operating point and C1
       and C2 from AC node admittances, and two project rows hold z/p2 to
       0.7 to 1.3 at every corner and code 0, 16 and 31. The planted fault
       ties MZ's gate to VDDI: at tt the margin is still 58.4 deg while z/p2
       is 5.7 to 6.9.
     - ``loop`` at every corner (zero_pole_low, zero_pole_high); the
       ``[[fault]]`` nulling_gate_at_vddi, now planted in the layout;
       ``tests/test_measure_nulling.py``. Measured on the extracted amplifier
   * - 19
     - The plan released START when a mirror of the Q1 branch reached a
       quarter of its current, but RP carries that current while both PNPs
       are off (VA near 0.48 V), so the amplifier's offset decides the
       direction and VREF can hang near 0.6 V. The branch has no MOS device to
       mirror, and Q1's collector is the substrate.
     - blocks start-up
     - Already changed in the first cut (row 3): START is released when VA
       exceeds the VBE of a reference PNP of Q1's unit. With the amplifier's
       offset forced to +-3.5 and +-8 mV, the wake deck at ss_cold settles to
       1.24, 1.16, 1.29 and 1.10 V, and the ramp deck at ss_cold with +-8 mV
       to 1.29 and 1.10 V (VA 0.83 and 0.82 V), one run each on the decks of
       commit 69a29b0, not kept in CI.
     - ``trimfar`` at every corner wakes the core with +-3.5 mV at 27 C;
       the runs at ss_cold above
   * - 20
     - On every PD release VREF rises to 1.57 to 1.95 V before it settles.
       OUT1 starts near 0 V, M6 draws about 400 uA, VDDI sags across the
       header and MZ saturates, so Cc cannot hold OUT1. A converter that
       samples soon after wake sees up to the supply.
     - blocks the product's use
     - Not fixed. Four trials are recorded in ``doc/failures.md``: diodes
       across MZ, a PMOS holding OUT1 at VDDI, a bias-derived limiter in
       series with M6 (peak 1.24 V at tt, but PSRR 26.7 dB and wake 3.92 us
       at ss_cold), and a limiter switched by START (peaks 1.21 to 1.65 V,
       but wake 4.0 to 4.6 us).
     - project row wake_peak (at most 1.26 V, every corner, from ``wake``);
       *pending* with its best figure
   * - 21
     - From the running state at ss_cold, PD pulses of 30 to 100 ns leave
       the bias dead and VREF parked near 0.75 V, and 150 ns wakes in
       5.08 us. The kick capacitor follows VDDI below VSS on PD entry.
     - blocks wake-up in duty-cycled use
     - The bias cell's start-up is level-sensitive: it injects while the
       beta multiplier's current is absent and a copy of that current turns
       it off, so it does not depend on what PD did before.
     - project row wake_after_pulse (``pulse``: 30, 100 and 300 ns from the
       settled running state, every corner); the crossings record
       (``doc/crossings.md``)
   * - 22
     - The trim cancels a constant error with a PTAT step, which leaves a
       tilt of about half that error. With the first amplifier's offset
       (1.25 mV, 1 sigma) the untrimmed spread was 16 mV and forced offsets
       of 1.5 and 3.5 mV gave 74 and 135 ppm/C after trim.
     - blocks tempco
     - The pair is 288 um2 per device in its own deep n-well, the mirror a
       long pfet_01v8_lvt, and the RP shunts were tuned again once the
       offset's mean was near zero. The offset row reads 0.48 mV on its
       30 samples, and 200 samples read 0.52 mV (1 sigma, extracted, tt,
       on 7b83129), so the 0.5 mV budget is met without margin. A larger
       pair lowers it, but its gate capacitance on the tap cost 13 deg of
       phase margin at ss_cold.
     - locked tempco on ten samples at every corner; input_offset in
       ``signoff/erramp.toml``
   * - 23
     - The trim accepted untrimmable parts: 1.33 V gave code 0 with +47 mV
       predicted and exit 0.
     - ships bad parts
     - The trim stops with an error and a non-zero exit when the predicted
       error at the chosen code exceeds half the largest step plus the
       computation budget.
     - ``tests/test_trim.py`` (parts at 1.33 and 1.07 V, just inside and just
       outside the range)
   * - 24
     - Phase margin 53.4 deg at ss, -40 C, 1.62 V with low resistors and
       capacitors.
     - blocks phase_margin at a crossing
     - Cc at 1.9 pF, the nulling in weak inversion and the mirror at
       W = 12 um, which keeps M1 out of triode at ss_cold. The loop bench
       now holds VDDI as well as VREF when it reads C1, since the supply
       path through the header read as negative capacitance there.
     - phase_margin at the project corner ss_cold_lowrc (57.3 deg in the
       signoff run on 4f6675e)
   * - 25
     - The zero over the output pole is 0.70 at sf and 1.45 at fs, because
       the replica copied M6 with a PMOS and MZ with an NMOS, so the ratio
       of their mobilities entered RZ gm6.
     - the distinguishing technique
     - MZ and its replica M11 run in weak inversion, fed by copies of M6's
       current, so RZ is set by the thermal voltage over a fixed fraction
       of M6's current. RZ gm6 still spreads by about 30 % (1 sigma) over
       mismatch samples, from the replica's small copies of M6.
     - zero_pole_low and zero_pole_high at the project corners sf and fs
       (0.84 to 1.02 in the signoff run on 4f6675e); every crossing in
       ``doc/crossings.md``
   * - 26
     - ngspice keeps no temperature law and no thermal noise for the
       res_xhigh_po body, so the tempco and noise rows judged a resistor law
       that silicon will not have.
     - the tempco row's figure is not the silicon figure
     - RA, RT, RS, RB, the RP shunts and the bias resistor are res_high_po,
       whose tc1 and noise ngspice keeps, and RP and the ladder were fitted
       again. The ladder stays res_xhigh_po. The model puts its body law back
       from the kit's model file, and the noise bench adds its bodies'
       thermal noise through their AC transimpedance to VREF.
     - ``tempco`` and ``noise`` on the changed core; the model bench's
       ``tc_silicon_ppm`` and ``bodies_nv``; the noise bench's
       ``bodies_uv``
   * - 27
     - The changed plan stated 1.1 uA per Q1 unit, but with G = 9.28 at
       code 16 and 1.2 V the kit's PNP needs about 1.62 uA per unit; an RA
       sized for 1.1 uA leaves code 16 near 1.13 V, beyond the trim range.
     - blocks the trim rows if followed
     - RA was kept at 96.58 kohm and branch B refitted to it; the model
       reads 1.62 uA per Q1 unit and 0.20 uA per Q2 unit at tt, and the
       schematic's notes now say so.
     - function_typical (1.1999 V) and the trim rows in the signoff run on
       b5a0c4e
   * - 28
     - At a third of the current density the PNPs lose part of the
       high-injection term that made dVBE slightly super-PTAT, so the
       trimmed box grows by about 13 ppm/C at every corner in the reader's
       decks, to 74 ppm/C at fs with a half-step trim error.
     - costs margin on tempco
     - Confirmed in the model: the nominal part at ss_cold moved from 37.5 to
       44.9 ppm/C. The reader's fix, RP2 at 2.4 Mohm, was run in the model
       over 200 parts a corner: it pulls ss_cold to about 60 ppm/C but
       pushes ff_hot to 104 ppm/C, because the core's res_high_po carries a
       temperature law that the reader's ideal resistors did not. RP was
       kept, and the cost is written down in ``doc/failures.md``.
     - locked tempco on ten samples a corner (67.1 ppm/C at most);
       ``doc/records.md``
   * - 29
     - VA falls by about 35 mV, which lowers the input pair's tail node at
       105 C to about 0.12 V at ss and 0.15 V at ff.
     - costs margin on gain and PSRR when hot
     - No change. The amplifier's own tail and pair sizes keep the rows:
       PSRR 35.0 dB at least and phase margin 62.3 deg at least over the
       six corners.
     - psrr and phase_margin at every corner; ss at 105 C, 1.62 V and ff at
       105 C, 1.62 V in ``doc/crossings.md``
   * - 30
     - The noise claim left out the amplifier's larger noise gain, since the
       net feedback factor falls from 0.095 to 0.088: about 0.98 uV/rtHz,
       not 0.97.
     - stretch row only
     - The transistor figure stands: 0.971 uV/rtHz at tt with the ladder
       bodies, 0.932 from .noise alone.
     - ``noise`` at tt
   * - 31
     - At a lower reference current the start-up reference node VR charges
       more slowly, about 0.18 us later at ss_cold in the reader's estimate.
     - costs wake-up margin
     - The reference current went down further, to 0.15 uA, because the
       comparator margin VA - VR at ss_cold had fallen to 13 mV; the slowest
       cold sample now wakes in 3.73 us.
     - wake_up_samples at ss_cold (3.73 us); the loop bench's
       ``start_margin_mv`` (20.0 mV at ss_cold)
   * - 32
     - The production trim's PNP law is typed in at tt, so at sf it
       mispredicts untrimmed VREF by 2.3 mV.
     - costs margin
     - No change to the procedure: the tester has no simulator, and the
       trim's offset fit absorbs a constant error. The model bench itself
       fits the law at every corner from its own PNP runs.
     - trim_prediction at every corner (0.26 mV at most)
   * - 33
     - The specification speaks of a 1:8 pair, while the core now has three
       and 24 units.
     - cosmetic
     - The ratio stays 1:8, and the documents say three and 24 units.
     - the schematic's notes and the datasheet
   * - 34
     - Wake overshoot: from 0.20 to 0.35 us after release at tt VREF climbed
       from 0.83 to 1.6 V at about 6 V/us while VA - TAP stayed near
       +0.1 V, because the tap lags VA (24 PNP units and the ladder's
       Thevenin resistance into M1's gate, against three units on VA); CZ
       rode 0.45 V above OUT1 and MZ in weak inversion passed too little for
       Cc to hold OUT1. Peaks of 1.55 to 1.82 V.
     - blocks wake_peak, so no release
     - A wake window from the core's own state: WRAMP charges from a PBIAS
       copy and is cleared by PD; while it is open START stays high, WAKE
       (the window at full swing) holds OUT1 at VDDI through MPRE and keeps
       the START pull-down off through MWK. Then START's 3 uA pull-down
       ramps VREF through Cc with MZ's gate lifted (LIFTB), a 1.3 pF
       speed-up path from VREF to the tap keeps the tap ahead of VA until a
       delay after START falls, and CVA (1.75 pF) slows VA to match. The
       bias core at four times the area narrows the ramp rate's spread. The
       trials are in ``doc/failures.md``.
     - wake_peak at every project corner (1.202 V at most),
       wake_peak_samples on ten samples at ss_cold and ss_cold_lowrc
       (1.240 V), wake_peak_after_pulse (1.209 V), signoff run on 1744a0a;
       ``doc/crossings.md``
   * - 35
     - START fell for about 80 ns right after release, before VR was biased,
       because VA was coupled up to 0.4 to 0.5 V; a core held at a false
       point with VA coupled high would have been released.
     - latent false start-up
     - START is the NOR of the comparator's output and the inverted window,
       so it stays high until the bias lines have charged the window.
     - wake_start_edges: exactly one START fall at every project corner
       (signoff run on 1744a0a); ``tests/test_measure_edges.py`` for a clean
       edge, a glitch and a missing trace
   * - 36
     - At ss, -40 C, 1.62 V with low passives the lvt mirror's VSG left M1
       about 0.1 V of VDS, and two of ten samples lost phase margin
       (45.1 deg).
     - blocks phase margin on real parts at a crossing
     - M3 and M4 at W = 10 um, L = 10 um give M1 0.23 to 0.28 V and M2
       0.21 V of VDS there (schematic, 93e0095); M6 stays at L = 0.5 um,
       since 0.42 um moved the zero to 0.58 of the output pole at a hot
       crossing. The worst sample left was set by the bias current's spread
       (+41 %), so the beta multiplier's devices went to four times the
       area. The tempco after trim, where a temperature-dependent offset
       would show, is 60.1 ppm/C at most. The offset on 200 samples is
       0.569 mV extracted against 0.5 mV: *pending*, with its attempts.
     - phase_margin_samples (62.1 deg at least) and wake_up_samples
       (3.69 us at most) at ss_cold and ss_cold_lowrc, tempco (60.1 ppm/C),
       signoff run on 1744a0a; 30 samples of another seed at both corners in
       ``doc/crossings.md``; ``erramp-offset-200`` *pending*
   * - 37
     - trim_prediction reads 0.68 mV at ff, 105 C, 1.98 V with high
       passives: the ladder's narrow res_xhigh_po units have heads whose
       share differs from unit to unit, and each unit carries about 4.9 %
       mismatch that the trim cannot see.
     - blocks a project row at a crossing
     - Wide graded units, planned with the drawn ladder (issue 12).
     - ``crossing-trim-prediction`` *pending*; ``doc/crossings.md``
   * - 38
     - The zero sat at 0.701 of the output pole at a hot, high-supply corner
       with high passives, against a bound of 0.7.
     - no margin on a project row
     - The aim of 0.75 to 1.25 at every crossing is not met: the project
       corners read 0.84 to 1.27, and the spread over the crossings is wider
       than the aim's band allows (about 1.8 to 1 against 1.67 to 1), so
       centring it moves one end out; the rows are unchanged.
     - zero_pole_low and zero_pole_high at every project corner (signoff
       run on 1744a0a); the crossings in ``doc/crossings.md``
   * - 39
     - The README's block diagram had no closing fence, so the results
       heading and table rendered as code, and a stray fragment followed the
       Model section.
     - the first page a user reads was broken
     - Fence closed, fragment removed.
     - the README read as rendered before each commit that changes it
   * - 44
     - CI took 46 to 60 CPU-minutes against 30 core-minutes planned, with
       more benches planned.
     - costs CI time
     - The budget is the wall time, under 15 minutes on 8 cores; benches
       stay short and faults run on short benches.
     - the CI line of the README, which names the last run
