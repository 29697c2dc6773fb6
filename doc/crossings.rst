Crossings
=========

This file is written by ``make crossings`` (``python3 -m llano.crossings``), which runs each
block's shortest bench once at the two crossings of the specification's ranges that the
sign-off corners leave out. The core and the input and output stages are simulated from
their extracted layouts and the bias bank from its schematic. The figures are records and
gate nothing. A run is marked met or miss against the row of the same figure, where one
exists; the rows hold at 100 nA of background and I_B = 40 nA, so a miss under other
conditions is listed rather than failed.
Q is judged only at its nominal setting (qsel = 2), and f0 only at I_B = 40 nA.

- ss_cold_low: ss, 1.7 V, 0 C, resistors and capacitors low
- ff_hot_1v7: ff, 1.7 V, 70 C, resistors and capacitors high
- ff_hot: ff, 1.9 V, 70 C, resistors and capacitors low (a sign-off corner, for the leakage of the damping groups)

ac
--

=========== ============================= ====== ====== ============ ============== ============ ============== ====
Corner      Setting                       f0_khz q      zt_peak_mohm min_current_na y1_error_pct cascode_vds_mv Rows
=========== ============================= ====== ====== ============ ============== ============ ============== ====
ff_hot      iback=160n ibias=20n qsel=0.0 9.855  0.4909 1.054        71.07          2.395        836.7              
ff_hot      iback=160n ibias=20n qsel=1.0 9.903  0.9884 2.184        64.12          2.431        872.7              
ff_hot      iback=160n ibias=20n qsel=2.0 9.893  2.043  4.579        61.29          2.436        892.8          met 
ff_hot      iback=160n ibias=20n qsel=3.0 9.877  4.342  9.927        60.02          2.443        903.4              
ff_hot      iback=160n ibias=60n qsel=0.0 25.6   0.528  0.9966       237            1.394        598.4              
ff_hot      iback=160n ibias=60n qsel=1.0 27.56  0.9998 2.062        236.9          1.421        665.9              
ff_hot      iback=160n ibias=60n qsel=2.0 28.21  2.023  4.33         236.9          1.435        706            met 
ff_hot      iback=160n ibias=60n qsel=3.0 28.35  4.236  9.374        236.9          1.441        728.2              
ff_hot      iback=20n ibias=20n qsel=0.0  9.777  0.4801 1.064        78.98          2.094        903                
ff_hot      iback=20n ibias=20n qsel=1.0  9.918  0.9648 2.205        78.94          2.152        950.7              
ff_hot      iback=20n ibias=20n qsel=2.0  9.938  1.977  4.6          78.92          2.177        979.1          met 
ff_hot      iback=20n ibias=20n qsel=3.0  9.935  4.101  9.789        78.92          2.187        995                
ff_hot      iback=20n ibias=60n qsel=0.0  24.93  0.5184 0.9954       212.1          1.365        635.9              
ff_hot      iback=20n ibias=60n qsel=1.0  27.26  0.9814 2.059        237            1.372        713.3              
ff_hot      iback=20n ibias=60n qsel=2.0  28.07  1.976  4.312        237            1.381        761.4          met 
ff_hot      iback=20n ibias=60n qsel=3.0  28.25  4.105  9.268        237            1.386        774.2              
ff_hot_1v7  iback=160n ibias=20n qsel=0.0 7.508  0.4984 1.365        69.27          2.282        642.9              
ff_hot_1v7  iback=160n ibias=20n qsel=1.0 7.633  0.9883 2.818        62.42          2.316        678.5              
ff_hot_1v7  iback=160n ibias=20n qsel=2.0 7.652  2.023  5.868        59.63          2.331        698.3          met 
ff_hot_1v7  iback=160n ibias=20n qsel=3.0 7.648  4.277  12.53        58.39          2.302        708.8              
ff_hot_1v7  iback=160n ibias=60n qsel=0.0 18.79  0.5471 1.263        232.8          1.302        406.5              
ff_hot_1v7  iback=160n ibias=60n qsel=1.0 20.87  1.008  2.594        232.8          1.328        473.2              
ff_hot_1v7  iback=160n ibias=60n qsel=2.0 21.71  2.004  5.4          232.8          1.341        512.9          met 
ff_hot_1v7  iback=160n ibias=60n qsel=3.0 21.95  4.211  11.56        232.8          1.346        535                
ff_hot_1v7  iback=20n ibias=20n qsel=0.0  7.455  0.4869 1.379        77.48          2.005        709.4              
ff_hot_1v7  iback=20n ibias=20n qsel=1.0  7.652  0.9647 2.849        77.45          2.06         756.7              
ff_hot_1v7  iback=20n ibias=20n qsel=2.0  7.695  1.958  5.915        77.43          2.083        784.8          met 
ff_hot_1v7  iback=20n ibias=20n qsel=3.0  7.701  4.081  12.5         77.42          2.094        800.5              
ff_hot_1v7  iback=20n ibias=60n qsel=0.0  18.33  0.5346 1.263        202.6          1.276        444                
ff_hot_1v7  iback=20n ibias=60n qsel=1.0  20.65  0.987  2.595        232.9          1.283        520.8              
ff_hot_1v7  iback=20n ibias=60n qsel=2.0  21.6   1.956  5.394        232.9          1.292        568.6          met 
ff_hot_1v7  iback=20n ibias=60n qsel=3.0  21.87  4.071  11.48        232.9          1.296        579.7              
ss_cold_low iback=160n ibias=20n qsel=0.0 12     0.4922 0.8639       80.84          1.887        271.9              
ss_cold_low iback=160n ibias=20n qsel=1.0 12.06  0.9821 1.777        70.22          1.847        300.2              
ss_cold_low iback=160n ibias=20n qsel=2.0 12.04  2.015  3.7          65.88          1.829        315.7          met 
ss_cold_low iback=160n ibias=20n qsel=3.0 12.02  4.235  7.93         63.94          1.819        324                
ss_cold_low iback=160n ibias=60n qsel=0.0 30.81  0.534  0.8165       243.8          2.545        70.8               
ss_cold_low iback=160n ibias=60n qsel=1.0 33.33  1.004  1.686        243.8          2.537        124.6              
ss_cold_low iback=160n ibias=60n qsel=2.0 34.2   2.011  3.512        243.7          2.528        156.8          met 
ss_cold_low iback=160n ibias=60n qsel=3.0 34.4   4.257  7.587        243.7          2.522        174.6              
ss_cold_low iback=20n ibias=20n qsel=0.0  11.75  0.4728 0.8646       72.34          2.154        325                
ss_cold_low iback=20n ibias=20n qsel=1.0  12.05  0.9505 1.783        81.01          2.085        362                
ss_cold_low iback=20n ibias=20n qsel=2.0  12.1   1.938  3.704        80.98          2.054        384            met 
ss_cold_low iback=20n ibias=20n qsel=3.0  12.1   4.051  7.863        80.98          2.045        396.4              
ss_cold_low iback=20n ibias=60n qsel=0.0  28.97  0.513  0.8282       129.8          2.484        63.63              
ss_cold_low iback=20n ibias=60n qsel=1.0  32.79  0.9753 1.679        243.7          2.514        157.6              
ss_cold_low iback=20n ibias=60n qsel=2.0  33.94  1.949  3.49         243.7          2.526        183.6          met 
ss_cold_low iback=20n ibias=60n qsel=3.0  34.22  4.073  7.482        243.7          2.529        194.2              
=========== ============================= ====== ====== ============ ============== ============ ============== ====

thd
---

=========== ==================== ======= ============== ====
Corner      Setting              thd_dbc min_current_na Rows
=========== ==================== ======= ============== ====
ff_hot      iback=160n ibias=60n -43.64  213.6          met 
ff_hot_1v7  iback=160n ibias=60n -43.21  200.7          met 
ss_cold_low iback=160n ibias=60n -44.23  225.3          met 
=========== ==================== ======= ============== ====

fullscale
---------

=========== ========= ============== ============== ====
Corner      Setting   class_a_q2_pct class_a_q4_pct Rows
=========== ========= ============== ============== ====
ff_hot      ibias=20n 74.46          83.56          met 
ff_hot      ibias=40n 26.66          24.61          met 
ff_hot_1v7  ibias=20n 76.75          82.87          met 
ff_hot_1v7  ibias=40n 48.86          64.98          met 
ss_cold_low ibias=20n 66.38          79.09          met 
ss_cold_low ibias=40n 28.52          37.08          met 
=========== ========= ============== ============== ====

core
----

=========== ======= ====== ===== ====
Corner      Setting f0_khz q     Rows
=========== ======= ====== ===== ====
ff_hot      nominal 19.41  1.999 met 
ff_hot_1v7  nominal 15.04  1.976 met 
ss_cold_low nominal 23.63  1.979 met 
=========== ======= ====== ===== ====

rgc_loop
--------

=========== ======= ====== ============== ========= ========= ====
Corner      Setting pm_deg gain_error_pct vpd_min_v vpd_max_v Rows
=========== ======= ====== ============== ========= ========= ====
ff_hot      nominal 89.921 0.35532        0.41557   0.46158   met 
ff_hot_1v7  nominal 89.457 0.95106        0.40988   0.45587   met 
ss_cold_low nominal 77.144 2.1351         0.53222   0.57412   met 
=========== ======= ====== ============== ========= ========= ====

tia_loop
--------

=========== ======= ====== ====
Corner      Setting pm_deg Rows
=========== ======= ====== ====
ff_hot      nominal 70.209 met 
ff_hot_1v7  nominal 74.951 met 
ss_cold_low nominal 71.021 met 
=========== ======= ====== ====

clamp
-----

=========== ======= ============== ============= ====
Corner      Setting clamp_error_mv clamp_step_mv Rows
=========== ======= ============== ============= ====
ff_hot      nominal 17.357         13.001        met 
ff_hot_1v7  nominal 14.937         10.622        met 
ss_cold_low nominal 9.896          5.6183        met 
=========== ======= ============== ============= ====

bias_ok
-------

=========== ======= ============ ========== ====
Corner      Setting threshold_na falling_na Rows
=========== ======= ============ ========== ====
ff_hot      nominal 12.362       12.362     met 
ff_hot_1v7  nominal 8.0306       8.0306     met 
ss_cold_low nominal 10.456       10.456     met 
=========== ======= ============ ========== ====

startup
-------

=========== ======= =============== ============== ============ =========== ====
Corner      Setting enable_error_mv ok_low_us_20na y1_error_pct balance_pct Rows
=========== ======= =============== ============== ============ =========== ====
ff_hot      nominal 16.04           0              2.882        0.2899      met 
ff_hot_1v7  nominal 13.91           0              1.599        0.0501      met 
ss_cold_low nominal 24.24           0              2.246        0.2416      met 
=========== ======= =============== ============== ============ =========== ====

overload
--------

=========== ======= =============== =============== =========== ====
Corner      Setting out_recovery_mv y1_recovery_pct vlo_step_mv Rows
=========== ======= =============== =============== =========== ====
ff_hot      nominal 1.192           2.603           71.34       met 
ff_hot_1v7  nominal 1.546           2.626           70.46       met 
ss_cold_low nominal 0.6191          2.438           61.95       met 
=========== ======= =============== =============== =========== ====

Runs marked miss: 0.
