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
ff_hot      iback=160n ibias=20n qsel=0.0 10     0.4903 1.05         72.22          2.387        837.5              
ff_hot      iback=160n ibias=20n qsel=1.0 10.06  0.9865 2.17         65.5           2.423        875.4              
ff_hot      iback=160n ibias=20n qsel=2.0 10.06  2.038  4.544        62.72          2.457        896.5          met 
ff_hot      iback=160n ibias=20n qsel=3.0 10.04  4.297  9.813        61.46          2.448        907.8              
ff_hot      iback=160n ibias=60n qsel=0.0 26.22  0.5301 1.002        241.1          1.38         595.9              
ff_hot      iback=160n ibias=60n qsel=1.0 28.3   1.003  2.064        241.1          1.407        666.9              
ff_hot      iback=160n ibias=60n qsel=2.0 29     2.031  4.325        241            1.42         709.2          met 
ff_hot      iback=160n ibias=60n qsel=3.0 29.16  4.383  9.431        241            1.426        732.8              
ff_hot      iback=20n ibias=20n qsel=0.0  9.93   0.4808 1.059        79.94          2.085        906.6              
ff_hot      iback=20n ibias=20n qsel=1.0  10.07  0.9664 2.19         79.9           2.144        957.2              
ff_hot      iback=20n ibias=20n qsel=2.0  10.08  1.983  4.568        79.88          2.169        987.4          met 
ff_hot      iback=20n ibias=20n qsel=3.0  10.07  4.13   9.741        79.87          2.183        1004               
ff_hot      iback=20n ibias=60n qsel=0.0  25.68  0.5248 1.002        236.7          1.342        635.1              
ff_hot      iback=20n ibias=60n qsel=1.0  28.04  0.9906 2.062        241.2          1.356        716.5              
ff_hot      iback=20n ibias=60n qsel=2.0  28.84  1.997  4.315        241.2          1.366        767.1          met 
ff_hot      iback=20n ibias=60n qsel=3.0  29.02  4.259  9.353        241.2          1.372        780.4              
ff_hot_1v7  iback=160n ibias=20n qsel=0.0 7.675  0.4978 1.361        71.19          2.266        642.2              
ff_hot_1v7  iback=160n ibias=20n qsel=1.0 7.818  0.9863 2.804        64.51          2.299        679.7              
ff_hot_1v7  iback=160n ibias=20n qsel=2.0 7.846  2.016  5.825        61.75          2.174        700.9          met 
ff_hot_1v7  iback=160n ibias=20n qsel=3.0 7.842  4.208  12.41        60.48          2.293        711.9              
ff_hot_1v7  iback=160n ibias=60n qsel=0.0 19.39  0.5493 1.271        239            1.282        400.9              
ff_hot_1v7  iback=160n ibias=60n qsel=1.0 21.61  1.01   2.595        238.9          1.308        471.7              
ff_hot_1v7  iback=160n ibias=60n qsel=2.0 22.54  2.009  5.387        238.9          1.321        513.8          met 
ff_hot_1v7  iback=160n ibias=60n qsel=3.0 22.78  4.186  11.5         238.9          1.327        537.3              
ff_hot_1v7  iback=20n ibias=20n qsel=0.0  7.624  0.4878 1.374        78.99          1.989        711.4              
ff_hot_1v7  iback=20n ibias=20n qsel=1.0  7.824  0.9665 2.833        78.95          2.044        761.7              
ff_hot_1v7  iback=20n ibias=20n qsel=2.0  7.866  1.964  5.876        78.94          2.069        791.7          met 
ff_hot_1v7  iback=20n ibias=20n qsel=3.0  7.87   4.034  12.36        78.93          2.077        808.5              
ff_hot_1v7  iback=20n ibias=60n qsel=0.0  19.05  0.5421 1.272        231.2          1.248        440.2              
ff_hot_1v7  iback=20n ibias=60n qsel=1.0  21.43  0.9966 2.598        239.1          1.261        521.4              
ff_hot_1v7  iback=20n ibias=60n qsel=2.0  22.42  1.977  5.389        239.1          1.271        571.8          met 
ff_hot_1v7  iback=20n ibias=60n qsel=3.0  22.68  4.081  11.45        239.1          1.276        583.5              
ss_cold_low iback=160n ibias=20n qsel=0.0 12.37  0.492  0.8637       83.19          1.905        272.3              
ss_cold_low iback=160n ibias=20n qsel=1.0 12.47  0.9804 1.772        73.61          1.862        302.9              
ss_cold_low iback=160n ibias=20n qsel=2.0 12.46  2.01   3.685        69.19          1.84         319.9          met 
ss_cold_low iback=160n ibias=20n qsel=3.0 12.44  4.227  7.893        67.18          1.832        328.9              
ss_cold_low iback=160n ibias=60n qsel=0.0 32.11  0.5395 0.8266       252.2          2.553        67.65              
ss_cold_low iback=160n ibias=60n qsel=1.0 34.82  1.01   1.696        252.2          2.54         125.6              
ss_cold_low iback=160n ibias=60n qsel=2.0 35.81  2.021  3.522        252.2          2.529        160.4          met 
ss_cold_low iback=160n ibias=60n qsel=3.0 36.03  4.23   7.578        252.2          2.524        179.7              
ss_cold_low iback=20n ibias=20n qsel=0.0  12.14  0.4751 0.8624       76.48          2.166        328.6              
ss_cold_low iback=20n ibias=20n qsel=1.0  12.43  0.9536 1.779        83.36          2.094        369                
ss_cold_low iback=20n ibias=20n qsel=2.0  12.48  1.948  3.692        83.34          2.061        393            met 
ss_cold_low iback=20n ibias=20n qsel=3.0  12.48  4.042  7.827        83.34          2.057        406.5              
ss_cold_low iback=20n ibias=60n qsel=0.0  30.89  0.5292 0.8337       158.5          2.483        79.22              
ss_cold_low iback=20n ibias=60n qsel=1.0  34.37  0.9912 1.691        252.1          2.517        163.5              
ss_cold_low iback=20n ibias=60n qsel=2.0  35.55  1.979  3.507        252.2          2.524        189.7          met 
ss_cold_low iback=20n ibias=60n qsel=3.0  35.83  4.102  7.502        252.2          2.525        201                
=========== ============================= ====== ====== ============ ============== ============ ============== ====

thd
---

=========== ==================== ======= ============== ====
Corner      Setting              thd_dbc min_current_na Rows
=========== ==================== ======= ============== ====
ff_hot      iback=160n ibias=60n -44.72  218.4          met 
ff_hot_1v7  iback=160n ibias=60n -43.73  208.2          met 
ss_cold_low iback=160n ibias=60n -46.08  234.5          met 
=========== ==================== ======= ============== ====

fullscale
---------

=========== ========= ============== ============== ====
Corner      Setting   class_a_q2_pct class_a_q4_pct Rows
=========== ========= ============== ============== ====
ff_hot      ibias=20n 74.08          83.03          met 
ff_hot      ibias=40n 26.01          21.02          met 
ff_hot_1v7  ibias=20n 76.78          83.6           met 
ff_hot_1v7  ibias=40n 5.09e-06       84.72          miss
ss_cold_low ibias=20n 65.28          78.79          met 
ss_cold_low ibias=40n 31.21          43.72          met 
=========== ========= ============== ============== ====

core
----

=========== ======= ====== ===== ====
Corner      Setting f0_khz q     Rows
=========== ======= ====== ===== ====
ff_hot      nominal 19.67  2.029 met 
ff_hot_1v7  nominal 15.5   1.995 met 
ss_cold_low nominal 24.68  1.997 met 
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
ff_hot      nominal 18.63           0              1.771        0.03596     met 
ff_hot_1v7  nominal 15.36           0              1.77         0.1067      met 
ss_cold_low nominal 28.06           0              2.333        0.03222     met 
=========== ======= =============== ============== ============ =========== ====

Runs marked miss: 1.
