# Crossings

Run by `make crossings` on commit f82a20a, 2026-12-25. Each bench ran once through `signoff sim crossings/crossings.toml` at each crossing corner; the samples runs use seed 7. A row marked missed or not measured failed there.

| Bench | Corner | Samples | Figures | Rows missed or not measured |
|---|---|---|---|---|
| main | ss_hot_low | - | vref_settled=1.2003, va_settled=0.58414, idd_settled=-3.6822e-05, vref_v=1.2003, idd_ua=36.822 | none |
| wake | ss_hot_low | - | t_wake_us=1.2784..1.9399(sigma 0.23), vref_peak_v=1.4478..1.5424(sigma 0.0353) | wake_peak (missed: on the schematic: 1.51016 V (at most 1.26) at ss_hot_low); the run failed (exit 1) |
| loop | ss_hot_low | - | pm_deg=66.671..75.24(sigma 2.72), f_cross_hz=4.0197e+05..5.3888e+05(sigma 4.39e+04), rz_gm6_min=6.9946..10.18(sigma 1.18), rz_gm6_max=7.2456..10.608(sigma 1.25), zero_pole_min=0.7487..1.1543(sigma 0.154), zero_pole_max=0.78533..1.2052(sigma 0.158), start_margin_mv=50.473..69.157(sigma 5.62) | none |
| psrr | ss_hot_low | - | psrr_10k_db=36.576 | none |
| pd | ss_hot_low | - | idd_off=-2.3656e-11, vref_off=8.7163e-11, ipd_na=0.023656 | none |
| ramp | ss_hot_low | - | vref_end=1.2003, va_end=0.58414, vref_v=1.2003 | none |
| trimsweep | ss_hot_low | - | vref_now=1.1349..1.2696, va_now=0.7159..0.72354, range_down_mv=69.548, range_up_mv=65.18, step_max_mv=4.36, step_min_mv=4.326, sweep_0=1.1349, sweep_1=1.1393, sweep_2=1.1436, sweep_3=1.148, sweep_4=1.1523, sweep_5=1.1566, sweep_6=1.161, sweep_7=1.1653, sweep_8=1.1697, sweep_9=1.174, sweep_10=1.1784, sweep_11=1.1827, sweep_12=1.1871, sweep_13=1.1914, sweep_14=1.1958, sweep_15=1.2001, sweep_16=1.2045, sweep_17=1.2088, sweep_18=1.2131, sweep_19=1.2175, sweep_20=1.2218, sweep_21=1.2262, sweep_22=1.2305, sweep_23=1.2349 and 9 more | none |
| pulse | ss_hot_low | - | vref_before=1.2003, t_30ns_us=1.1443, t_100ns_us=1.0509, t_300ns_us=0.54785, t_wake_us=1.1443 | none |
| main | ff_hot_low | - | vref_settled=1.1931, va_settled=0.58276, idd_settled=-3.0278e-05, vref_v=1.1931, idd_ua=30.278 | none |
| wake | ff_hot_low | - | t_wake_us=1.3646..2.6411(sigma 0.407), vref_peak_v=1.2828..1.4961(sigma 0.0837) | wake_peak (missed: on the schematic: 1.35458 V (at most 1.26) at ff_hot_low); the run failed (exit 1) |
| loop | ff_hot_low | - | pm_deg=72.751..79.566(sigma 2.17), f_cross_hz=2.863e+05..4.4601e+05(sigma 5.04e+04), rz_gm6_min=6.7384..9.8681(sigma 1.16), rz_gm6_max=6.9947..10.31(sigma 1.23), zero_pole_min=0.76711..1.1945(sigma 0.162), zero_pole_max=0.80785..1.2513(sigma 0.167), start_margin_mv=57.548..80.291(sigma 6.86) | none |
| psrr | ff_hot_low | - | psrr_10k_db=33.6 | none |
| pd | ff_hot_low | - | idd_off=-3.2671e-11, vref_off=4.3107e-11, ipd_na=0.032671 | none |
| ramp | ff_hot_low | - | vref_end=1.1931, va_end=0.58276, vref_v=1.1931 | none |
| trimsweep | ff_hot_low | - | vref_now=1.1263..1.259, va_now=0.7144..0.72203, range_down_mv=68.449, range_up_mv=64.276, step_max_mv=4.395, step_min_mv=4.166, sweep_0=1.1263, sweep_1=1.1305, sweep_2=1.1348, sweep_3=1.1391, sweep_4=1.1434, sweep_5=1.1477, sweep_6=1.152, sweep_7=1.1563, sweep_8=1.1605, sweep_9=1.1648, sweep_10=1.1691, sweep_11=1.1734, sweep_12=1.1776, sweep_13=1.182, sweep_14=1.1862, sweep_15=1.1905, sweep_16=1.1947, sweep_17=1.1991, sweep_18=1.2033, sweep_19=1.2076, sweep_20=1.2118, sweep_21=1.2162, sweep_22=1.2204, sweep_23=1.2248 and 9 more | none |
| pulse | ff_hot_low | - | vref_before=1.1931, t_30ns_us=1.5174, t_100ns_us=1.3327, t_300ns_us=1.0676, t_wake_us=1.5174 | none |
| main | ss_cold_lowrc | - | vref_settled=1.2035, va_settled=0.82981, idd_settled=-3.2518e-05, vref_v=1.2035, idd_ua=32.518 | none |
| wake | ss_cold_lowrc | - | t_wake_us=1.6514..4.1172(sigma 0.735), vref_peak_v=1.5566..1.5636(sigma 0.00259) | wake_peak (missed: on the schematic: 1.56066 V (at most 1.26) at ss_cold_lowrc); wake_up_samples (missed: on the schematic: 4.11718 us (at most 4) at ss_cold_lowrc sample 3; 10 values from 1.6514 to 4.1172, 1 outside); the run failed (exit 1) |
| loop | ss_cold_lowrc | - | 1 of 10 runs failed: the command of bench loop exited with 1: bench error: T has phase -173.7 deg at the first frequency; positive feedback or a sign error; see build/crossings/loop-ss_cold_lowrc/spec/loop/ss_cold_lowrc_sample_3/command.log | phase_margin_samples (not measured: 1 of 10 runs gave no value: at ss_cold_lowrc sample 3, the command of bench loop exited with 1: bench error: T has phase -173.7 deg at the first frequency; positive feedback or a sign error; see build/crossings/loop-ss_cold_lowrc/spec/loop/ss_cold_lowrc_sample_3/command.log); the run failed (exit 1) |
| psrr | ss_cold_lowrc | - | psrr_10k_db=33.063 | none |
| pd | ss_cold_lowrc | - | idd_off=-2.3656e-11, vref_off=8.7143e-11, ipd_na=0.023656 | none |
| ramp | ss_cold_lowrc | - | vref_end=1.2035, va_end=0.82981, vref_v=1.2035 | none |
| trimsweep | ss_cold_lowrc | - | vref_now=1.137..1.2725, va_now=0.71581..0.72348, range_down_mv=69.937, range_up_mv=65.628, step_max_mv=4.385, step_min_mv=4.357, sweep_0=1.137, sweep_1=1.1414, sweep_2=1.1457, sweep_3=1.1501, sweep_4=1.1545, sweep_5=1.1588, sweep_6=1.1632, sweep_7=1.1676, sweep_8=1.172, sweep_9=1.1763, sweep_10=1.1807, sweep_11=1.1851, sweep_12=1.1894, sweep_13=1.1938, sweep_14=1.1982, sweep_15=1.2025, sweep_16=1.2069, sweep_17=1.2113, sweep_18=1.2157, sweep_19=1.22, sweep_20=1.2244, sweep_21=1.2288, sweep_22=1.2332, sweep_23=1.2375 and 9 more | none |
| pulse | ss_cold_lowrc | - | vref_before=1.2035, t_30ns_us=1.5807, t_100ns_us=1.4675, t_300ns_us=1.4827, t_wake_us=1.5807 | none |
| main | ff_hot_highrc | - | vref_settled=1.1923, va_settled=0.58316, idd_settled=-2.7046e-05, vref_v=1.1923, idd_ua=27.046 | none |
| wake | ff_hot_highrc | - | t_wake_us=1.7723..2.8632(sigma 0.337), vref_peak_v=1.5096..1.7141(sigma 0.0774) | wake_peak (missed: on the schematic: 1.57477 V (at most 1.26) at ff_hot_highrc); the run failed (exit 1) |
| loop | ff_hot_highrc | - | pm_deg=77.308..83.772(sigma 2.08), f_cross_hz=2.3773e+05..3.7717e+05(sigma 4.37e+04), rz_gm6_min=8.3091..12.033(sigma 1.4), rz_gm6_max=8.6045..12.52(sigma 1.48), zero_pole_min=0.53765..0.81673(sigma 0.108), zero_pole_max=0.56284..0.85168(sigma 0.111), start_margin_mv=54.911..77.553(sigma 6.84) | none |
| psrr | ff_hot_highrc | - | psrr_10k_db=32.002 | none |
| pd | ff_hot_highrc | - | idd_off=-3.2671e-11, vref_off=4.3111e-11, ipd_na=0.032671 | none |
| ramp | ff_hot_highrc | - | vref_end=1.1923, va_end=0.58316, vref_v=1.1923 | none |
| trimsweep | ff_hot_highrc | - | vref_now=1.1262..1.2587, va_now=0.71476..0.72237, range_down_mv=68.07, range_up_mv=64.443, step_max_mv=4.662, step_min_mv=3.879, sweep_0=1.1262, sweep_1=1.1304, sweep_2=1.1346, sweep_3=1.139, sweep_4=1.1431, sweep_5=1.1476, sweep_6=1.1517, sweep_7=1.1562, sweep_8=1.1602, sweep_9=1.1647, sweep_10=1.1688, sweep_11=1.1733, sweep_12=1.1773, sweep_13=1.1818, sweep_14=1.1859, sweep_15=1.1904, sweep_16=1.1943, sweep_17=1.1989, sweep_18=1.203, sweep_19=1.2074, sweep_20=1.2114, sweep_21=1.216, sweep_22=1.2201, sweep_23=1.2246 and 9 more | trim_prediction (missed: on the schematic: 0.515695 mV (at most 0.5) at ff_hot_highrc temp=27); the run failed (exit 1) |
| pulse | ff_hot_highrc | - | vref_before=1.1923, t_30ns_us=0.89754, t_100ns_us=1.6658, t_300ns_us=1.966, t_wake_us=1.966 | none |
| main | sf | - | vref_settled=1.2007, va_settled=0.71756, idd_settled=-2.7577e-05, vref_v=1.2007, idd_ua=27.577 | none |
| wake | sf | - | t_wake_us=1.1563..2.6097(sigma 0.478), vref_peak_v=1.4312..1.7137(sigma 0.113) | wake_peak (missed: on the schematic: 1.5451 V (at most 1.26) at sf); the run failed (exit 1) |
| loop | sf | - | pm_deg=70.784..79.954(sigma 2.96), f_cross_hz=3.25e+05..5.4865e+05(sigma 7.2e+04), rz_gm6_min=6.9193..10.987(sigma 1.53), rz_gm6_max=7.1101..11.353(sigma 1.61), zero_pole_min=0.69267..1.1778(sigma 0.187), zero_pole_max=0.72029..1.2193(sigma 0.19), start_margin_mv=45.44..68.38(sigma 6.88) | none |
| psrr | sf | - | psrr_10k_db=35.477 | none |
| pd | sf | - | idd_off=-3.7262e-11, vref_off=8.1861e-11, ipd_na=0.037262 | none |
| ramp | sf | - | vref_end=1.2008, va_end=0.71756, vref_v=1.2008 | none |
| trimsweep | sf | - | vref_now=1.1314..1.2657, va_now=0.71338..0.72099, range_down_mv=69.284, range_up_mv=64.994, step_max_mv=4.398, step_min_mv=4.265, sweep_0=1.1314, sweep_1=1.1358, sweep_2=1.1401, sweep_3=1.1444, sweep_4=1.1487, sweep_5=1.1531, sweep_6=1.1574, sweep_7=1.1618, sweep_8=1.1661, sweep_9=1.1704, sweep_10=1.1747, sweep_11=1.1791, sweep_12=1.1834, sweep_13=1.1878, sweep_14=1.1921, sweep_15=1.1964, sweep_16=1.2007, sweep_17=1.2051, sweep_18=1.2094, sweep_19=1.2137, sweep_20=1.218, sweep_21=1.2224, sweep_22=1.2267, sweep_23=1.231 and 9 more | none |
| pulse | sf | - | vref_before=1.2007, t_30ns_us=1.4334, t_100ns_us=1.1178, t_300ns_us=1.3318, t_wake_us=1.4334 | none |
| main | fs | - | vref_settled=1.198, va_settled=0.71996, idd_settled=-3.0457e-05, vref_v=1.198, idd_ua=30.457 | none |
| wake | fs | - | t_wake_us=1.3131..2.4661(sigma 0.408), vref_peak_v=1.5816..1.7401(sigma 0.0694) | wake_peak (missed: on the schematic: 1.6916 V (at most 1.26) at fs); the run failed (exit 1) |
| loop | fs | - | pm_deg=70.391..79.793(sigma 2.99), f_cross_hz=3.7169e+05..5.8799e+05(sigma 6.88e+04), rz_gm6_min=8.0209..12.479(sigma 1.7), rz_gm6_max=8.2763..12.931(sigma 1.79), zero_pole_min=0.60303..0.99219(sigma 0.153), zero_pole_max=0.62833..1.031(sigma 0.157), start_margin_mv=30.079..46.937(sigma 5.06) | none |
| psrr | fs | - | psrr_10k_db=36.516 | none |
| pd | fs | - | idd_off=-2.2615e-11, vref_off=8.5053e-11, ipd_na=0.022615 | none |
| ramp | fs | - | vref_end=1.198, va_end=0.71996, vref_v=1.198 | none |
| trimsweep | fs | - | vref_now=1.1291..1.2625, va_now=0.71576..0.72341, range_down_mv=68.831, range_up_mv=64.52, step_max_mv=4.331, step_min_mv=4.273, sweep_0=1.1291, sweep_1=1.1334, sweep_2=1.1377, sweep_3=1.142, sweep_4=1.1463, sweep_5=1.1507, sweep_6=1.155, sweep_7=1.1593, sweep_8=1.1636, sweep_9=1.1679, sweep_10=1.1722, sweep_11=1.1765, sweep_12=1.1808, sweep_13=1.1851, sweep_14=1.1894, sweep_15=1.1937, sweep_16=1.198, sweep_17=1.2023, sweep_18=1.2066, sweep_19=1.2109, sweep_20=1.2151, sweep_21=1.2195, sweep_22=1.2238, sweep_23=1.2281 and 9 more | none |
| pulse | fs | - | vref_before=1.198, t_30ns_us=1.2051, t_100ns_us=0.60336, t_300ns_us=0.87362, t_wake_us=1.2051 | none |
| ramp_slow | ff_hot | - | vref_end=1.7882, va_end=0.60575, vref_v=1.7882 | none |
| wake | ss_cold | 30 | t_wake_us=1.8602..3.8572(sigma 0.538), vref_peak_v=1.5191..1.5737(sigma 0.0125) | wake_peak (missed: on the schematic: 1.5701 V (at most 1.26) at ss_cold); the run failed (exit 1) |
| loop | ss_cold | 30 | pm_deg=61.877..77.025(sigma 3.97), f_cross_hz=3.0378e+05..5.2834e+05(sigma 5.17e+04), rz_gm6_min=5.7249..11.735(sigma 1.69), rz_gm6_max=5.8245..12.146(sigma 1.78), zero_pole_min=0.57786..1.3386(sigma 0.21), zero_pole_max=0.60414..1.3755(sigma 0.213), start_margin_mv=20.999..37.797(sigma 3.88) | none |

9 of 51 runs missed a row or failed.
