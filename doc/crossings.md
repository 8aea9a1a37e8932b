# Crossings

Run by `make crossings` on commit 20dc9a9, 2026-12-25. Each bench ran once through `signoff sim crossings/crossings.toml` at each crossing corner; the samples runs use seed 7. A row marked missed or not measured failed there.

| Bench | Corner | Samples | Figures | Rows missed or not measured |
|---|---|---|---|---|
| main | ss_hot_low | - | vref_settled=1.1901, va_settled=0.58359, idd_settled=-3.6581e-05, vref_v=1.1901, idd_ua=36.581 | none |
| wake | ss_hot_low | - | t_wake_us=1.2946..2.0238(sigma 0.261), vref_peak_v=1.5079..1.5518(sigma 0.0131) | wake_peak (missed: on the schematic: 1.54051 V (at most 1.26) at ss_hot_low); the run failed (exit 1) |
| loop | ss_hot_low | - | pm_deg=67.529..76.216(sigma 3.26), f_cross_hz=4.0208e+05..5.4755e+05(sigma 4.52e+04), rz_gm6_min=6.919..13.232(sigma 1.85), rz_gm6_max=7.135..13.847(sigma 1.96), zero_pole_min=0.5579..1.1724(sigma 0.173), zero_pole_max=0.58711..1.2172(sigma 0.178), start_margin_mv=50.146..69.011(sigma 5.65) | none |
| psrr | ss_hot_low | - | psrr_10k_db=36.429 | none |
| pd | ss_hot_low | - | idd_off=-2.3662e-11, vref_off=7.886e-11, ipd_na=0.023662 | none |
| ramp | ss_hot_low | - | vref_end=1.1901, va_end=0.58359, vref_v=1.1901 | none |
| trimsweep | ss_hot_low | - | vref_now=1.1269..1.2598, va_now=0.71537..0.72305, range_down_mv=68.635, range_up_mv=64.306, step_max_mv=4.303, step_min_mv=4.27, sweep_0=1.1269, sweep_1=1.1312, sweep_2=1.1355, sweep_3=1.1398, sweep_4=1.1441, sweep_5=1.1484, sweep_6=1.1526, sweep_7=1.1569, sweep_8=1.1612, sweep_9=1.1655, sweep_10=1.1698, sweep_11=1.1741, sweep_12=1.1784, sweep_13=1.1827, sweep_14=1.187, sweep_15=1.1912, sweep_16=1.1955, sweep_17=1.1998, sweep_18=1.2041, sweep_19=1.2084, sweep_20=1.2127, sweep_21=1.217, sweep_22=1.2212, sweep_23=1.2255 and 9 more | none |
| pulse | ss_hot_low | - | vref_before=1.1901, t_30ns_us=1.1392, t_100ns_us=1.096, t_300ns_us=1.0331, t_wake_us=1.1392 | none |
| main | ff_hot_low | - | vref_settled=1.1845, va_settled=0.58229, idd_settled=-3.0083e-05, vref_v=1.1845, idd_ua=30.083 | function_typical (missed: on the schematic: 1.184496 V (at least 1.19, at most 1.21) at ff_hot_low); the run failed (exit 1) |
| wake | ff_hot_low | - | t_wake_us=0.95447..2.7958(sigma 0.559), vref_peak_v=1.3563..1.553(sigma 0.0733) | wake_peak (missed: on the schematic: 1.45711 V (at most 1.26) at ff_hot_low); the run failed (exit 1) |
| loop | ff_hot_low | - | pm_deg=73.123..80.52(sigma 2.71), f_cross_hz=2.8535e+05..4.5037e+05(sigma 5.07e+04), rz_gm6_min=6.6493..12.827(sigma 1.81), rz_gm6_max=6.8712..13.461(sigma 1.93), zero_pole_min=0.57063..1.216(sigma 0.182), zero_pole_max=0.60321..1.2669(sigma 0.187), start_margin_mv=57.322..80.231(sigma 6.88) | none |
| psrr | ff_hot_low | - | psrr_10k_db=33.549 | none |
| pd | ff_hot_low | - | idd_off=-3.2671e-11, vref_off=4.2494e-11, ipd_na=0.032671 | none |
| ramp | ff_hot_low | - | vref_end=1.1845, va_end=0.58229, vref_v=1.1845 | none |
| trimsweep | ff_hot_low | - | vref_now=1.12..1.2513, va_now=0.71399..0.72164, range_down_mv=67.773, range_up_mv=63.613, step_max_mv=4.345, step_min_mv=4.128, sweep_0=1.12, sweep_1=1.1242, sweep_2=1.1284, sweep_3=1.1327, sweep_4=1.1369, sweep_5=1.1412, sweep_6=1.1454, sweep_7=1.1497, sweep_8=1.1539, sweep_9=1.1581, sweep_10=1.1623, sweep_11=1.1666, sweep_12=1.1708, sweep_13=1.1751, sweep_14=1.1793, sweep_15=1.1836, sweep_16=1.1877, sweep_17=1.192, sweep_18=1.1962, sweep_19=1.2005, sweep_20=1.2047, sweep_21=1.209, sweep_22=1.2132, sweep_23=1.2175 and 9 more | none |
| pulse | ff_hot_low | - | vref_before=1.1845, t_30ns_us=1.6082, t_100ns_us=1.4775, t_300ns_us=0.72675, t_wake_us=1.6082 | none |
| main | ss_cold_lowrc | - | vref_settled=1.1932, va_settled=0.82919, idd_settled=-3.222e-05, vref_v=1.1932, idd_ua=32.22 | none |
| wake | ss_cold_lowrc | - | t_wake_us=1.8015..2.3482(sigma 0.172), vref_peak_v=1.5598..1.5663(sigma 0.00202) | wake_peak (missed: on the schematic: 1.56252 V (at most 1.26) at ss_cold_lowrc); the run failed (exit 1) |
| loop | ss_cold_lowrc | - | pm_deg=54.377..70.77(sigma 5.92), f_cross_hz=5.3138e+05..8.603e+05(sigma 1.03e+05), rz_gm6_min=6.1675..16.09(sigma 2.93), rz_gm6_max=6.2951..16.768(sigma 3.09), zero_pole_min=0.54971..1.6469(sigma 0.307), zero_pole_max=0.58..1.7039(sigma 0.314), start_margin_mv=23.522..39.541(sigma 4.73) | phase_margin_samples (missed: on the schematic: 54.3774 deg (at least 55) at ss_cold_lowrc sample 3; 10 values from 54.377 to 70.77, 1 outside); the run failed (exit 1) |
| psrr | ss_cold_lowrc | - | psrr_10k_db=32.428 | none |
| pd | ss_cold_lowrc | - | idd_off=-2.3662e-11, vref_off=7.8844e-11, ipd_na=0.023662 | none |
| ramp | ss_cold_lowrc | - | vref_end=1.1932, va_end=0.82919, vref_v=1.1932 | none |
| trimsweep | ss_cold_lowrc | - | vref_now=1.128..1.2615, va_now=0.71522..0.72292, range_down_mv=68.885, range_up_mv=64.598, step_max_mv=4.322, step_min_mv=4.29, sweep_0=1.128, sweep_1=1.1323, sweep_2=1.1366, sweep_3=1.1409, sweep_4=1.1453, sweep_5=1.1496, sweep_6=1.1539, sweep_7=1.1582, sweep_8=1.1625, sweep_9=1.1668, sweep_10=1.1711, sweep_11=1.1754, sweep_12=1.1797, sweep_13=1.184, sweep_14=1.1883, sweep_15=1.1926, sweep_16=1.1969, sweep_17=1.2012, sweep_18=1.2055, sweep_19=1.2098, sweep_20=1.2141, sweep_21=1.2184, sweep_22=1.2227, sweep_23=1.227 and 9 more | none |
| pulse | ss_cold_lowrc | - | vref_before=1.1932, t_30ns_us=2.6753, t_100ns_us=1.9748, t_300ns_us=1.3058, t_wake_us=2.6753 | none |
| main | ff_hot_highrc | - | vref_settled=1.1842, va_settled=0.58272, idd_settled=-2.6887e-05, vref_v=1.1842, idd_ua=26.887 | function_typical (missed: on the schematic: 1.184247 V (at least 1.19, at most 1.21) at ff_hot_highrc); the run failed (exit 1) |
| wake | ff_hot_highrc | - | t_wake_us=1.6724..2.8695(sigma 0.412), vref_peak_v=1.5776..1.8812(sigma 0.103) | wake_peak (missed: on the schematic: 1.67496 V (at most 1.26) at ff_hot_highrc); the run failed (exit 1) |
| loop | ff_hot_highrc | - | pm_deg=77.213..86.16(sigma 2.84), f_cross_hz=2.3779e+05..3.8241e+05(sigma 4.41e+04), rz_gm6_min=8.1307..15.726(sigma 2.21), rz_gm6_max=8.3878..16.423(sigma 2.34), zero_pole_min=0.39957..0.83847(sigma 0.123), zero_pole_max=0.41974..0.87044(sigma 0.127), start_margin_mv=54.718..77.531(sigma 6.86) | zero_pole_low (missed: on the schematic: 0.633806 (at least 0.7) at ff_hot_highrc); the run failed (exit 1) |
| psrr | ff_hot_highrc | - | psrr_10k_db=31.994 | none |
| pd | ff_hot_highrc | - | idd_off=-3.2671e-11, vref_off=4.2498e-11, ipd_na=0.032671 | none |
| ramp | ff_hot_highrc | - | vref_end=1.1843, va_end=0.58272, vref_v=1.1843 | none |
| trimsweep | ff_hot_highrc | - | vref_now=1.1204..1.2516, va_now=0.71437..0.72202, range_down_mv=67.433, range_up_mv=63.841, step_max_mv=4.623, step_min_mv=3.838, sweep_0=1.1204, sweep_1=1.1245, sweep_2=1.1287, sweep_3=1.133, sweep_4=1.1371, sweep_5=1.1415, sweep_6=1.1457, sweep_7=1.15, sweep_8=1.154, sweep_9=1.1585, sweep_10=1.1626, sweep_11=1.167, sweep_12=1.1709, sweep_13=1.1755, sweep_14=1.1795, sweep_15=1.1839, sweep_16=1.1878, sweep_17=1.1924, sweep_18=1.1964, sweep_19=1.2008, sweep_20=1.2048, sweep_21=1.2093, sweep_22=1.2134, sweep_23=1.2178 and 9 more | trim_prediction (missed: on the schematic: 0.52201 mV (at most 0.5) at ff_hot_highrc temp=27); the run failed (exit 1) |
| pulse | ff_hot_highrc | - | vref_before=1.1842, t_30ns_us=1.365, t_100ns_us=0.53565, t_300ns_us=1.5052, t_wake_us=1.5052 | none |
| main | sf | - | vref_settled=1.1932, va_settled=0.71714, idd_settled=-2.7399e-05, vref_v=1.1932, idd_ua=27.399 | none |
| wake | sf | - | t_wake_us=1.349..2.9955(sigma 0.581), vref_peak_v=1.5069..1.7423(sigma 0.0879) | wake_peak (missed: on the schematic: 1.64685 V (at most 1.26) at sf); the run failed (exit 1) |
| loop | sf | - | pm_deg=72.446..82.671(sigma 3.65), f_cross_hz=3.2429e+05..5.5576e+05(sigma 7.24e+04), rz_gm6_min=6.6632..14.978(sigma 2.44), rz_gm6_max=6.8193..15.576(sigma 2.56), zero_pole_min=0.49022..1.234(sigma 0.209), zero_pole_max=0.51271..1.2712(sigma 0.213), start_margin_mv=45.212..68.435(sigma 6.92) | none |
| psrr | sf | - | psrr_10k_db=35.332 | none |
| pd | sf | - | idd_off=-3.7271e-11, vref_off=7.1552e-11, ipd_na=0.037271 | none |
| ramp | sf | - | vref_end=1.1932, va_end=0.71714, vref_v=1.1932 | none |
| trimsweep | sf | - | vref_now=1.1247..1.2575, va_now=0.71293..0.72058, range_down_mv=68.537, range_up_mv=64.281, step_max_mv=4.351, step_min_mv=4.217, sweep_0=1.1247, sweep_1=1.1289, sweep_2=1.1332, sweep_3=1.1375, sweep_4=1.1418, sweep_5=1.1461, sweep_6=1.1504, sweep_7=1.1547, sweep_8=1.1589, sweep_9=1.1632, sweep_10=1.1675, sweep_11=1.1718, sweep_12=1.1761, sweep_13=1.1804, sweep_14=1.1846, sweep_15=1.1889, sweep_16=1.1932, sweep_17=1.1975, sweep_18=1.2018, sweep_19=1.2061, sweep_20=1.2103, sweep_21=1.2146, sweep_22=1.2189, sweep_23=1.2232 and 9 more | none |
| pulse | sf | - | vref_before=1.1932, t_30ns_us=1.527, t_100ns_us=1.3153, t_300ns_us=1.2012, t_wake_us=1.527 | none |
| main | fs | - | vref_settled=1.1902, va_settled=0.71952, idd_settled=-3.0271e-05, vref_v=1.1902, idd_ua=30.271 | none |
| wake | fs | - | t_wake_us=1.3668..2.8456(sigma 0.529), vref_peak_v=1.6489..1.7491(sigma 0.0337) | wake_peak (missed: on the schematic: 1.73054 V (at most 1.26) at fs); the run failed (exit 1) |
| loop | fs | - | pm_deg=70.642..82.406(sigma 3.93), f_cross_hz=3.711e+05..5.95e+05(sigma 6.88e+04), rz_gm6_min=7.6833..17.025(sigma 2.73), rz_gm6_max=7.8957..17.751(sigma 2.87), zero_pole_min=0.42758..1.0442(sigma 0.173), zero_pole_max=0.44818..1.0796(sigma 0.177), start_margin_mv=29.94..46.889(sigma 5.06) | none |
| psrr | fs | - | psrr_10k_db=36.432 | none |
| pd | fs | - | idd_off=-2.2615e-11, vref_off=8.4873e-11, ipd_na=0.022615 | none |
| ramp | fs | - | vref_end=1.1902, va_end=0.71952, vref_v=1.1902 | none |
| trimsweep | fs | - | vref_now=1.1221..1.254, va_now=0.71529..0.72298, range_down_mv=68.075, range_up_mv=63.799, step_max_mv=4.281, step_min_mv=4.226, sweep_0=1.1221, sweep_1=1.1264, sweep_2=1.1306, sweep_3=1.1349, sweep_4=1.1392, sweep_5=1.1434, sweep_6=1.1477, sweep_7=1.152, sweep_8=1.1562, sweep_9=1.1605, sweep_10=1.1647, sweep_11=1.169, sweep_12=1.1732, sweep_13=1.1775, sweep_14=1.1817, sweep_15=1.186, sweep_16=1.1902, sweep_17=1.1945, sweep_18=1.1987, sweep_19=1.203, sweep_20=1.2072, sweep_21=1.2115, sweep_22=1.2157, sweep_23=1.22 and 9 more | none |
| pulse | fs | - | vref_before=1.1902, t_30ns_us=1.2937, t_100ns_us=1.1168, t_300ns_us=1.229, t_wake_us=1.2937 | none |
| ramp_slow | ff_hot | - | vref_end=1.7562, va_end=0.60482, vref_v=1.7562 | none |
| wake | ss_cold | 30 | t_wake_us=2.0131..4.0319(sigma 0.658), vref_peak_v=1.5513..1.5758(sigma 0.00499) | wake_peak (missed: on the schematic: 1.57282 V (at most 1.26) at ss_cold); wake_up_samples (missed: on the schematic: 4.03185 us (at most 4) at ss_cold sample 70022; 30 values from 2.0131 to 4.0319, 3 outside); the run failed (exit 1) |
| loop | ss_cold | 30 | pm_deg=63.419..79.101(sigma 3.91), f_cross_hz=3.1514e+05..5.3918e+05(sigma 5.41e+04), rz_gm6_min=6.1586..15.275(sigma 2.13), rz_gm6_max=6.2499..15.824(sigma 2.24), zero_pole_min=0.43224..1.2243(sigma 0.214), zero_pole_max=0.45186..1.258(sigma 0.218), start_margin_mv=20.685..36.996(sigma 3.94) | none |

12 of 51 runs missed a row or failed.
