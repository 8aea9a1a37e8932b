# Crossings

Run by `make crossings` on commit 7bd04cf, 2026-12-25. Each bench ran once through `signoff sim crossings/crossings.toml` at each crossing corner; the samples runs use seed 7. A row marked missed or not measured failed there.

| Bench | Corner | Samples | Figures | Rows missed or not measured |
|---|---|---|---|---|
| main | ss_hot_low | - | vref_settled=1.2003, va_settled=0.58414, idd_settled=-3.7854e-05, vref_v=1.2003, idd_ua=37.854 | none |
| wake | ss_hot_low | - | t_wake_us=1.2683..1.7943(sigma 0.181), vref_peak_v=1.4968..1.5467(sigma 0.0179) | wake_peak (missed: on the schematic: 1.52993 V (at most 1.26) at ss_hot_low); the run failed (exit 1) |
| loop | ss_hot_low | - | pm_deg=66.835..75.052(sigma 2.64), f_cross_hz=4.0154e+05..5.3923e+05(sigma 4.41e+04), rz_gm6_min=6.9919..10.176(sigma 1.18), rz_gm6_max=7.243..10.605(sigma 1.25), zero_pole_min=0.74898..1.1549(sigma 0.154), zero_pole_max=0.78557..1.2057(sigma 0.158), start_margin_mv=50.481..69.163(sigma 5.62) | none |
| psrr | ss_hot_low | - | psrr_10k_db=36.567 | none |
| pd | ss_hot_low | - | idd_off=-2.3656e-11, vref_off=8.7054e-11, ipd_na=0.023656 | none |
| ramp | ss_hot_low | - | vref_end=1.2003, va_end=0.58414, vref_v=1.2003 | none |
| trimsweep | ss_hot_low | - | vref_now=1.1349..1.2696, va_now=0.7159..0.72354, range_down_mv=69.542, range_up_mv=65.187, step_max_mv=4.359, step_min_mv=4.33, sweep_0=1.1349, sweep_1=1.1393, sweep_2=1.1436, sweep_3=1.148, sweep_4=1.1523, sweep_5=1.1566, sweep_6=1.161, sweep_7=1.1654, sweep_8=1.1697, sweep_9=1.174, sweep_10=1.1784, sweep_11=1.1827, sweep_12=1.1871, sweep_13=1.1914, sweep_14=1.1958, sweep_15=1.2001, sweep_16=1.2045, sweep_17=1.2088, sweep_18=1.2131, sweep_19=1.2175, sweep_20=1.2218, sweep_21=1.2262, sweep_22=1.2305, sweep_23=1.2349 and 9 more | none |
| pulse | ss_hot_low | - | vref_before=1.2003, t_30ns_us=1.1166, t_100ns_us=1.0353, t_300ns_us=0.71033, t_wake_us=1.1166 | none |
| main | ff_hot_low | - | vref_settled=1.1931, va_settled=0.58276, idd_settled=-3.1054e-05, vref_v=1.1931, idd_ua=31.054 | none |
| wake | ff_hot_low | - | t_wake_us=1.1903..2.4533(sigma 0.438), vref_peak_v=1.3336..1.5265(sigma 0.0777) | wake_peak (missed: on the schematic: 1.40801 V (at most 1.26) at ff_hot_low); the run failed (exit 1) |
| loop | ff_hot_low | - | pm_deg=72.752..79.567(sigma 2.14), f_cross_hz=2.8629e+05..4.4596e+05(sigma 5.04e+04), rz_gm6_min=6.7366..9.8658(sigma 1.16), rz_gm6_max=6.993..10.308(sigma 1.23), zero_pole_min=0.7673..1.1948(sigma 0.162), zero_pole_max=0.80797..1.2517(sigma 0.167), start_margin_mv=57.552..80.294(sigma 6.86) | none |
| psrr | ff_hot_low | - | psrr_10k_db=33.595 | none |
| pd | ff_hot_low | - | idd_off=-3.2671e-11, vref_off=4.3056e-11, ipd_na=0.032671 | none |
| ramp | ff_hot_low | - | vref_end=1.1931, va_end=0.58276, vref_v=1.1931 | none |
| trimsweep | ff_hot_low | - | vref_now=1.1263..1.259, va_now=0.7144..0.72203, range_down_mv=68.45, range_up_mv=64.275, step_max_mv=4.395, step_min_mv=4.165, sweep_0=1.1263, sweep_1=1.1305, sweep_2=1.1348, sweep_3=1.1391, sweep_4=1.1434, sweep_5=1.1477, sweep_6=1.152, sweep_7=1.1563, sweep_8=1.1605, sweep_9=1.1648, sweep_10=1.1691, sweep_11=1.1734, sweep_12=1.1776, sweep_13=1.182, sweep_14=1.1862, sweep_15=1.1905, sweep_16=1.1947, sweep_17=1.1991, sweep_18=1.2033, sweep_19=1.2076, sweep_20=1.2118, sweep_21=1.2162, sweep_22=1.2204, sweep_23=1.2248 and 9 more | none |
| pulse | ff_hot_low | - | vref_before=1.1931, t_30ns_us=1.609, t_100ns_us=1.4702, t_300ns_us=0.78532, t_wake_us=1.609 | none |
| main | ss_cold_lowrc | - | vref_settled=1.2035, va_settled=0.82981, idd_settled=-3.361e-05, vref_v=1.2035, idd_ua=33.61 | none |
| wake | ss_cold_lowrc | - | t_wake_us=1.4908..4.0262(sigma 0.745), vref_peak_v=1.5517..1.5626(sigma 0.00388) | wake_peak (missed: on the schematic: 1.55868 V (at most 1.26) at ss_cold_lowrc); wake_up_samples (missed: on the schematic: 4.0262 us (at most 4) at ss_cold_lowrc sample 3; 10 values from 1.4908 to 4.0262, 1 outside); the run failed (exit 1) |
| loop | ss_cold_lowrc | - | 1 of 10 runs failed: the command of bench loop exited with 1: bench error: T has phase -175.0 deg at the first frequency; positive feedback or a sign error; see build/crossings/loop-ss_cold_lowrc/spec/loop/ss_cold_lowrc_sample_3/command.log | phase_margin_samples (not measured: 1 of 10 runs gave no value: at ss_cold_lowrc sample 3, the command of bench loop exited with 1: bench error: T has phase -175.0 deg at the first frequency; positive feedback or a sign error; see build/crossings/loop-ss_cold_lowrc/spec/loop/ss_cold_lowrc_sample_3/command.log); the run failed (exit 1) |
| psrr | ss_cold_lowrc | - | psrr_10k_db=32.898 | none |
| pd | ss_cold_lowrc | - | idd_off=-2.3656e-11, vref_off=8.7033e-11, ipd_na=0.023656 | none |
| ramp | ss_cold_lowrc | - | vref_end=1.2035, va_end=0.82981, vref_v=1.2035 | none |
| trimsweep | ss_cold_lowrc | - | vref_now=1.137..1.2726, va_now=0.71581..0.72348, range_down_mv=69.937, range_up_mv=65.629, step_max_mv=4.384, step_min_mv=4.357, sweep_0=1.137, sweep_1=1.1414, sweep_2=1.1457, sweep_3=1.1501, sweep_4=1.1545, sweep_5=1.1589, sweep_6=1.1632, sweep_7=1.1676, sweep_8=1.172, sweep_9=1.1763, sweep_10=1.1807, sweep_11=1.1851, sweep_12=1.1894, sweep_13=1.1938, sweep_14=1.1982, sweep_15=1.2026, sweep_16=1.2069, sweep_17=1.2113, sweep_18=1.2157, sweep_19=1.22, sweep_20=1.2244, sweep_21=1.2288, sweep_22=1.2332, sweep_23=1.2375 and 9 more | none |
| pulse | ss_cold_lowrc | - | vref_before=1.2035, t_30ns_us=1.4808, t_100ns_us=1.2765, t_300ns_us=1.325, t_wake_us=1.4808 | none |
| main | ff_hot_highrc | - | vref_settled=1.1923, va_settled=0.58316, idd_settled=-2.7753e-05, vref_v=1.1923, idd_ua=27.753 | none |
| wake | ff_hot_highrc | - | t_wake_us=1.8567..3.0517(sigma 0.356), vref_peak_v=1.5792..1.7916(sigma 0.0803) | wake_peak (missed: on the schematic: 1.64772 V (at most 1.26) at ff_hot_highrc); the run failed (exit 1) |
| loop | ff_hot_highrc | - | pm_deg=77.12..83.773(sigma 2.13), f_cross_hz=2.3772e+05..3.7677e+05(sigma 4.37e+04), rz_gm6_min=8.3079..12.031(sigma 1.4), rz_gm6_max=8.6033..12.518(sigma 1.48), zero_pole_min=0.53773..0.81686(sigma 0.108), zero_pole_max=0.56292..0.85182(sigma 0.111), start_margin_mv=54.914..77.555(sigma 6.84) | none |
| psrr | ff_hot_highrc | - | psrr_10k_db=32 | none |
| pd | ff_hot_highrc | - | idd_off=-3.2671e-11, vref_off=4.306e-11, ipd_na=0.032671 | none |
| ramp | ff_hot_highrc | - | vref_end=1.1923, va_end=0.58316, vref_v=1.1923 | none |
| trimsweep | ff_hot_highrc | - | vref_now=1.1262..1.2587, va_now=0.71476..0.72237, range_down_mv=68.071, range_up_mv=64.442, step_max_mv=4.662, step_min_mv=3.88, sweep_0=1.1262, sweep_1=1.1304, sweep_2=1.1346, sweep_3=1.139, sweep_4=1.1431, sweep_5=1.1476, sweep_6=1.1517, sweep_7=1.1562, sweep_8=1.1602, sweep_9=1.1647, sweep_10=1.1688, sweep_11=1.1733, sweep_12=1.1773, sweep_13=1.1818, sweep_14=1.1859, sweep_15=1.1904, sweep_16=1.1943, sweep_17=1.1989, sweep_18=1.203, sweep_19=1.2074, sweep_20=1.2114, sweep_21=1.216, sweep_22=1.2201, sweep_23=1.2246 and 9 more | trim_prediction (missed: on the schematic: 0.515695 mV (at most 0.5) at ff_hot_highrc temp=27); the run failed (exit 1) |
| pulse | ff_hot_highrc | - | vref_before=1.1923, t_30ns_us=0.90072, t_100ns_us=1.5351, t_300ns_us=1.9344, t_wake_us=1.9344 | none |
| main | sf | - | vref_settled=1.2007, va_settled=0.71756, idd_settled=-2.838e-05, vref_v=1.2007, idd_ua=28.38 | none |
| wake | sf | - | t_wake_us=1.1257..2.5122(sigma 0.47), vref_peak_v=1.4649..1.7172(sigma 0.1) | wake_peak (missed: on the schematic: 1.5627 V (at most 1.26) at sf); the run failed (exit 1) |
| loop | sf | - | pm_deg=70.785..80.166(sigma 2.95), f_cross_hz=3.2474e+05..5.4858e+05(sigma 7.21e+04), rz_gm6_min=6.9176..10.985(sigma 1.53), rz_gm6_max=7.1083..11.351(sigma 1.61), zero_pole_min=0.69283..1.1782(sigma 0.187), zero_pole_max=0.72046..1.2196(sigma 0.191), start_margin_mv=45.444..68.383(sigma 6.88) | none |
| psrr | sf | - | psrr_10k_db=35.473 | none |
| pd | sf | - | idd_off=-3.7262e-11, vref_off=8.1652e-11, ipd_na=0.037262 | none |
| ramp | sf | - | vref_end=1.2008, va_end=0.71756, vref_v=1.2008 | none |
| trimsweep | sf | - | vref_now=1.1314..1.2657, va_now=0.71338..0.72099, range_down_mv=69.284, range_up_mv=64.994, step_max_mv=4.397, step_min_mv=4.266, sweep_0=1.1314, sweep_1=1.1358, sweep_2=1.1401, sweep_3=1.1444, sweep_4=1.1487, sweep_5=1.1531, sweep_6=1.1574, sweep_7=1.1618, sweep_8=1.1661, sweep_9=1.1704, sweep_10=1.1747, sweep_11=1.1791, sweep_12=1.1834, sweep_13=1.1878, sweep_14=1.1921, sweep_15=1.1964, sweep_16=1.2007, sweep_17=1.2051, sweep_18=1.2094, sweep_19=1.2137, sweep_20=1.218, sweep_21=1.2224, sweep_22=1.2267, sweep_23=1.231 and 9 more | none |
| pulse | sf | - | vref_before=1.2007, t_30ns_us=1.5219, t_100ns_us=1.2879, t_300ns_us=1.2634, t_wake_us=1.5219 | none |
| main | fs | - | vref_settled=1.198, va_settled=0.71996, idd_settled=-3.1387e-05, vref_v=1.198, idd_ua=31.387 | none |
| wake | fs | - | t_wake_us=1.2175..2.2846(sigma 0.39), vref_peak_v=1.6221..1.741(sigma 0.0505) | wake_peak (missed: on the schematic: 1.70491 V (at most 1.26) at fs); the run failed (exit 1) |
| loop | fs | - | pm_deg=70.397..79.796(sigma 2.99), f_cross_hz=3.7166e+05..5.8791e+05(sigma 6.88e+04), rz_gm6_min=8.019..12.477(sigma 1.7), rz_gm6_max=8.2743..12.928(sigma 1.79), zero_pole_min=0.60317..0.99256(sigma 0.153), zero_pole_max=0.62858..1.0312(sigma 0.157), start_margin_mv=30.082..46.939(sigma 5.06) | none |
| psrr | fs | - | psrr_10k_db=36.512 | none |
| pd | fs | - | idd_off=-2.2615e-11, vref_off=8.4979e-11, ipd_na=0.022615 | none |
| ramp | fs | - | vref_end=1.198, va_end=0.71996, vref_v=1.198 | none |
| trimsweep | fs | - | vref_now=1.1291..1.2625, va_now=0.71576..0.72341, range_down_mv=68.831, range_up_mv=64.52, step_max_mv=4.331, step_min_mv=4.273, sweep_0=1.1291, sweep_1=1.1334, sweep_2=1.1377, sweep_3=1.142, sweep_4=1.1463, sweep_5=1.1507, sweep_6=1.1549, sweep_7=1.1593, sweep_8=1.1636, sweep_9=1.1679, sweep_10=1.1722, sweep_11=1.1765, sweep_12=1.1808, sweep_13=1.1851, sweep_14=1.1894, sweep_15=1.1937, sweep_16=1.198, sweep_17=1.2023, sweep_18=1.2066, sweep_19=1.2109, sweep_20=1.2151, sweep_21=1.2195, sweep_22=1.2238, sweep_23=1.2281 and 9 more | none |
| pulse | fs | - | vref_before=1.198, t_30ns_us=1.4242, t_100ns_us=1.2325, t_300ns_us=0.8972, t_wake_us=1.4242 | none |
| ramp_slow | ff_hot | - | vref_end=1.7772, va_end=0.60543, vref_v=1.7772 | none |
| wake | ss_cold | 30 | t_wake_us=1.6768..3.5581(sigma 0.503), vref_peak_v=1.4892..1.5731(sigma 0.0198) | wake_peak (missed: on the schematic: 1.56837 V (at most 1.26) at ss_cold); the run failed (exit 1) |
| loop | ss_cold | 30 | pm_deg=61.888..77.14(sigma 4), f_cross_hz=3.0373e+05..5.2781e+05(sigma 5.15e+04), rz_gm6_min=5.7226..11.731(sigma 1.69), rz_gm6_max=5.8221..12.141(sigma 1.78), zero_pole_min=0.57829..1.3394(sigma 0.21), zero_pole_max=0.60445..1.3765(sigma 0.213), start_margin_mv=21.003..37.8(sigma 3.88) | none |

9 of 51 runs missed a row or failed.
