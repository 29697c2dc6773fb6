Crossings
=========

This file is written by ``make crossings`` (``python3 -m llano.crossings``), which runs each
block's shortest bench once at the two crossings of the specification's ranges that the
sign-off corners leave out. The core is simulated from its extracted layout and the other
blocks from their schematics. The figures are records and gate nothing. A run is marked met
or miss against the row of the same figure, where one exists; the rows hold at 100 nA of
background and I_B = 40 nA, so a miss under other conditions is listed rather than failed.
Q is judged only at its nominal setting (qsel = 2).

- ss_cold_low: ss, 1.7 V, 0 C, resistors and capacitors low
- ff_hot_1v7: ff, 1.7 V, 70 C, resistors and capacitors high

ac
--

=========== ============================= ======== ======== ============ ============== ============== ====
Corner      Setting                       f0_khz   q        zt_peak_mohm min_current_na cascode_vds_mv Rows
=========== ============================= ======== ======== ============ ============== ============== ====
ff_hot_1v7  iback=160n ibias=20n qsel=0.0 7.548    0.5059   1.355        78.43          no value       miss
ff_hot_1v7  iback=160n ibias=20n qsel=1.0 7.785    0.9908   2.791        69.21          no value       miss
ff_hot_1v7  iback=160n ibias=20n qsel=2.0 7.844    2.017    5.796        65.51          no value       miss
ff_hot_1v7  iback=160n ibias=20n qsel=3.0 7.847    4.197    12.33        63.82          no value       miss
ff_hot_1v7  iback=160n ibias=60n qsel=0.0 18.34    0.5626   1.232        251.5          no value       miss
ff_hot_1v7  iback=160n ibias=60n qsel=1.0 21.08    1.015    2.499        251.5          no value       miss
ff_hot_1v7  iback=160n ibias=60n qsel=2.0 22.37    2.008    5.175        251.4          no value       miss
ff_hot_1v7  iback=160n ibias=60n qsel=3.0 22.74    4.174    11.04        251.4          no value       miss
ff_hot_1v7  iback=20n ibias=20n qsel=0.0  7.444    0.4929   1.368        83.03          no value       miss
ff_hot_1v7  iback=20n ibias=20n qsel=1.0  7.767    0.9686   2.819        82.98          no value       miss
ff_hot_1v7  iback=20n ibias=20n qsel=2.0  7.849    1.963    5.845        82.96          no value       miss
ff_hot_1v7  iback=20n ibias=20n qsel=3.0  7.863    4.031    12.3         82.94          no value       miss
ff_hot_1v7  iback=20n ibias=60n qsel=0.0  17.9     0.5525   1.236        171.9          no value       miss
ff_hot_1v7  iback=20n ibias=60n qsel=1.0  20.85    1        2.503        251.6          no value       miss
ff_hot_1v7  iback=20n ibias=60n qsel=2.0  22.22    1.975    5.178        251.6          no value       miss
ff_hot_1v7  iback=20n ibias=60n qsel=3.0  22.62    4.066    10.99        251.6          no value       miss
ss_cold_low iback=160n ibias=20n qsel=0.0 12.21    0.4984   0.8616       87.59          no value       miss
ss_cold_low iback=160n ibias=20n qsel=1.0 12.43    0.9837   1.767        79.36          no value       miss
ss_cold_low iback=160n ibias=20n qsel=2.0 12.46    2.01     3.673        73.62          no value       miss
ss_cold_low iback=160n ibias=20n qsel=3.0 12.45    4.215    7.854        71.05          no value       miss
ss_cold_low iback=160n ibias=60n qsel=0.0 30.46    0.5522   0.8063       265.9          no value       miss
ss_cold_low iback=160n ibias=60n qsel=1.0 34.08    1.017    1.648        265.9          no value       miss
ss_cold_low iback=160n ibias=60n qsel=2.0 35.59    2.022    3.417        265.8          no value       miss
ss_cold_low iback=160n ibias=60n qsel=3.0 35.98    4.218    7.342        265.8          no value       miss
ss_cold_low iback=20n ibias=20n qsel=0.0  11.82    0.4759   0.8602       55.84          no value       miss
ss_cold_low iback=20n ibias=20n qsel=1.0  12.34    0.9535   1.772        87.76          no value       miss
ss_cold_low iback=20n ibias=20n qsel=2.0  12.45    1.944    3.677        87.73          no value       miss
ss_cold_low iback=20n ibias=20n qsel=3.0  12.46    4.037    7.793        87.73          no value       miss
ss_cold_low iback=20n ibias=60n qsel=0.0  no value no value no value     no value       no value       miss
ss_cold_low iback=20n ibias=60n qsel=1.0  33.52    0.9964   1.645        242.5          no value       miss
ss_cold_low iback=20n ibias=60n qsel=2.0  35.26    1.977    3.404        265.8          no value       miss
ss_cold_low iback=20n ibias=60n qsel=3.0  35.72    4.086    7.268        265.8          no value       miss
=========== ============================= ======== ======== ============ ============== ============== ====

thd
---

=========== ==================== ======= ============== ====
Corner      Setting              thd_dbc min_current_na Rows
=========== ==================== ======= ============== ====
ff_hot_1v7  iback=160n ibias=60n -43.02  220.6          met 
ss_cold_low iback=160n ibias=60n -45.24  248            met 
=========== ==================== ======= ============== ====

fullscale
---------

=========== ========= ============== ============== ====
Corner      Setting   class_a_q2_pct class_a_q4_pct Rows
=========== ========= ============== ============== ====
ff_hot_1v7  ibias=20n 77             83.76          met 
ff_hot_1v7  ibias=40n 0.1661         0.1568         miss
ss_cold_low ibias=20n 66.45          79.46          met 
ss_cold_low ibias=40n 29.89          43.08          met 
=========== ========= ============== ============== ====

core
----

=========== ======= ====== ===== ====
Corner      Setting f0_khz q     Rows
=========== ======= ====== ===== ====
ff_hot_1v7  nominal 15.5   1.993 met 
ss_cold_low nominal 24.66  1.993 met 
=========== ======= ====== ===== ====

rgc_loop
--------

=========== ======= ====== ============== ========= ========= ====
Corner      Setting pm_deg gain_error_pct vpd_min_v vpd_max_v Rows
=========== ======= ====== ============== ========= ========= ====
ff_hot_1v7  nominal 91.695 0.85006        0.41041   0.45639   met 
ss_cold_low nominal 80.476 1.8145         0.52999   0.57186   met 
=========== ======= ====== ============== ========= ========= ====

tia_loop
--------

=========== ======= ====== ====
Corner      Setting pm_deg Rows
=========== ======= ====== ====
ff_hot_1v7  nominal 77.157 met 
ss_cold_low nominal 73.534 met 
=========== ======= ====== ====

clamp
-----

=========== ======= ============== ============= ====
Corner      Setting clamp_error_mv clamp_step_mv Rows
=========== ======= ============== ============= ====
ff_hot_1v7  nominal 20.619         0.0044        met 
ss_cold_low nominal 20.616         0.0051        met 
=========== ======= ============== ============= ====

Runs marked miss: 33.
