# Matrim bandgap reference: datasheet

Matrim is a 1.2 V bandgap voltage reference for SKY130, delivered as a hard macro. Its output is trimmed at test to 1.2 V within ±4 mV by a static 5-bit code, and it wakes from power-down to within 0.1 % of its final value in under 4 us into 10 pF. It is meant for duty-cycled sensor and converter chips that switch their reference off between conversions, and it drives a 10 pF converter or comparator input directly.

The error amplifier's output is the reference. It drives two resistor branches into pnp_05v5 units in a 1:8 ratio (three units against 24), and it holds the trim tap of branch B at the emitter voltage VA of branch A. VREF is then VBE1 plus G times dVBE, where the trim code sets G. The amplifier is a two-stage Miller op-amp with a low-threshold NMOS input pair. Its right-half-plane zero is moved onto the output pole by a triode NMOS whose gate comes from a replica of the output device, so that the zero tracks the output stage over process, supply and temperature.

```
             VDD            PD             TRIM[4:0]
              |              |                 |
        +-----+--------------+----+            |
        | power: PMOS header,     |            |
        | PD inverter, VREF       |            |
        | pull-down               |            |
        +-----+-------------------+            |
              | VDDI                           |
     +--------+---------+------------------+   |
     |                  |                  |   |
 +---+----+  NBIAS  +---+-------+  START   |   |
 |  bias  +-------->| corestart +------+   |   |
 | beta   |  PBIAS  +-----^-----+      |   |   |
 | mult.  +-------+       | VA         v   |   |
 +--------+       |  +----+------------+---+-+ |
                  +->| erramp: lvt pair, M6, | |
                     | Cc + MZ, MZ replica   +-+--------------> VREF
                     +---^-----------^-------+ |         |
                    INP  | VA    INM | TAP     |       10 pF
                     +---+--------+  |  +------+------+ (external)
                     | core: RA,  |  +--+ ladder: 32  |
                     | RT, RS, RB,+-----+ taps across |
                     | RP, Q1 (3),| STOP| RS, lvt     |
                     | Q2 (24)    | SBOT| switch tree |
                     +------------+     +-------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and PNP collectors |
| PD | input | power-down, active high, CMOS levels from VDD |
| TRIM4 to TRIM0 | input | trim code, TRIM4 the MSB, static; code 16 is the untrimmed centre and a higher code gives a higher VREF |
| VREF | output | 1.2 V into 10 pF, pulled to 0 V in power-down |

Matrim has no logic. The trim code is five static pins that the integrating chip drives from its own fuses or registers, so the macro has no clock, no state and no digital bench.

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply VDD | 1.62 | 1.98 | V |
| Temperature | -40 | 105 | C |
| Load on VREF | | 10 | pF, capacitive, no DC load |
| PD and TRIM input levels | VSS | VDD | |

VREF carries no DC load in every figure below. A resistive load adds to the branch currents that M6 supplies, and a load above 10 pF moves the output pole down and costs phase margin.

## Electrical characteristics

Every figure comes from one `signoff run signoff/matrim.toml` on commit 1744a0a, over the three corners of the specification (tt: 27 C, 1.8 V; ss_cold: ss, -40 C, 1.62 V, high resistors and capacitors; ff_hot: ff, 105 C, 1.98 V, low resistors and capacitors) and three project corners (ss_cold_lowrc: ss, -40 C, 1.62 V, low resistors and capacitors; sf and fs at 27 C, 1.8 V). Typical is the tt figure. The last two rows come from other runs, named in them. The error amplifier is simulated from Magic's extraction of its layout (capacitance only), and the other five blocks from their schematics. "Samples" are fixed-seed mismatch samples.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| VREF, untrimmed | code 16, tt | | 1.1937 V | | 1.19 to 1.21 V | schematic, extracted amplifier |
| VREF, untrimmed | code 16, six corners | 1.1872 V | 1.1937 V | 1.1950 V | 1.15 to 1.25 V | schematic, extracted amplifier |
| VREF error after trim | 27 C, 1.62 to 1.98 V, 3 corners, 10 samples each | 0.06 mV | | 2.38 mV | at most 4 mV | schematic, extracted amplifier |
| Tempco after trim, box method | -40 to 105 C, 3 corners, 10 samples each | 26.1 ppm/C | 34.3 ppm/C | 60.1 ppm/C | at most 80 ppm/C | schematic, extracted amplifier |
| Trim range down | code 16 to 0, 27 C | 67.4 mV | 67.7 mV | 68.2 mV | at least 62 mV | schematic, extracted amplifier |
| Trim range up | code 16 to 31, 27 C | 63.3 mV | 63.5 mV | 63.9 mV | at least 62 mV | schematic, extracted amplifier |
| Trim step | 27 C, every pair of neighbouring codes | 4.13 mV | | 4.35 mV | 3 to 5 mV | schematic, extracted amplifier |
| Supply current | tt, settled | | 32.4 uA | | at most 40 uA | schematic, extracted amplifier |
| Power-down current | 105 C, 1.98 V, PD high | 0.023 nA | 0.027 nA | 0.037 nA | at most 300 nA | schematic, extracted amplifier |
| Wake-up to 0.1 % | PD falling edge, 10 pF | 1.86 us | 2.50 us | 2.97 us | at most 4 us | schematic, extracted amplifier |
| Wake-up to 0.1 %, samples | ss_cold and ss_cold_lowrc, 10 samples each | 1.88 us | | 3.69 us | at most 4 us | schematic, extracted amplifier |
| Wake-up after a PD pulse | pulses of 30, 100 and 300 ns from the running state, the slowest | 1.80 us | 2.31 us | 3.19 us | at most 4 us | schematic, extracted amplifier |
| Wake-up after a PD toggle | 50 ns of PD high 0.15 us after a release, inside the wake window | 1.94 us | 2.80 us | 3.01 us | at most 4 us | schematic, extracted amplifier |
| Highest VREF after PD release | 10 pF | 1.187 V | 1.194 V | 1.202 V | at most 1.26 V | schematic, extracted amplifier |
| Highest VREF after PD release, samples | ss_cold and ss_cold_lowrc, 10 samples each | 1.183 V | | 1.240 V | at most 1.26 V | schematic, extracted amplifier |
| Highest VREF after a PD pulse or toggle | the pulses and the toggle above | 1.187 V | 1.194 V | 1.209 V | at most 1.26 V | schematic, extracted amplifier |
| START falls after PD release | wake bench, 10 pF | 1 | 1 | 1 | exactly 1 | schematic, extracted amplifier |
| VREF after a 100 us supply ramp | code 16, PD low | 1.1872 V | 1.1937 V | 1.1950 V | 1.15 to 1.25 V | schematic, extracted amplifier |
| VREF after a supply dip | to 0 V and to 0.9 V from the running state | 1.1872 V | 1.1937 V | 1.1950 V | 1.15 to 1.25 V | schematic, extracted amplifier |
| Phase margin | codes 0, 16 and 31, 10 pF | 65.8 deg | 76.3 deg | 76.8 deg | at least 55 deg | schematic, extracted amplifier |
| Phase margin, samples | ss_cold and ss_cold_lowrc, 10 samples each | 62.1 deg | | 78.9 deg | at least 55 deg | schematic, extracted amplifier |
| Loop crossover | ss_cold_lowrc, at the code of the smallest margin | | 0.62 MHz | | | schematic, extracted amplifier |
| Nulling zero over output pole | codes 0, 16 and 31 | 0.84 | 0.91 to 0.95 | 1.27 | 0.7 to 1.3 | schematic, extracted amplifier |
| PSRR | 10 kHz, 10 pF | 33.0 dB | 35.6 dB | 36.3 dB | at least 30 dB | schematic, extracted amplifier |
| Output noise density | 1 kHz, tt, code 16 | | 0.962 uV/rtHz | | at most 1 uV/rtHz (stretch) | schematic, extracted amplifier, ladder bodies added |
| Model against transistors | VREF at the trimmed code, tt | | 0.013 mV | | at most 1 mV | model against the schematic with the extracted amplifier |
| Trim prediction | every code against the transistor sweep, 27 C | 0.05 mV | 0.16 mV | 0.29 mV | at most 0.5 mV | the trim's model against the schematic with the extracted amplifier |
| Trim of far parts | parts about 40 mV off centre | 0.36 mV | 2.17 mV | 2.17 mV | at most 4 mV | schematic, extracted amplifier |
| Amplifier input offset | amplifier alone, 30 samples, 1 sigma | | 0.47 mV | | at most 0.5 mV | extracted amplifier (`signoff run signoff/erramp.toml --release` on 4a1fc95) |
| Amplifier input offset, 200 samples | amplifier alone, tt, 1 sigma | | 0.57 mV | | at most 0.5 mV, **not met** | extracted amplifier (`signoff sim signoff/erramp.toml offset --corner tt --samples 200` on 1744a0a); 0.48 mV on the schematic |

The noise figure adds the thermal noise of the ladder's res_xhigh_po bodies to the .noise figure, because the kit's body is a behavioural resistor that ngspice leaves silent: 0.922 uV/rtHz from .noise and 0.273 uV/rtHz from the bodies, added in power. Of the .noise figure, the PNPs give 0.789, the input pair 0.389, the mirror 0.179 and the core resistors 0.143 uV/rtHz (noise bench, same run).

The power-down current comes from the kit's device models, which do not model the header's n-well to substrate diode, so it is a lower bound.

VREF rises without overshoot at five of the six corners and peaks at 1.202 V at ss_cold_lowrc, where the capacitors are low and the ramp is fastest; on ten samples there the peak is 1.240 V at most. At release VREF is coupled up by about 0.1 V for a few tens of nanoseconds, and by 0.5 V at ff_hot (`wake.png`), while the header restores the internal supply. A converter should still not sample VREF before the wake-up time above.

The amplifier's input offset meets its 0.5 mV budget on the 30 samples of its row, but on 200 samples it reads 0.57 mV (1 sigma) on the extracted amplifier. Its offset is part of the untrimmed spread, which the trim removes at 27 C, so the trimmed error and tempco rows above hold; the open figure is listed in `signoff/pending`.

## Records beyond CI

These come from the model and from longer runs outside CI, all from one `make records` on commit f4b876d (`doc/records.md`).

| Parameter | Conditions | Figure | Source |
|---|---|---|---|
| Untrimmed spread | code 16, 1 sigma | 5.8 mV (model, 400 parts a corner), 7.5 mV (10 samples, tt) | model; schematic with the extracted amplifier |
| Trim yield, error and tempco | 400 model parts a corner, tt, ss_cold, ff_hot | error after trim 2.8 mV at worst; every part within 80 ppm/C at tt and ff_hot, 399 of 400 at ss_cold (83.3 ppm/C at worst) | model |
| Silicon tempco estimate | the ladder body's tc1 = -2.47e-3/C that ngspice drops, put back | within 1.5 ppm/C of the ngspice figure | model |
| Noise spectrum | 1 Hz to 1 MHz, tt | see the curve below | schematic, extracted amplifier |

## Curves

VREF against temperature after trim, ten samples at each of tt, ss_cold and ff_hot:

![VREF against temperature](vref_temperature.png)

VREF against trim code at 27 C, at every corner:

![VREF against trim code](vref_code.png)

Wake-up from PD release at every corner:

![Wake-up](wake.png)

Loop gain and phase at the corner and code with the smallest margin:

![Loop gain](loop.png)

PSRR against frequency at every corner:

![PSRR](psrr.png)

Output noise density at tt, code 16:

![Noise](noise.png)

The curves are drawn by `make plots` from the folders of the signoff run on 1744a0a (schematic with the extracted amplifier) and, for the noise, of `make records` on f4b876d, which was before the wake and bias changes of 1744a0a.

## Trim procedure

The trim is applied once, at test, at 27 C and 1.8 V.

1. Drive code 16 (TRIM4 high, the others low), release PD and wait at least 10 us.
2. Measure VREF with an accuracy of 0.1 mV or better.
3. Run `python3 -m trim choose --vref V`, where V is the reading in volts. It prints the code to program and the predicted error at that code.
4. Program the code into the chip's fuses or registers that drive TRIM4 to TRIM0.

The procedure reads the resistor values and the PNP unit counts of the core and ladder netlists, fits the amplifier offset that puts its model of the core on the measurement, solves the core at every code with that offset and with the amplifier's DC gain, and picks the code nearest 1.2 V. It needs no simulator, so it can run on the tester for every part. It refuses a missing or implausible reading (outside 1.0 to 1.4 V) and a part whose predicted error at the chosen code exceeds half the largest step plus 0.5 mV, with an error and a non-zero exit. Such a part cannot be trimmed and must be rejected. `python3 -m trim table` prints the nominal VREF and step of every code.

## Power-down and wake-up

With PD high, the header opens VDDI from VDD, the bias lines are pulled to their off rails and VREF is pulled to VSS. When PD falls, the header restores VDDI and the beta multiplier starts through its level-sensitive injector. The wake-up then runs in three steps, each started by the core's own state:

1. A wake window opens at release. A copy of the bias current charges a MOS capacitor (WRAMP), which passes an inverter's threshold 0.1 to 0.3 us after release (wake bench transients with the inner nodes saved, schematic cells with the extracted amplifier, at ss_cold, ss_cold_lowrc and ff, 105 C, 1.98 V with high passives, work after 65b9d52). Two inverters give the window at full swing (WAKE). While WAKE is low, START is held high, the amplifier holds OUT1 at VDDI (MPRE) and its START pull-down is off (MWK), so M6 stays off while the bias lines and the start-up comparator's reference come up.
2. When the window closes, START pulls OUT1 down through a 3 uA sink, and M6 ramps VREF at about 1.6 V/us. MZ's gate is lifted for this ramp, so Cc holds OUT1, and a 1.3 pF capacitor couples the ramp into the tap so that the tap does not lag VA; 1.75 pF on VA matches VA's lag to the tap's. START falls once VA passes the comparator's reference, and the loop takes over.
3. About 0.7 us after START falls (at tt) the speed-up capacitor is switched out, and the loop's small-signal design is the one in the table.

Each step is reset by PD, so a PD pulse of any length, from the running state or inside the window, starts the sequence again from step 1. The pulse bench checks pulses of 30, 100 and 300 ns from the running state and a 50 ns pulse 0.15 us after a release. The same sequence runs after a supply ramp from 0 V and after a supply dip from the running state, with PD low throughout.

## What is not covered

- Only the error amplifier is drawn. The bias, core, ladder, start-up and power cells are schematics simulated with the kit's devices, so their wiring capacitance and the PNP array's common-centroid layout are not yet in any figure.
- The amplifier's input offset on 200 samples (0.57 mV against 0.5 mV) is open, with its attempts in `doc/failures.md`: the pair sets most of it, and a larger pair loads the tap and costs phase margin at ss_cold_lowrc.
- Noise comes from .noise, which is exact for this unclocked circuit. The ladder bodies' thermal noise is added from AC transimpedances, and no transient noise run was made.
- One crossing of the ranges misses two rows outside CI (`doc/crossings.md`): at ff, 105 C, 1.98 V with high resistors and capacitors the trim prediction is 0.68 mV against 0.5 mV (from an earlier run, as the pending list says), and wake-up takes up to 4.22 us on two of ten samples (3.63 us nominal). Both are listed in `signoff/pending`.
- The macro has no logic, so there is no logic bench, flow or timing.
