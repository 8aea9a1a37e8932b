# Crossings

Run by `make crossings` on commit b284037, 2026-12-25. Each bench ran once through `signoff sim crossings/crossings.toml` at each crossing corner; the samples runs use seed 7. A row marked missed or not measured failed there.

| Bench | Corner | Samples | Figures | Rows missed or not measured |
|---|---|---|---|---|
| main | ss_hot_low | - | vref_settled=1.198, va_settled=0.54947, idd_settled=-3.739e-05, vref_v=1.198, idd_ua=37.39 | none |
| wake | ss_hot_low | - | t_wake_us=1.3932..1.9652(sigma 0.211), vref_peak_v=1.4668..1.543(sigma 0.0297) | wake_peak (missed: on the schematic: 1.51712 V (at most 1.26) at ss_hot_low); the run failed (exit 1) |
| loop | ss_hot_low | - | pm_deg=67.126..75.049(sigma 2.51), f_cross_hz=3.7298e+05..4.8343e+05(sigma 3.52e+04), rz_gm6_min=6.9859..10.162(sigma 1.17), rz_gm6_max=7.2309..10.578(sigma 1.24), zero_pole_min=0.7517..1.1582(sigma 0.154), zero_pole_max=0.78753..1.208(sigma 0.158), start_margin_mv=46.679..62.696(sigma 4.84) | none |
| psrr | ss_hot_low | - | psrr_10k_db=35.579 | none |
| pd | ss_hot_low | - | idd_off=-2.3656e-11, vref_off=8.707e-11, ipd_na=0.023656 | none |
| ramp | ss_hot_low | - | vref_end=1.198, va_end=0.54947, vref_v=1.198 | none |
| trimsweep | ss_hot_low | - | vref_now=1.1356..1.2688, va_now=0.68899..0.69605, range_down_mv=68.733, range_up_mv=64.456, step_max_mv=4.328, step_min_mv=4.277, sweep_0=1.1356, sweep_1=1.1399, sweep_2=1.1442, sweep_3=1.1485, sweep_4=1.1528, sweep_5=1.1571, sweep_6=1.1614, sweep_7=1.1657, sweep_8=1.17, sweep_9=1.1743, sweep_10=1.1786, sweep_11=1.1829, sweep_12=1.1872, sweep_13=1.1915, sweep_14=1.1958, sweep_15=1.2001, sweep_16=1.2044, sweep_17=1.2086, sweep_18=1.213, sweep_19=1.2172, sweep_20=1.2215, sweep_21=1.2258, sweep_22=1.2301, sweep_23=1.2344 and 9 more | none |
| pulse | ss_hot_low | - | vref_before=1.1979, t_30ns_us=1.183, t_100ns_us=1.0758, t_300ns_us=0.94387, t_wake_us=1.183 | none |
| main | ff_hot_low | - | vref_settled=1.1917, va_settled=0.54816, idd_settled=-3.1355e-05, vref_v=1.1917, idd_ua=31.355 | none |
| wake | ff_hot_low | - | t_wake_us=1.1267..2.5555(sigma 0.488), vref_peak_v=1.3188..1.5233(sigma 0.08) | wake_peak (missed: on the schematic: 1.40156 V (at most 1.26) at ff_hot_low); the run failed (exit 1) |
| loop | ff_hot_low | - | pm_deg=73.04..79.951(sigma 2.17), f_cross_hz=2.7398e+05..4.222e+05(sigma 4.66e+04), rz_gm6_min=6.7268..9.8458(sigma 1.15), rz_gm6_max=6.9759..10.273(sigma 1.22), zero_pole_min=0.77074..1.1991(sigma 0.162), zero_pole_max=0.81023..1.2545(sigma 0.167), start_margin_mv=48.778..68.083(sigma 5.9) | none |
| psrr | ff_hot_low | - | psrr_10k_db=33.098 | none |
| pd | ff_hot_low | - | idd_off=-3.2671e-11, vref_off=4.306e-11, ipd_na=0.032671 | none |
| ramp | ff_hot_low | - | vref_end=1.1917, va_end=0.54816, vref_v=1.1917 | none |
| trimsweep | ff_hot_low | - | vref_now=1.1269..1.2582, va_now=0.68752..0.69457, range_down_mv=67.658, range_up_mv=63.638, step_max_mv=4.385, step_min_mv=4.078, sweep_0=1.1269, sweep_1=1.1311, sweep_2=1.1353, sweep_3=1.1396, sweep_4=1.1438, sweep_5=1.1481, sweep_6=1.1523, sweep_7=1.1565, sweep_8=1.1607, sweep_9=1.165, sweep_10=1.1692, sweep_11=1.1735, sweep_12=1.1777, sweep_13=1.182, sweep_14=1.1862, sweep_15=1.1905, sweep_16=1.1946, sweep_17=1.1989, sweep_18=1.2031, sweep_19=1.2074, sweep_20=1.2115, sweep_21=1.2159, sweep_22=1.22, sweep_23=1.2243 and 9 more | none |
| pulse | ff_hot_low | - | vref_before=1.1917, t_30ns_us=1.6921, t_100ns_us=1.5628, t_300ns_us=1.1272, t_wake_us=1.6921 | none |
| main | ss_cold_lowrc | - | vref_settled=1.2035, va_settled=0.80877, idd_settled=-3.3844e-05, vref_v=1.2035, idd_ua=33.844 | none |
| wake | ss_cold_lowrc | - | t_wake_us=1.4871..3.3048(sigma 0.513), vref_peak_v=1.5509..1.5621(sigma 0.00403) | wake_peak (missed: on the schematic: 1.55813 V (at most 1.26) at ss_cold_lowrc); the run failed (exit 1) |
| loop | ss_cold_lowrc | - | pm_deg=45.122..70.269(sigma 7.78), f_cross_hz=5.1416e+05..7.3424e+05(sigma 7.51e+04), rz_gm6_min=6.5579..11.429(sigma 1.78), rz_gm6_max=6.7275..11.808(sigma 1.87), zero_pole_min=0.80085..1.5177(sigma 0.27), zero_pole_max=0.83601..1.5757(sigma 0.277), start_margin_mv=16.899..28.226(sigma 3.31) | phase_margin_samples (missed: on the schematic: 45.1217 deg (at least 55) at ss_cold_lowrc sample 3; 10 values from 45.122 to 70.269, 2 outside); the run failed (exit 1) |
| psrr | ss_cold_lowrc | - | psrr_10k_db=37.645 | none |
| pd | ss_cold_lowrc | - | idd_off=-2.3656e-11, vref_off=8.7052e-11, ipd_na=0.023656 | none |
| ramp | ss_cold_lowrc | - | vref_end=1.2035, va_end=0.80877, vref_v=1.2035 | none |
| trimsweep | ss_cold_lowrc | - | vref_now=1.1373..1.2711, va_now=0.68884..0.69591, range_down_mv=69.021, range_up_mv=64.771, step_max_mv=4.326, step_min_mv=4.301, sweep_0=1.1373, sweep_1=1.1416, sweep_2=1.1459, sweep_3=1.1503, sweep_4=1.1546, sweep_5=1.1589, sweep_6=1.1632, sweep_7=1.1675, sweep_8=1.1718, sweep_9=1.1761, sweep_10=1.1804, sweep_11=1.1848, sweep_12=1.1891, sweep_13=1.1934, sweep_14=1.1977, sweep_15=1.202, sweep_16=1.2063, sweep_17=1.2107, sweep_18=1.215, sweep_19=1.2193, sweep_20=1.2236, sweep_21=1.2279, sweep_22=1.2322, sweep_23=1.2366 and 9 more | none |
| pulse | ss_cold_lowrc | - | vref_before=1.2035, t_30ns_us=1.539, t_100ns_us=1.2122, t_300ns_us=1.0431, t_wake_us=1.539 | none |
| main | ff_hot_highrc | - | vref_settled=1.1913, va_settled=0.54862, idd_settled=-2.8026e-05, vref_v=1.1913, idd_ua=28.026 | none |
| wake | ff_hot_highrc | - | t_wake_us=1.9735..3.2171(sigma 0.37), vref_peak_v=1.5845..1.7997(sigma 0.0814) | wake_peak (missed: on the schematic: 1.65239 V (at most 1.26) at ff_hot_highrc); the run failed (exit 1) |
| loop | ff_hot_highrc | - | pm_deg=77.295..84.128(sigma 2.08), f_cross_hz=2.2737e+05..3.5751e+05(sigma 4.08e+04), rz_gm6_min=8.2867..11.995(sigma 1.4), rz_gm6_max=8.5715..12.464(sigma 1.47), zero_pole_min=0.54046..0.82072(sigma 0.109), zero_pole_max=0.56507..0.85468(sigma 0.111), start_margin_mv=45.946..65.113(sigma 5.87) | none |
| psrr | ff_hot_highrc | - | psrr_10k_db=31.52 | none |
| pd | ff_hot_highrc | - | idd_off=-3.2671e-11, vref_off=4.3064e-11, ipd_na=0.032671 | none |
| ramp | ff_hot_highrc | - | vref_end=1.1913, va_end=0.54862, vref_v=1.1913 | none |
| trimsweep | ff_hot_highrc | - | vref_now=1.1271..1.2582, va_now=0.68791..0.69495, range_down_mv=67.243, range_up_mv=63.934, step_max_mv=4.722, step_min_mv=3.727, sweep_0=1.1271, sweep_1=1.1312, sweep_2=1.1354, sweep_3=1.1397, sweep_4=1.1438, sweep_5=1.1482, sweep_6=1.1523, sweep_7=1.1567, sweep_8=1.1606, sweep_9=1.1651, sweep_10=1.1692, sweep_11=1.1736, sweep_12=1.1775, sweep_13=1.1821, sweep_14=1.1861, sweep_15=1.1905, sweep_16=1.1943, sweep_17=1.199, sweep_18=1.203, sweep_19=1.2075, sweep_20=1.2113, sweep_21=1.2159, sweep_22=1.2199, sweep_23=1.2244 and 9 more | trim_prediction (missed: on the schematic: 0.676396 mV (at most 0.5) at ff_hot_highrc temp=27); the run failed (exit 1) |
| pulse | ff_hot_highrc | - | vref_before=1.1913, t_30ns_us=0.67075, t_100ns_us=1.7645, t_300ns_us=2.1364, t_wake_us=2.1364 | none |
| main | sf | - | vref_settled=1.2009, va_settled=0.69036, idd_settled=-2.8774e-05, vref_v=1.2009, idd_ua=28.774 | none |
| wake | sf | - | t_wake_us=1.1324..2.558(sigma 0.492), vref_peak_v=1.4781..1.7243(sigma 0.098) | wake_peak (missed: on the schematic: 1.5856 V (at most 1.26) at sf); the run failed (exit 1) |
| loop | sf | - | pm_deg=71.67..80.419(sigma 2.8), f_cross_hz=3.1254e+05..5.2849e+05(sigma 6.93e+04), rz_gm6_min=6.9061..10.96(sigma 1.52), rz_gm6_max=7.0916..11.315(sigma 1.6), zero_pole_min=0.69537..1.1817(sigma 0.187), zero_pole_max=0.72245..1.2223(sigma 0.19), start_margin_mv=37.712..56.178(sigma 5.57) | none |
| psrr | sf | - | psrr_10k_db=35.033 | none |
| pd | sf | - | idd_off=-3.7262e-11, vref_off=8.167e-11, ipd_na=0.037262 | none |
| ramp | sf | - | vref_end=1.2009, va_end=0.69036, vref_v=1.2009 | none |
| trimsweep | sf | - | vref_now=1.1323..1.2652, va_now=0.68651..0.69355, range_down_mv=68.506, range_up_mv=64.344, step_max_mv=4.379, step_min_mv=4.187, sweep_0=1.1323, sweep_1=1.1366, sweep_2=1.1409, sweep_3=1.1452, sweep_4=1.1495, sweep_5=1.1538, sweep_6=1.158, sweep_7=1.1623, sweep_8=1.1666, sweep_9=1.1709, sweep_10=1.1752, sweep_11=1.1795, sweep_12=1.1837, sweep_13=1.1881, sweep_14=1.1923, sweep_15=1.1966, sweep_16=1.2008, sweep_17=1.2052, sweep_18=1.2095, sweep_19=1.2138, sweep_20=1.218, sweep_21=1.2223, sweep_22=1.2266, sweep_23=1.2309 and 9 more | none |
| pulse | sf | - | vref_before=1.2009, t_30ns_us=1.6368, t_100ns_us=1.3846, t_300ns_us=1.4502, t_wake_us=1.6368 | none |
| main | fs | - | vref_settled=1.1978, va_settled=0.69273, idd_settled=-3.1528e-05, vref_v=1.1978, idd_ua=31.528 | none |
| wake | fs | - | t_wake_us=1.2103..2.3482(sigma 0.412), vref_peak_v=1.6246..1.7409(sigma 0.0476) | wake_peak (missed: on the schematic: 1.70957 V (at most 1.26) at fs); the run failed (exit 1) |
| loop | fs | - | pm_deg=70.928..80.015(sigma 2.89), f_cross_hz=3.5649e+05..5.636e+05(sigma 6.55e+04), rz_gm6_min=8.0006..12.443(sigma 1.69), rz_gm6_max=8.2486..12.881(sigma 1.78), zero_pole_min=0.60585..0.99655(sigma 0.153), zero_pole_max=0.63066..1.0344(sigma 0.157), start_margin_mv=22.28..35.618(sigma 4) | none |
| psrr | fs | - | psrr_10k_db=36.08 | none |
| pd | fs | - | idd_off=-2.2615e-11, vref_off=8.4991e-11, ipd_na=0.022615 | none |
| ramp | fs | - | vref_end=1.1978, va_end=0.69273, vref_v=1.1978 | none |
| trimsweep | fs | - | vref_now=1.1297..1.2616, va_now=0.68886..0.69593, range_down_mv=68.017, range_up_mv=63.847, step_max_mv=4.299, step_min_mv=4.204, sweep_0=1.1297, sweep_1=1.134, sweep_2=1.1382, sweep_3=1.1425, sweep_4=1.1467, sweep_5=1.151, sweep_6=1.1553, sweep_7=1.1595, sweep_8=1.1638, sweep_9=1.168, sweep_10=1.1723, sweep_11=1.1765, sweep_12=1.1808, sweep_13=1.185, sweep_14=1.1893, sweep_15=1.1936, sweep_16=1.1978, sweep_17=1.2021, sweep_18=1.2063, sweep_19=1.2106, sweep_20=1.2148, sweep_21=1.2191, sweep_22=1.2233, sweep_23=1.2276 and 9 more | none |
| pulse | fs | - | vref_before=1.1978, t_30ns_us=1.4718, t_100ns_us=1.1972, t_300ns_us=0.53064, t_wake_us=1.4718 | none |
| ramp_slow | ff_hot | - | vref_end=1.7551, va_end=0.56889, vref_v=1.7551 | none |
| wake | ss_cold | 30 | t_wake_us=1.7721..3.6462(sigma 0.551), vref_peak_v=1.4909..1.5727(sigma 0.0187) | wake_peak (missed: on the schematic: 1.56788 V (at most 1.26) at ss_cold); the run failed (exit 1) |
| loop | ss_cold | 30 | pm_deg=66.24..78.564(sigma 3.37), f_cross_hz=2.9303e+05..5.1983e+05(sigma 5.2e+04), rz_gm6_min=5.7221..11.698(sigma 1.68), rz_gm6_max=5.8209..12.099(sigma 1.77), zero_pole_min=0.5784..1.3358(sigma 0.208), zero_pole_max=0.60334..1.3702(sigma 0.212), start_margin_mv=14.631..25.307(sigma 2.93) | none |

9 of 51 runs missed a row or failed.
