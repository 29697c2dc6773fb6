Crossings
=========

This file is written by ``make crossings`` (``python3 -m llano.crossings``), which runs each
block's shortest bench once at the two crossings of the specification's ranges that the
sign-off corners leave out. The core is simulated from its extracted layout and the other
blocks from their schematics. The figures are records and gate nothing. A run is marked met
or miss against the row of the same figure, where one exists; the rows hold at 100 nA of
background and I_B = 40 nA, so a miss under other conditions is listed rather than failed.
Q is judged only at its nominal setting (qsel = 2), and f0 only at I_B = 40 nA.

- ss_cold_low: ss, 1.7 V, 0 C, resistors and capacitors low
- ff_hot_1v7: ff, 1.7 V, 70 C, resistors and capacitors high
- ff_hot: ff, 1.9 V, 70 C, resistors and capacitors low (a sign-off corner, for the leakage of the damping groups)

ac
--

=========== ============================= ====== ====== ============ ============== ============ ============== ====
Corner      Setting                       f0_khz q      zt_peak_mohm min_current_na y1_error_pct cascode_vds_mv Rows
=========== ============================= ====== ====== ============ ============== ============ ============== ====
ff_hot      iback=160n ibias=20n qsel=0.0 9.968  0.4908 1.043        72.79          2.38         834.9              
ff_hot      iback=160n ibias=20n qsel=1.0 10.02  0.9884 2.161        65.6           2.416        871.2              
ff_hot      iback=160n ibias=20n qsel=2.0 10     2.042  4.529        62.68          2.453        891.4          met 
ff_hot      iback=160n ibias=20n qsel=3.0 9.988  4.286  9.768        61.35          2.44         902.2              
ff_hot      iback=160n ibias=60n qsel=0.0 26.02  0.5279 0.9861       241.1          1.385        594.1              
ff_hot      iback=160n ibias=60n qsel=1.0 28.01  0.9999 2.041        241            1.411        662.1              
ff_hot      iback=160n ibias=60n qsel=2.0 28.66  2.025  4.286        241            1.425        702.6          met 
ff_hot      iback=160n ibias=60n qsel=3.0 28.81  4.314  9.339        241            1.43         725.2              
ff_hot      iback=20n ibias=20n qsel=0.0  9.885  0.48   1.052        79.9           2.082        900.7              
ff_hot      iback=20n ibias=20n qsel=1.0  10.03  0.9646 2.179        79.86          2.141        948.8              
ff_hot      iback=20n ibias=20n qsel=2.0  10.05  1.977  4.548        79.84          2.165        977.4          met 
ff_hot      iback=20n ibias=20n qsel=3.0  10.04  4.102  9.681        79.83          2.179        993.3              
ff_hot      iback=20n ibias=60n qsel=0.0  25.32  0.5181 0.9843       214            1.359        631.1              
ff_hot      iback=20n ibias=60n qsel=1.0  27.7   0.9809 2.036        241.1          1.365        709.1              
ff_hot      iback=20n ibias=60n qsel=2.0  28.51  1.976  4.265        241.1          1.374        757.6          met 
ff_hot      iback=20n ibias=60n qsel=3.0  28.7   4.153  9.21         241.1          1.378        769.6              
ff_hot_1v7  iback=160n ibias=20n qsel=0.0 7.646  0.4986 1.351        71.86          2.259        639.7              
ff_hot_1v7  iback=160n ibias=20n qsel=1.0 7.777  0.9883 2.791        64.65          2.293        675.8              
ff_hot_1v7  iback=160n ibias=20n qsel=2.0 7.799  2.023  5.809        61.7           2.309        695.8          met 
ff_hot_1v7  iback=160n ibias=20n qsel=3.0 7.795  4.25   12.41        60.39          2.281        706.5              
ff_hot_1v7  iback=160n ibias=60n qsel=0.0 19.22  0.5476 1.249        239            1.288        399.8              
ff_hot_1v7  iback=160n ibias=60n qsel=1.0 21.36  1.007  2.566        238.9          1.314        467.4              
ff_hot_1v7  iback=160n ibias=60n qsel=2.0 22.25  2.003  5.339        238.9          1.326        507.7          met 
ff_hot_1v7  iback=160n ibias=60n qsel=3.0 22.48  4.12   11.36        238.9          1.331        530.1              
ff_hot_1v7  iback=20n ibias=20n qsel=0.0  7.588  0.4869 1.364        78.97          1.986        705.6              
ff_hot_1v7  iback=20n ibias=20n qsel=1.0  7.792  0.9646 2.819        78.94          2.041        753.4              
ff_hot_1v7  iback=20n ibias=20n qsel=2.0  7.839  1.959  5.85         78.92          2.066        781.8          met 
ff_hot_1v7  iback=20n ibias=20n qsel=3.0  7.847  4.031  12.32        78.91          2.074        797.7              
ff_hot_1v7  iback=20n ibias=60n qsel=0.0  18.73  0.5349 1.249        206            1.268        436.7              
ff_hot_1v7  iback=20n ibias=60n qsel=1.0  21.14  0.9873 2.565        239            1.272        514.4              
ff_hot_1v7  iback=20n ibias=60n qsel=2.0  22.13  1.954  5.329        239            1.28         562.7          met 
ff_hot_1v7  iback=20n ibias=60n qsel=3.0  22.4   3.995  11.27        239            1.285        573                
ss_cold_low iback=160n ibias=20n qsel=0.0 12.33  0.4926 0.8563       83.23          1.915        267.6              
ss_cold_low iback=160n ibias=20n qsel=1.0 12.41  0.9822 1.761        73.94          1.874        296.4              
ss_cold_low iback=160n ibias=20n qsel=2.0 12.4   2.016  3.668        69.27          1.853        312.3          met 
ss_cold_low iback=160n ibias=20n qsel=3.0 12.37  4.268  7.877        67.17          1.846        320.7              
ss_cold_low iback=160n ibias=60n qsel=0.0 31.75  0.5351 0.8082       252.2          2.548        63.6               
ss_cold_low iback=160n ibias=60n qsel=1.0 34.37  1.004  1.669        252.2          2.543        117.8              
ss_cold_low iback=160n ibias=60n qsel=2.0 35.32  2.01   3.476        252.2          2.535        150.6          met 
ss_cold_low iback=160n ibias=60n qsel=3.0 35.52  4.18   7.47         252.2          2.53         168.8              
ss_cold_low iback=20n ibias=20n qsel=0.0  12.07  0.473  0.8566       73.24          2.173        320                
ss_cold_low iback=20n ibias=20n qsel=1.0  12.39  0.9505 1.766        83.39          2.106        357.7              
ss_cold_low iback=20n ibias=20n qsel=2.0  12.44  1.939  3.668        83.37          2.076        380            met 
ss_cold_low iback=20n ibias=20n qsel=3.0  12.45  4.025  7.773        83.37          2.074        392.5              
ss_cold_low iback=20n ibias=60n qsel=0.0  29.47  0.5114 0.8263       132.2          2.52         53.94              
ss_cold_low iback=20n ibias=60n qsel=1.0  33.81  0.9762 1.662        252.2          2.515        149.5              
ss_cold_low iback=20n ibias=60n qsel=2.0  35.03  1.946  3.454        252.2          2.529        175.9          met 
ss_cold_low iback=20n ibias=60n qsel=3.0  35.35  4.048  7.387        252.2          2.532        186.8              
=========== ============================= ====== ====== ============ ============== ============ ============== ====

thd
---

=========== ==================== ======= ============== ====
Corner      Setting              thd_dbc min_current_na Rows
=========== ==================== ======= ============== ====
ff_hot      iback=160n ibias=60n -43.81  218.2          met 
ff_hot_1v7  iback=160n ibias=60n -43.15  207.9          met 
ss_cold_low iback=160n ibias=60n -44.39  234.3          met 
=========== ==================== ======= ============== ====

fullscale
---------

=========== ========= ============== ============== ====
Corner      Setting   class_a_q2_pct class_a_q4_pct Rows
=========== ========= ============== ============== ====
ff_hot      ibias=20n 74.1           83.08          met 
ff_hot      ibias=40n 27.11          22.55          met 
ff_hot_1v7  ibias=20n 76.97          82.88          met 
ff_hot_1v7  ibias=40n 47.32          62.96          met 
ss_cold_low ibias=20n 65.16          77.35          met 
ss_cold_low ibias=40n 31.71          43.96          met 
=========== ========= ============== ============== ====

core
----

=========== ======= ====== ===== ====
Corner      Setting f0_khz q     Rows
=========== ======= ====== ===== ====
ff_hot      nominal 19.54  2.032 met 
ff_hot_1v7  nominal 15.38  1.998 met 
ss_cold_low nominal 24.46  2     met 
=========== ======= ====== ===== ====

rgc_loop
--------

=========== ======= ====== ============== ========= ========= ====
Corner      Setting pm_deg gain_error_pct vpd_min_v vpd_max_v Rows
=========== ======= ====== ============== ========= ========= ====
ff_hot      nominal 92.014 0.32095        0.41611   0.4621    met 
ff_hot_1v7  nominal 91.695 0.85006        0.41041   0.45639   met 
ss_cold_low nominal 80.476 1.8145         0.52999   0.57186   met 
=========== ======= ====== ============== ========= ========= ====

tia_loop
--------

=========== ======= ====== ====
Corner      Setting pm_deg Rows
=========== ======= ====== ====
ff_hot      nominal 68.579 met 
ff_hot_1v7  nominal 71.479 met 
ss_cold_low nominal 73.299 met 
=========== ======= ====== ====

clamp
-----

=========== ======= ============== ============= ====
Corner      Setting clamp_error_mv clamp_step_mv Rows
=========== ======= ============== ============= ====
ff_hot      nominal 6.6961         13.934        met 
ff_hot_1v7  nominal 8.9714         11.653        met 
ss_cold_low nominal 24.006         4.2836        met 
=========== ======= ============== ============= ====

bias_ok
-------

=========== ======= ============ ========== ====
Corner      Setting threshold_na falling_na Rows
=========== ======= ============ ========== ====
ff_hot      nominal 12.674       12.674     met 
ff_hot_1v7  nominal 8.2164       8.2164     met 
ss_cold_low nominal 10.627       10.627     met 
=========== ======= ============ ========== ====

startup
-------

=========== ======= =============== ============== ============ =========== ====
Corner      Setting enable_error_mv ok_low_us_20na y1_error_pct balance_pct Rows
=========== ======= =============== ============== ============ =========== ====
ff_hot      nominal 18.63           0              2.801        0.164       met 
ff_hot_1v7  nominal 15.36           0              1.856        0.3266      met 
ss_cold_low nominal 28.06           0              2.262        0.1468      met 
=========== ======= =============== ============== ============ =========== ====

overload
--------

=========== ======= =============== =============== =========== ====
Corner      Setting out_recovery_mv y1_recovery_pct vlo_step_mv Rows
=========== ======= =============== =============== =========== ====
ff_hot      nominal 1.051           2.48            69.58       met 
ff_hot_1v7  nominal 2.941           2.851           68.28       met 
ss_cold_low nominal 0.5436          2.449           59.11       met 
=========== ======= =============== =============== =========== ====

Runs marked miss: 0.
