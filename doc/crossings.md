# Crossings

Run by `make crossings` on commit 5ddfd59, 2026-12-26. Each bench ran once through `signoff sim crossings/crossings.toml` at each crossing corner; the samples runs use seed 7. A row marked missed or not measured failed there.

| Bench | Corner | Samples | Figures | Rows missed or not measured |
|---|---|---|---|---|
| main | ss_hot_low | - | vref_settled=1.1895, va_settled=0.54903, idd_settled=-3.7103e-05, vref_v=1.1895, idd_ua=37.103 | function_typical (missed: on the schematic: 1.189455 V (at least 1.19, at most 1.21) at ss_hot_low); the run failed (exit 1) |
| wake | ss_hot_low | - | t_wake_us=1.9551..2.6153(sigma 0.204), vref_peak_v=1.1782..1.201(sigma 0.00682), start_falls=1 | none |
| loop | ss_hot_low | - | pm_deg=70.783..74.874(sigma 1.45), f_cross_hz=3.767e+05..4.4366e+05(sigma 1.93e+04), rz_gm6_min=7.208..9.4333(sigma 0.717), rz_gm6_max=7.4487..9.8239(sigma 0.76), zero_pole_min=0.81839..1.1214(sigma 0.1), zero_pole_max=0.85789..1.1666(sigma 0.103), start_margin_mv=53.098..60.748(sigma 2.32) | none |
| psrr | ss_hot_low | - | psrr_10k_db=35.145 | none |
| pd | ss_hot_low | - | idd_off=-2.3668e-11, vref_off=1.1885e-10, ipd_na=0.023668 | none |
| ramp | ss_hot_low | - | vref_end=1.1895, va_end=0.54903, vref_v=1.1895 | none |
| trimsweep | ss_hot_low | - | vref_now=1.1286..1.2603, va_now=0.68856..0.69565, range_down_mv=67.964, range_up_mv=63.723, step_max_mv=4.269, step_min_mv=4.223, sweep_0=1.1286, sweep_1=1.1328, sweep_2=1.1371, sweep_3=1.1414, sweep_4=1.1456, sweep_5=1.1498, sweep_6=1.1541, sweep_7=1.1583, sweep_8=1.1626, sweep_9=1.1668, sweep_10=1.1711, sweep_11=1.1753, sweep_12=1.1796, sweep_13=1.1838, sweep_14=1.1881, sweep_15=1.1923, sweep_16=1.1966, sweep_17=1.2008, sweep_18=1.2051, sweep_19=1.2093, sweep_20=1.2135, sweep_21=1.2178, sweep_22=1.222, sweep_23=1.2263 and 9 more | none |
| pulse | ss_hot_low | - | vref_before=1.1895, t_30ns_us=1.9892, t_100ns_us=1.9928, t_300ns_us=2.031, t_wake_us=2.031, t_toggle_us=2.2549, peak_30ns_v=1.1895, peak_100ns_v=1.1895, peak_300ns_v=1.1895, peak_toggle_v=1.1895, vref_peak_v=1.1895 | none |
| main | ff_hot_low | - | vref_settled=1.1853, va_settled=0.54784, idd_settled=-3.3592e-05, vref_v=1.1853, idd_ua=33.592 | function_typical (missed: on the schematic: 1.185294 V (at least 1.19, at most 1.21) at ff_hot_low); the run failed (exit 1) |
| wake | ff_hot_low | - | t_wake_us=2.4348..3.2399(sigma 0.244), vref_peak_v=1.1745..1.1976(sigma 0.00697), start_falls=1 | none |
| loop | ff_hot_low | - | pm_deg=74.884..78.498(sigma 1.23), f_cross_hz=3.1348e+05..3.9339e+05(sigma 2.3e+04), rz_gm6_min=6.9311..9.0916(sigma 0.697), rz_gm6_max=7.1749..9.4871(sigma 0.741), zero_pole_min=0.84523..1.1634(sigma 0.106), zero_pole_max=0.88873..1.2138(sigma 0.109), start_margin_mv=52.492..60.941(sigma 2.55) | none |
| psrr | ff_hot_low | - | psrr_10k_db=33.473 | none |
| pd | ff_hot_low | - | idd_off=-3.2674e-11, vref_off=6.4423e-11, ipd_na=0.032674 | none |
| ramp | ff_hot_low | - | vref_end=1.1853, va_end=0.54784, vref_v=1.1853 | none |
| trimsweep | ff_hot_low | - | vref_now=1.1226..1.2531, va_now=0.68726..0.69433, range_down_mv=67.28, range_up_mv=63.194, step_max_mv=4.317, step_min_mv=4.093, sweep_0=1.1226, sweep_1=1.1268, sweep_2=1.1311, sweep_3=1.1353, sweep_4=1.1395, sweep_5=1.1437, sweep_6=1.1479, sweep_7=1.1521, sweep_8=1.1563, sweep_9=1.1605, sweep_10=1.1647, sweep_11=1.169, sweep_12=1.1731, sweep_13=1.1774, sweep_14=1.1816, sweep_15=1.1858, sweep_16=1.1899, sweep_17=1.1942, sweep_18=1.1984, sweep_19=1.2026, sweep_20=1.2068, sweep_21=1.211, sweep_22=1.2152, sweep_23=1.2195 and 9 more | none |
| pulse | ff_hot_low | - | vref_before=1.1853, t_30ns_us=2.4184, t_100ns_us=2.4305, t_300ns_us=2.512, t_wake_us=2.512, t_toggle_us=2.9968, peak_30ns_v=1.1853, peak_100ns_v=1.1853, peak_300ns_v=1.1853, peak_toggle_v=1.1853, vref_peak_v=1.1853 | none |
| main | ss_cold_lowrc | - | vref_settled=1.195, va_settled=0.8083, idd_settled=-3.6097e-05, vref_v=1.195, idd_ua=36.097 | none |
| wake | ss_cold_lowrc | - | t_wake_us=1.8819..2.0812(sigma 0.077), vref_peak_v=1.1884..1.2401(sigma 0.017), start_falls=1 | none |
| loop | ss_cold_lowrc | - | pm_deg=62.142..70.281(sigma 2.62), f_cross_hz=5.5579e+05..7.3317e+05(sigma 5.14e+04), rz_gm6_min=6.8962..10.215(sigma 1.08), rz_gm6_max=7.0559..10.593(sigma 1.14), zero_pole_min=0.90683..1.4395(sigma 0.18), zero_pole_max=0.95084..1.4887(sigma 0.183), start_margin_mv=20.206..24.954(sigma 1.5) | none |
| psrr | ss_cold_lowrc | - | psrr_10k_db=35.068 | none |
| pd | ss_cold_lowrc | - | idd_off=-2.3668e-11, vref_off=1.1883e-10, ipd_na=0.023668 | none |
| ramp | ss_cold_lowrc | - | vref_end=1.195, va_end=0.8083, vref_v=1.195 | none |
| trimsweep | ss_cold_lowrc | - | vref_now=1.1296..1.2617, va_now=0.68837..0.69547, range_down_mv=68.161, range_up_mv=63.943, step_max_mv=4.292, step_min_mv=4.243, sweep_0=1.1296, sweep_1=1.1339, sweep_2=1.1381, sweep_3=1.1424, sweep_4=1.1466, sweep_5=1.1509, sweep_6=1.1551, sweep_7=1.1594, sweep_8=1.1637, sweep_9=1.168, sweep_10=1.1722, sweep_11=1.1764, sweep_12=1.1807, sweep_13=1.185, sweep_14=1.1892, sweep_15=1.1935, sweep_16=1.1978, sweep_17=1.202, sweep_18=1.2063, sweep_19=1.2105, sweep_20=1.2148, sweep_21=1.2191, sweep_22=1.2233, sweep_23=1.2276 and 9 more | none |
| pulse | ss_cold_lowrc | - | vref_before=1.195, t_30ns_us=2.0747, t_100ns_us=1.622, t_300ns_us=1.756, t_wake_us=2.0747, t_toggle_us=2.0447, peak_30ns_v=1.1965, peak_100ns_v=1.1961, peak_300ns_v=1.1965, peak_toggle_v=1.2082, vref_peak_v=1.2082 | none |
| main | ff_hot_highrc | - | vref_settled=1.1852, va_settled=0.54831, idd_settled=-3.0018e-05, vref_v=1.1852, idd_ua=30.018 | function_typical (missed: on the schematic: 1.185151 V (at least 1.19, at most 1.21) at ff_hot_highrc); the run failed (exit 1) |
| wake | ff_hot_highrc | - | t_wake_us=3.2088..4.2216(sigma 0.317), vref_peak_v=1.1741..1.1975(sigma 0.00702), start_falls=1 | wake_up_samples (missed: on the schematic: 4.22157 us (at most 4) at ff_hot_highrc sample 7; 10 values from 3.2088 to 4.2216, 2 outside); the run failed (exit 1) |
| loop | ff_hot_highrc | - | pm_deg=79.255..82.768(sigma 1.16), f_cross_hz=2.5756e+05..3.2816e+05(sigma 2.02e+04), rz_gm6_min=8.465..11.166(sigma 0.857), rz_gm6_max=8.7416..11.612(sigma 0.905), zero_pole_min=0.58607..0.80475(sigma 0.0711), zero_pole_max=0.61289..0.83585(sigma 0.0729), start_margin_mv=49.371..56.216(sigma 2.2) | none |
| psrr | ff_hot_highrc | - | psrr_10k_db=31.722 | none |
| pd | ff_hot_highrc | - | idd_off=-3.2674e-11, vref_off=6.4428e-11, ipd_na=0.032674 | none |
| ramp | ff_hot_highrc | - | vref_end=1.1852, va_end=0.54831, vref_v=1.1852 | none |
| trimsweep | ff_hot_highrc | - | vref_now=1.1229..1.2533, va_now=0.68765..0.69472, range_down_mv=66.912, range_up_mv=63.478, step_max_mv=4.648, step_min_mv=3.751, sweep_0=1.1229, sweep_1=1.127, sweep_2=1.1312, sweep_3=1.1355, sweep_4=1.1395, sweep_5=1.1439, sweep_6=1.148, sweep_7=1.1523, sweep_8=1.1563, sweep_9=1.1607, sweep_10=1.1648, sweep_11=1.1691, sweep_12=1.1731, sweep_13=1.1776, sweep_14=1.1816, sweep_15=1.186, sweep_16=1.1898, sweep_17=1.1944, sweep_18=1.1984, sweep_19=1.2028, sweep_20=1.2067, sweep_21=1.2112, sweep_22=1.2152, sweep_23=1.2196 and 9 more | trim_prediction (missed: on the schematic: 0.579977 mV (at most 0.5) at ff_hot_highrc temp=27); the run failed (exit 1) |
| pulse | ff_hot_highrc | - | vref_before=1.1851, t_30ns_us=3.1324, t_100ns_us=3.1758, t_300ns_us=3.4057, t_wake_us=3.4057, t_toggle_us=3.868, peak_30ns_v=1.1852, peak_100ns_v=1.1852, peak_300ns_v=1.1852, peak_toggle_v=1.1852, vref_peak_v=1.1852 | none |
| main | sf | - | vref_settled=1.1948, va_settled=0.69004, idd_settled=-3.1234e-05, vref_v=1.1948, idd_ua=31.234 | none |
| wake | sf | - | t_wake_us=2.3129..3.2062(sigma 0.281), vref_peak_v=1.184..1.2075(sigma 0.00704), start_falls=1 | none |
| loop | sf | - | pm_deg=75.351..79.757(sigma 1.5), f_cross_hz=3.5188e+05..4.6592e+05(sigma 3.31e+04), rz_gm6_min=7.1377..10.084(sigma 0.927), rz_gm6_max=7.311..10.446(sigma 0.977), zero_pole_min=0.76255..1.1431(sigma 0.124), zero_pole_max=0.79518..1.1781(sigma 0.126), start_margin_mv=39.727..47.18(sigma 2.27) | none |
| psrr | sf | - | psrr_10k_db=35.049 | none |
| pd | sf | - | idd_off=-3.7279e-11, vref_off=1.0753e-10, ipd_na=0.037279 | none |
| ramp | sf | - | vref_end=1.1948, va_end=0.69004, vref_v=1.1948 | none |
| trimsweep | sf | - | vref_now=1.1268..1.2585, va_now=0.68617..0.69323, range_down_mv=67.917, range_up_mv=63.789, step_max_mv=4.347, step_min_mv=4.144, sweep_0=1.1268, sweep_1=1.131, sweep_2=1.1353, sweep_3=1.1395, sweep_4=1.1438, sweep_5=1.148, sweep_6=1.1523, sweep_7=1.1565, sweep_8=1.1607, sweep_9=1.165, sweep_10=1.1692, sweep_11=1.1735, sweep_12=1.1777, sweep_13=1.182, sweep_14=1.1862, sweep_15=1.1905, sweep_16=1.1947, sweep_17=1.199, sweep_18=1.2032, sweep_19=1.2075, sweep_20=1.2117, sweep_21=1.216, sweep_22=1.2202, sweep_23=1.2245 and 9 more | none |
| pulse | sf | - | vref_before=1.1947, t_30ns_us=2.2766, t_100ns_us=2.298, t_300ns_us=2.599, t_wake_us=2.599, t_toggle_us=3.0055, peak_30ns_v=1.1948, peak_100ns_v=1.1948, peak_300ns_v=1.1948, peak_toggle_v=1.1948, vref_peak_v=1.1948 | none |
| main | fs | - | vref_settled=1.1915, va_settled=0.69239, idd_settled=-3.3512e-05, vref_v=1.1915, idd_ua=33.512 | none |
| wake | fs | - | t_wake_us=2.0284..2.7887(sigma 0.241), vref_peak_v=1.1818..1.2032(sigma 0.00674), start_falls=1 | none |
| loop | fs | - | pm_deg=74.156..79.306(sigma 1.71), f_cross_hz=3.9017e+05..5.044e+05(sigma 3.28e+04), rz_gm6_min=8.1927..11.546(sigma 1.04), rz_gm6_max=8.4237..11.997(sigma 1.1), zero_pole_min=0.65677..0.97453(sigma 0.102), zero_pole_max=0.68651..1.0079(sigma 0.104), start_margin_mv=29.236..35.251(sigma 1.85) | none |
| psrr | fs | - | psrr_10k_db=36.034 | none |
| pd | fs | - | idd_off=-2.2621e-11, vref_off=1.1606e-10, ipd_na=0.022621 | none |
| ramp | fs | - | vref_end=1.1915, va_end=0.69239, vref_v=1.1915 | none |
| trimsweep | fs | - | vref_now=1.124..1.2547, va_now=0.6885..0.69561, range_down_mv=67.426, range_up_mv=63.287, step_max_mv=4.26, step_min_mv=4.164, sweep_0=1.124, sweep_1=1.1282, sweep_2=1.1325, sweep_3=1.1367, sweep_4=1.1409, sweep_5=1.1451, sweep_6=1.1493, sweep_7=1.1536, sweep_8=1.1578, sweep_9=1.162, sweep_10=1.1662, sweep_11=1.1704, sweep_12=1.1746, sweep_13=1.1788, sweep_14=1.1831, sweep_15=1.1873, sweep_16=1.1914, sweep_17=1.1957, sweep_18=1.1999, sweep_19=1.2041, sweep_20=1.2083, sweep_21=1.2126, sweep_22=1.2168, sweep_23=1.221 and 9 more | none |
| pulse | fs | - | vref_before=1.1915, t_30ns_us=1.9724, t_100ns_us=2.0151, t_300ns_us=2.1568, t_wake_us=2.1568, t_toggle_us=2.5968, peak_30ns_v=1.1915, peak_100ns_v=1.1915, peak_300ns_v=1.1915, peak_toggle_v=1.1915, vref_peak_v=1.1915 | none |
| ramp_slow | ff_hot | - | vref_end=1.7914, va_end=0.56989, vref_v=1.7914 | none |
| wake | ss_cold | 30 | t_wake_us=2.2123..3.7624(sigma 0.282), vref_peak_v=1.1782..1.2098(sigma 0.00731), start_falls=1 | none |
| loop | ss_cold | 30 | pm_deg=69.973..81.999(sigma 1.98), f_cross_hz=3.303e+05..4.5672e+05(sigma 3.01e+04), rz_gm6_min=5.7638..14.021(sigma 1.71), rz_gm6_max=5.8692..14.58(sigma 1.8), zero_pole_min=0.47294..1.3232(sigma 0.195), zero_pole_max=0.49581..1.3592(sigma 0.198), start_margin_mv=16.309..23.812(sigma 1.89) | none |
| wake | ss_cold_lowrc | 30 | t_wake_us=1.7957..2.2945(sigma 0.122), vref_peak_v=1.1873..1.2417(sigma 0.0149), start_falls=1 | none |
| loop | ss_cold_lowrc | 30 | pm_deg=61.053..72.793(sigma 1.91), f_cross_hz=5.4355e+05..7.1346e+05(sigma 4.04e+04), rz_gm6_min=5.7415..13.414(sigma 1.59), rz_gm6_max=5.8441..13.959(sigma 1.68), zero_pole_min=0.67009..1.7968(sigma 0.26), zero_pole_max=0.70456..1.849(sigma 0.265), start_margin_mv=18.337..25.338(sigma 1.76) | none |

5 of 53 runs missed a row or failed.
