# Matrim

Matrim is a bandgap voltage reference for SKY130, built as a hard macro. Its output VREF is trimmed to 1.2 V within ±4 mV at 27 C by a 5-bit code, and it wakes from power-down to within 0.1 % of its final value in under 4 us into 10 pF. It serves duty-cycled sensor and converter chips that switch their reference off between conversions.

The error amplifier's output is the reference. It drives two resistor branches into pnp_05v5 units in a 1:8 ratio (three against 24), and its inputs sit at one VBE. The amplifier is a two-stage Miller op-amp with an nfet_01v8_lvt input pair, and it drives the 10 pF load directly. Its right-half-plane zero is moved onto the output pole by MZ, an nfet_01v8_lvt in triode whose gate comes from a replica of M6 and of MZ itself, so that 1/RZ tracks gm6 over process, supply and temperature.

```
             VDD            PD             TRIM[4:0]
              |              |                 |
        +-----+--------------+----+            |
        | power: PMOS header,     |            |
        | PD inverter, VREF       |            |
        | pull-down               |            |
        +-----+-------------------+            |
              | VDDI                           |
     +--------+---------+-----------------+    |
     |                  |                 |    |
 +---+----+  NBIAS  +---+-------+         |    |
 |  bias  +-------->| corestart | START,  |    |
 | beta   |  PBIAS  | wake      | LIFTB,  |    |
 | mult.  +-------->| window    | WAKE    |    |
 +---+----+         +--^----^---+--+      |    |
     | NBIAS           |VA  |TAP   |      |    |
     |              +--+----+------v------+--+ |
     +------------->| erramp: lvt pair, M6,  | |
                    | Cc + MZ, MZ replica    +-+-------------> VREF
                    +---^------------^-------+ |          |
                   INP  | VA     INM | TAP     |        10 pF
                    +---+--------+   |  +------+------+ (external)
                    | core: RA,  |   +--+ ladder: 32  |
                    | RT, RS, RB,+------+ taps across |
                    | RP, Q1 (3),| STOP | RS, lvt     |
                    | Q2 (24)    | SBOT | switch tree |
                    +------------+      +-------------+
```

## Results

The datasheet for a designer who integrates the macro is `doc/datasheet.md`. All figures below are from one `signoff run signoff/matrim.toml -j 6` on commit 1744a0a (run on 2026-12-26), planted faults included. The error amplifier is simulated from Magic's extraction of its layout (capacitance only) in every bench, and the other five blocks from their schematics. The rows hold at the three corners of the specification (tt, ss_cold, ff_hot) and at three project corners taken from the crossings: ss_cold_lowrc (ss, -40 C, 1.62 V, low resistors and capacitors), sf and fs (27 C, 1.8 V). That run took 12 min 40 s of wall time on 6 cores and 72 min 23 s of CPU time (user and system, from GNU `time`); its only failure was the pending entry for wake_peak, which the row now meets, and that entry was then removed.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Untrimmed VREF at code 16, tt (function_typical) | 1.19 to 1.21 V | 1.1937 V | tt | schematic, extracted amplifier |
| Untrimmed VREF at code 16, every corner (function_corners) | 1.15 to 1.25 V | 1.1872 to 1.1950 V | ff_hot, ss_cold_lowrc | schematic, extracted amplifier |
| Supply current (supply_current) | at most 40 uA | 32.4 uA | tt | schematic, extracted amplifier |
| Error after trim, 10 samples, 1.62 to 1.98 V, 27 C (vref_trimmed) | at most 4 mV | 2.38 mV | ss_cold, 1.62 V, sample 8 | schematic, extracted amplifier |
| Tempco after trim, box method, -40 to 105 C, 10 samples (tempco) | at most 80 ppm/C | 60.1 ppm/C | ss_cold, sample 3 | schematic, extracted amplifier |
| Trim range down, code 16 to 0, 27 C (trim_range_down) | at least 62 mV | 67.4 mV | fs | schematic, extracted amplifier |
| Trim range up, code 16 to 31, 27 C (trim_range_up) | at least 62 mV | 63.3 mV | fs | schematic, extracted amplifier |
| Largest step, 27 C (trim_step_max) | at most 5 mV | 4.35 mV | sf | schematic, extracted amplifier |
| Smallest step, 27 C (trim_step_min) | at least 3 mV | 4.13 mV | ss_cold | schematic, extracted amplifier |
| Wake-up to 0.1 %, 10 pF (wake_up) | at most 4 us | 2.97 us | ss_cold | schematic, extracted amplifier |
| Phase margin, codes 0, 16 and 31 (phase_margin) | at least 55 deg | 65.8 deg | ss_cold_lowrc | schematic, extracted amplifier |
| PSRR at 10 kHz (psrr) | at least 30 dB | 33.0 dB | ss_cold | schematic, extracted amplifier |
| VREF after a 100 us supply ramp (startup) | 1.15 to 1.25 V | 1.1872 V | ff_hot | schematic, extracted amplifier |
| Power-down current, 105 C, 1.98 V (pd_current) | at most 300 nA | 0.037 nA | sf | schematic, extracted amplifier |
| Noise at 1 kHz, stretch row (noise) | at most 1 uV/rtHz | 0.962 uV/rtHz | tt | schematic, extracted amplifier, ladder bodies added |
| Model against transistors at the trimmed code (model_agreement) | at most 1 mV | 0.013 mV | tt | model against the schematic with the extracted amplifier |
| Trim of parts 40 mV off centre, project row (trim_far_parts) | at most 4 mV | 2.17 mV | tt | schematic, extracted amplifier |
| Trim model against the transistor sweep, every code, project row (trim_prediction) | at most 0.5 mV | 0.29 mV | ss_cold | schematic, extracted amplifier |
| Nulling zero over output pole, codes 0, 16 and 31, project rows (zero_pole_low, zero_pole_high) | 0.7 to 1.3 | 0.84 to 1.27 | fs (low), ss_cold_lowrc (high) | schematic, extracted amplifier |
| Highest VREF after PD release, project row (wake_peak) | at most 1.26 V | 1.202 V | ss_cold_lowrc | schematic, extracted amplifier |
| START falls after PD release, project row (wake_start_edges) | exactly 1 | 1 at every corner | - | schematic, extracted amplifier |
| Wake-up after PD pulses of 30, 100 and 300 ns, project row (wake_after_pulse) | at most 4 us | 3.19 us | ss_cold | schematic, extracted amplifier |
| Wake-up after a 50 ns PD toggle inside the wake window, project row (wake_after_toggle) | at most 4 us | 3.01 us | ss_cold | schematic, extracted amplifier |
| Highest VREF after those pulses and the toggle, project row (wake_peak_after_pulse) | at most 1.26 V | 1.209 V | ss_cold | schematic, extracted amplifier |
| VREF after a supply dip to 0 V from the running state, project row (restart_after_off) | 1.15 to 1.25 V | 1.1872 to 1.1950 V | ff_hot, ss_cold_lowrc | schematic, extracted amplifier |
| VREF after a supply dip to 0.9 V from the running state, project row (restart_after_brownout) | 1.15 to 1.25 V | 1.1872 to 1.1950 V | ff_hot, ss_cold_lowrc | schematic, extracted amplifier |
| Wake-up on 10 samples at ss_cold and ss_cold_lowrc, project row (wake_up_samples) | at most 4 us | 3.69 us | ss_cold, sample 7 | schematic, extracted amplifier |
| Highest VREF on 10 samples at ss_cold and ss_cold_lowrc, project row (wake_peak_samples) | at most 1.26 V | 1.240 V | ss_cold_lowrc, sample 3 | schematic, extracted amplifier |
| Phase margin on 10 samples at ss_cold and ss_cold_lowrc, project row (phase_margin_samples) | at least 55 deg | 62.1 deg | ss_cold_lowrc, sample 3 | schematic, extracted amplifier |
| Amplifier input offset, 30 samples, `signoff/erramp.toml` (input_offset) | at most 0.5 mV (1 sigma) | 0.47 mV | tt | extracted amplifier, `signoff run signoff/erramp.toml --release` on 4a1fc95 |

In the same run the worst tempco after trim was 60.1 ppm/C (ss_cold, sample 3), with 43.8 ppm/C at tt and 50.4 ppm/C at ff_hot at worst over their ten samples. The amplifier's input offset meets the 0.5 mV budget on the 30 samples of its row, but not on 200: `signoff sim signoff/erramp.toml offset --corner tt --samples 200` on 1744a0a reads 0.569 mV (1 sigma) on the extracted amplifier and 0.483 mV on the schematic, because the kit gives the drawn units more mismatch than one device of their area. That figure is open in `signoff/pending` with four attempts; the pair sets most of it, and a pair large enough to meet it costs the phase margin at ss_cold_lowrc (`doc/failures.md`).

The noise row is a stretch row and gates nothing. It was missed at 1.049 uV/rtHz (noise bench at tt, schematic with the extracted amplifier, work after 9a34b03) until the core's PNPs went from one and eight units to three and 24, which cut their flicker noise at VREF from 0.89 to 0.78 uV/rtHz. The cost was about 10 ppm/C more tempco at ss_cold on average, so in the model's record one part of 400 at ss_cold misses 80 ppm/C (`doc/records.md`, `doc/failures.md`). The noise bench adds the thermal noise of the ladder's res_xhigh_po bodies, which ngspice leaves silent, to the .noise figure through each body's AC transimpedance to VREF: 0.922 uV/rtHz from .noise and 0.273 from the bodies.

The power-down current comes straight from the kit's device models, which do not model the n-well to substrate diode of the header, so it is a lower bound. The wake is controlled by the core's own state: a window from PD release holds START high and OUT1 at VDDI until the bias lines run, START's 3 uA pull-down then ramps VREF through Cc with MZ's gate lifted and a speed-up path that keeps the tap ahead of VA, and START falls once VA passes the comparator's reference (datasheet, "Power-down and wake-up"). The overshoot of 1.56 to 1.71 V of the run on b5a0c4e is gone: the highest VREF is 1.202 V over the six corners and 1.240 V on the samples. The loop bench also prints RZ times gm6 (7.9 at ss_cold_lowrc to 9.6 at fs) and the start-up comparator's margin VA - VR (20.2 mV at ss_cold to 54.8 mV at ff_hot), which are not rows. The zero-to-pole rows take C1 and C2 from AC node admittances of the extracted amplifier, with VREF and VDDI held at AC ground.

Three planted faults are in the run. MZ's gate on VDDI (`tests/cases/faults/nulling_gate_at_vddi.patch`, in the layout) fails zero_pole_high. One ladder unit at twice its length (`tests/cases/faults/ladder_unit_double_length.patch`, in the ladder generator and the schematic it writes) fails trim_step_max, and moves the model's step in the same way because the model reads the ladder from the netlist. Cc's bottom plate on OUT1 (`tests/cases/faults/cc_bottom_plate_on_out1.patch`, in the layout) fails LVS in `signoff/erramp.toml`. Every mode change runs from rest and from the running state: the wake bench releases PD from rest and the pulse bench from the settled running state, with a PD toggle inside the wake window as well, the ramp bench powers up from 0 V and the dip bench drops VDD from the running state to 0 V and to 0.9 V before ramping it back, and the trim sweep steps the code while the core runs. The other crossings of the specification's ranges run outside CI (`make crossings`), with 30 samples of another seed at ss_cold and ss_cold_lowrc, and their record is `doc/crossings.md`.

Matrim has no logic: the trim code is five static pins. So it has no logic bench, no logic flow and no logic fault.

`signoff run signoff/matrim.toml --release` on 4a1fc95 ended `SIGNOFF PASS matrim: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` (10 min 44 s of wall time on 8 cores), and `signoff run signoff/erramp.toml --release` on the same commit ended `SIGNOFF PASS erramp: 6 passed; not applicable: lef, rebuilt, goals`. Every row of both configurations is met on that commit, so it is the release. Three items stay open outside those checks, each in `signoff/pending` with its attempts: the amplifier's input offset on 200 samples (0.569 mV against 0.5 mV, while its 30-sample row passes), and two rows at the crossing of ff, 105 C, 1.98 V with high resistors and capacitors, which is not a project corner: trim_prediction (0.68 mV against 0.5 mV) and wake-up on two of ten samples (4.22 us at worst against 4 us). The earlier attempt, on 8813e2d, ended `SIGNOFF FAIL matrim (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, because wake_peak was open.

CI (`.ci/run` on a fresh clone of 28c66c9 with an empty HOME, on 8 cores) took 10 min 59 s of wall time and 75 min 38 s of CPU time (user and system, from GNU `time`), and exited 0: 212 pytest tests passed, and `signoff/erramp.toml` and `signoff/matrim.toml` both ended SIGNOFF PASS, with the lock check not applicable because a clone has no `../shared/lock` beside it. The CI budget is the wall time, under 15 minutes on 8 cores.

## Model

The model (`model/`) solves the core's equations, the same ones that the production trim uses in `trim/core.py`, with parameters that its bench (`benches/model.py`) takes from block simulations at the corner through signoff: the PNP unit's VBE at seven currents and every tempco temperature (fitted at each temperature as VBE(5 uA) + n VT ln(I/5 uA) + c ln²(I/5 uA) + rE I), every core and ladder resistor at every temperature, the amplifier's offset, DC gain and input noise from the amplifier alone with its bias and power cells, and the core's noise at the amplifier's input from .noise. It then runs the production trim on its own part and compares its VREF at the chosen code with the transistors' (model_agreement). It puts back the res_xhigh_po body's temperature law from the kit's model file, which ngspice drops, and prints that silicon tempco beside the ngspice one, and it adds the bodies' thermal noise from its own network equations. `make records` draws 400 model parts a corner from the mismatch spread of the blocks, runs the production trim on them, and writes `doc/records.md`, with ten transistor samples beside them and the noise spectrum. `make plots` draws the datasheet's curves from the last signoff run and the records; the committed curves come from the signoff run on 1744a0a, except the noise spectrum, which comes from `make records` on f4b876d.


## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, xschem, Magic, GNU make, Debian's Python 3 with numpy and pytest, and the `signoff` command. `signoff` is the project's sign-off tool: a run is signed off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which is not a sign-off.

```
make        # netlist the leaf cells and run the main bench at tt: prints VREF and the supply current
make test   # what CI runs: netlists, the pytest tests, signoff on every configuration, the pending list
make layout-png   # redraw doc/erramp_layout.png; needs a Python with the klayout module in $PYTHON_EXE
make crossings    # the shortest benches at the crossings of the ranges, outside CI; writes doc/crossings.md
make schematic-png   # redraw doc/erramp_sch.png and doc/corestart_sch.png from the schematics; needs ImageMagick's convert
make records      # model parts and transistor samples for yield and tempco, and the noise spectrum, outside CI; writes doc/records.md
make plots        # the datasheet's curves from the last signoff run and the records; needs matplotlib
```

`.ci/run` installs what the tests import and then calls `make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and PNP collectors |
| PD | input | power-down, active high, CMOS levels from VDD |
| TRIM4 to TRIM0 | input | trim code, TRIM4 the MSB, static; code 16 is the untrimmed centre and a higher code gives a higher VREF |
| VREF | output | 1.2 V into 10 pF, pulled to 0 V in power-down |

## Trim

The production trim takes one measurement of VREF at code 16, 27 C and 1.8 V, and prints the code to program:

```
python3 -m trim choose --vref 1.1873
python3 -m trim table      # nominal VREF and step for every code
```

It reads the resistor values and the PNP unit counts of the core and the ladder from the netlists in `build/`, fits the amplifier offset that puts its model of the core on the measurement, solves the core at every code with that offset and the amplifier's DC gain, and picks the code nearest 1.2 V. Its PNP law and the gain are typed in from the model bench at tt, because a tester has no simulator. A missing or implausible measurement stops it with an error, and so does a part whose predicted error at the chosen code exceeds half the largest step plus 0.5 mV: such a part cannot be trimmed and the command exits non-zero.

## Error amplifier layout

The error amplifier is the first drawn block. `make layout` runs `layout/erramp.tcl` in Magic, which generates the kit's devices, places and wires them, and writes `build/gds/erramp.gds`. `signoff/erramp.toml` checks it alone (DRC, LVS and the input offset), and `signoff/matrim.toml` simulates Magic's extraction of it, with capacitance, in every bench.

![Error amplifier layout](doc/erramp_layout.png)

The input pair is a two-row common-centroid array of W = 12 um units (ABBA over BAAB) with dummies at the row ends, in its own deep n-well tied to VDDI, with its p-well on TAIL. The mirror (M3 and M4 at W = 10 um, L = 10 um, for at least 0.21 V of VDS on the pair at ss, -40 C, 1.62 V with low passives, from the loop bench's settle points on the schematic on 93e0095) is an ABBA row of W = 5 um units with end dummies. MPRE, which holds OUT1 at VDDI during the wake window, and MLIFT, which lifts MZ's gate during the ramp, sit under the VDDI rail; MWK, in series with the START pull-down M8, sits in the nfet row. MZ and its replica M11 sit in two deep n-well islands side by side, 6.3 um apart, since their bodies are on different nets (OUT1 and X). Every nfet outside the deep n-wells has a p-tap ring on VSS, and every pfet an n-tap ring on VDDI. Cc sits at the right, with its metal4 top plate on CZ.

Magic numbers the extracted devices and splits M6 into its twelve fingers, so the loop bench finds M6, MZ and Cc by model and nets and sums over their pieces. The inner nets are labelled in the layout so that an extraction that fails LVS still carries their names. Two planted faults act on the layout: Cc's bottom plate on OUT1, which LVS must catch, and MZ's gate on VDDI, which zero_pole_high must catch.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the six leaf cells (power, bias, erramp, core, ladder, corestart); `ladder.sch` is written by `ladder_sch.py` |
| `layout/` | the Magic script of the error amplifier's layout and the generator of its picture |
| `spice/matrim.spice` | the assembly |
| `benches/` | ngspice decks and the command benches run by signoff |
| `trim/`, `measure/` | the production trim and the measurements that the benches use |
| `model/` | the behavioural model: PNP law, resistor body law from the kit, VREF against code and temperature, model parts and noise |
| `records/` | the records made outside CI and their benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with the inputs they use in `tests/cases/` |
| `doc/` | the datasheet, the records, the crossings, the design review table, the notes on design failures, the curves and their script (`plots.py`), pictures of the error amplifier's schematic and layout, and a picture of the start-up cell's schematic |
