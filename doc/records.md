# Records

Made by `make records` on commit f4b876d, 2026-12-25. Each corner draws 400 model parts (seed 2026) from the nominal model that the model bench builds there, with the mismatch spread that the spread bench reads from 40 copies of the PNP unit and of every resistor geometry (two samples), and the amplifier's offset spread from 30 samples of its own offset bench. Each part is trimmed by the production trim at 27 C and judged at its corner's supply, with its box tempco over -40 to 105 C at the chosen code. The silicon columns put back the res_xhigh_po body's temperature law that ngspice drops. The transistor columns are 10 mismatch samples of the trim and tempco benches at the same corner.

| Corner | Source | Parts | Untrimmed sigma (mV) | Error after trim, worst (mV) | Tempco worst (ppm/C) | Tempco mean (ppm/C) | Yield |
|---|---|---|---|---|---|---|---|
| tt | model, ngspice law | 400 | 5.80 | 2.76 | 61.1 | 32.7 | 100.0 % |
| tt | model, silicon law | 400 | 5.80 | 2.75 | 59.9 | 32.3 | 100.0 % |
| tt | transistors, three supplies | 10 | 7.52 | 2.15 | 45.3 | 36.3 | 100 % |
| tt | amplifier offset, 30 samples | | sigma 0.484 mV (input) | | | | |
| ss_cold | model, ngspice law | 400 | 5.85 | 2.48 | 83.3 | 44.6 | 99.8 % |
| ss_cold | model, silicon law | 400 | 5.85 | 2.48 | 81.8 | 43.8 | 99.8 % |
| ss_cold | transistors, three supplies | 10 | 7.50 | 2.21 | 67.1 | 43.3 | 100 % |
| ss_cold | amplifier offset, 30 samples | | sigma 0.490 mV (input) | | | | |
| ff_hot | model, ngspice law | 400 | 5.83 | 2.29 | 62.9 | 34.0 | 100.0 % |
| ff_hot | model, silicon law | 400 | 5.83 | 2.29 | 63.1 | 34.0 | 100.0 % |
| ff_hot | transistors, three supplies | 10 | 7.62 | 2.62 | 64.8 | 39.5 | 100 % |
| ff_hot | amplifier offset, 30 samples | | sigma 0.483 mV (input) | | | | |

## Noise spectrum at tt

VREF noise density at code 16 from .noise of the whole macro (extracted amplifier), with the ladder's res_xhigh_po bodies added in power through their AC transimpedance to VREF.

| Frequency | .noise (uV/rtHz) | Ladder bodies (uV/rtHz) | Total (uV/rtHz) |
|---|---|---|---|
| 1 Hz | 29.444 | 0.273 | 29.445 |
| 10 Hz | 8.888 | 0.273 | 8.893 |
| 100 Hz | 2.755 | 0.273 | 2.768 |
| 1000 Hz | 0.932 | 0.273 | 0.971 |
| 10000 Hz | 0.465 | 0.273 | 0.539 |
| 100000 Hz | 0.399 | 0.269 | 0.481 |
| 1e+06 Hz | 0.448 | 0.132 | 0.467 |

## Failures

- 1 of 400 model parts at ss_cold (spice law) miss 4 mV after trim or 80 ppm/C (worst tempco 83.3 ppm/C)
- 1 of 400 model parts at ss_cold (silicon law) miss 4 mV after trim or 80 ppm/C (worst tempco 81.8 ppm/C)
