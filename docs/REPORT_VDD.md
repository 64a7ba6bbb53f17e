<!-- Committed copy of build/ci-vdd/vdd_report.md, written by the CTest case vdd_run when .ci/run ran on a fresh clone of commit 686465b with an empty HOME on 2026-12-17 on 2 cores (taskset -c 0,1, nothing else running; CI wall time 2140 s, 777 CTest cases passed, 0 failed). The plot is docs/vdd_plot.svg. Regenerate with: bash scripts/test.sh, then copy build/ci-vdd/vdd_report.md and vdd_plot.svg. -->

# Wulk VDD-fit report, ss_n40C (ss models, -40 degC), library at ss_n40C_1v50

Made by `wulk vdd` into run folder `/tmp/ci2.HS8z/wulk/build/ci-vdd`, specification `/tmp/ci2.HS8z/wulk/spec/spec.json`. Every figure below comes from that run's ngspice runs.

## Runs

- ngspice runs: 449, ngspice CPU 1732.5 s (model loading 52.4 s); measuring wall time 1578.8 s.

| kind | runs | CPU s |
|---|---|---|
| common | 10 | 46.6 |
| indep | 320 | 363.0 |
| leakage | 5 | 0.8 |
| nldm | 74 | 1008.8 |
| pincap | 8 | 1.8 |
| refine | 32 | 311.6 |

Sample voltages: ss_n40C_1v28 (settle x3, largest step 4.0 ps) ss_n40C_1v44 (settle x2, largest step 3.0 ps) ss_n40C_1v60 (settle x2, largest step 2.0 ps) ss_n40C_1v76 (settle x1.5, largest step 2.0 ps); common grid: the kit grid of ss_n40C_1v44 with the breakpoints that its refinement at each of 1.76 V added.

## Gate c at each sample voltage (extracted netlists, limit 10 %)

### ss_n40C_1v28 (1.28 V), against sky130_fd_sc_hd__ss_n40C_1v28.lib

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted): median |err| 2.496 % (24.827 ps), worst -7.860 % at (index_1 0.01, index_2 0.0663857), worst -307.534 ps at (index_1 0.223607, index_2 0.0663857), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted): median |err| 0.556 % (3.004 ps), worst -2.764 % at (index_1 5, index_2 0.0005), worst -98.590 ps at (index_1 5, index_2 0.00576132), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted): median |err| 7.885 % (40.269 ps), worst -9.978 % at (index_1 0.0793701, index_2 0.0130129), worst -472.239 ps at (index_1 0.01, index_2 0.0663857), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted): median |err| 1.064 % (1.667 ps), worst +3.178 % at (index_1 1.77477, index_2 0.0005), worst +5.203 ps at (index_1 5, index_2 0.0293916), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted): median |err| 5.269 % (50.462 ps), worst -8.873 % at (index_1 0.0281727, index_2 0.153361), worst -370.118 ps at (index_1 5, index_2 0.153361), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted): median |err| 3.044 % (14.491 ps), worst -7.272 % at (index_1 0.0281727, index_2 0.153361), worst -211.453 ps at (index_1 5, index_2 0.153361), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted): median |err| 7.471 % (25.574 ps), worst -9.968 % at (index_1 0.0281727, index_2 0.059055), worst -493.275 ps at (index_1 5, index_2 0.153361), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted): median |err| 5.553 % (14.206 ps), worst -8.428 % at (index_1 0.01, index_2 0.059055), worst -287.104 ps at (index_1 0.629961, index_2 0.153361), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted): median |err| 4.135 % (34.845 ps), worst +6.992 % at (index_1 0.01, index_2 0.0005), worst +168.687 ps at (index_1 5, index_2 0.0423854), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted): median |err| 19.940 % (309.334 ps), worst -27.635 % at (index_1 0.01, index_2 0.0005), worst -456.566 ps at (index_1 5, index_2 0.103007), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted): median |err| 0.852 % (4.839 ps), worst +5.390 % at (index_1 0.0281727, index_2 0.0005), worst +12.050 ps at (index_1 5, index_2 0.103007), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted): median |err| 12.962 % (30.717 ps), worst -24.240 % at (index_1 0.223607, index_2 0.0005), worst -45.651 ps at (index_1 0.223607, index_2 0.103007), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted): median |err| 1.988 % (23.091 ps), worst -3.183 % at (index_1 5, index_2 0.0005), worst -136.320 ps at (index_1 5, index_2 0.00121512), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted): median |err| 16.489 % (253.992 ps), worst -22.693 % at (index_1 0.01, index_2 0.0005), worst -302.889 ps at (index_1 5, index_2 0.103007), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted): median |err| 0.637 % (5.112 ps), worst +5.210 % at (index_1 1.77477, index_2 0.0005), worst -21.524 ps at (index_1 5, index_2 0.103007), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted): median |err| 13.532 % (28.034 ps), worst -22.931 % at (index_1 0.629961, index_2 0.0005), worst -46.043 ps at (index_1 1.77477, index_2 0.103007), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted): median |err| 2.232 % (26.898 ps), worst -5.952 % at (index_1 0.01, index_2 0.0961404), worst -228.506 ps at (index_1 0.01, index_2 0.0961404), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted): median |err| 10.507 % (235.248 ps), worst -13.528 % at (index_1 0.01, index_2 0.0005), worst -298.107 ps at (index_1 5, index_2 0.0961404), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted): median |err| 5.546 % (24.076 ps), worst -7.163 % at (index_1 0.0281727, index_2 0.00693327), worst -345.140 ps at (index_1 1.77477, index_2 0.0961404), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted): median |err| 9.910 % (30.456 ps), worst -14.203 % at (index_1 0.0793701, index_2 0.0005), worst -39.153 ps at (index_1 1.77477, index_2 0.0961404), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted): median |err| 3.644 % (25.941 ps), worst +6.039 % at (index_1 5, index_2 0.0005), worst -221.036 ps at (index_1 0.01, index_2 0.0961404), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted): median |err| 10.709 % (253.066 ps), worst -13.114 % at (index_1 0.01, index_2 0.00120123), worst -435.126 ps at (index_1 5, index_2 0.0961404), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted): median |err| 5.826 % (25.694 ps), worst -7.581 % at (index_1 0.223607, index_2 0.0400175), worst -349.896 ps at (index_1 5, index_2 0.0961404), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted): median |err| 10.015 % (31.532 ps), worst -13.826 % at (index_1 0.629961, index_2 0.0005), worst -36.653 ps at (index_1 1.77477, index_2 0.0961404), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted): median |err| 8.472 % (86.206 ps), worst -14.380 % at (index_1 0.01, index_2 0.038157), worst -588.517 ps at (index_1 0.0281727, index_2 0.038157), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted): median |err| 4.790 % (52.196 ps), worst -7.352 % at (index_1 0.01, index_2 0.00102976), worst -138.542 ps at (index_1 5, index_2 0.00212082), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted): median |err| 13.339 % (102.892 ps), worst -15.356 % at (index_1 0.223607, index_2 0.038157), worst -768.096 ps at (index_1 0.223607, index_2 0.038157), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted): median |err| 2.788 % (4.288 ps), worst -4.853 % at (index_1 0.223607, index_2 0.0005), worst +19.416 ps at (index_1 1.77477, index_2 0.038157), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted): median |err| 10.340 % (161.007 ps), worst -14.651 % at (index_1 0.0281727, index_2 0.038157), worst -735.790 ps at (index_1 5, index_2 0.038157), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted): median |err| 6.524 % (18.670 ps), worst +12.412 % at (index_1 0.01, index_2 0.0005), worst +153.422 ps at (index_1 5, index_2 0.0005), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted): median |err| 13.110 % (102.890 ps), worst -15.262 % at (index_1 0.01, index_2 0.038157), worst -762.531 ps at (index_1 0.01, index_2 0.038157), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted): median |err| 6.191 % (7.123 ps), worst +15.643 % at (index_1 0.0793701, index_2 0.0005), worst +32.197 ps at (index_1 0.0281727, index_2 0.038157), 49 entries, limit 10.000 %
GATE kit_median: FAIL (22 of 32 tables within limit)
```

### ss_n40C_1v44 (1.44 V), against sky130_fd_sc_hd__ss_n40C_1v44.lib

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted): median |err| 2.289 % (15.797 ps), worst +4.008 % at (index_1 5, index_2 0.0005), worst -129.008 ps at (index_1 0.0793701, index_2 0.12971), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted): median |err| 2.205 % (9.367 ps), worst +4.631 % at (index_1 0.01, index_2 0.0005), worst -83.573 ps at (index_1 5, index_2 0.00805325), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted): median |err| 3.122 % (11.152 ps), worst -4.739 % at (index_1 5, index_2 0.0203378), worst -207.505 ps at (index_1 0.629961, index_2 0.12971), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted): median |err| 1.533 % (1.729 ps), worst +5.576 % at (index_1 0.0281727, index_2 0.0005), worst -27.904 ps at (index_1 0.629961, index_2 0.12971), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted): median |err| 3.004 % (20.803 ps), worst -7.085 % at (index_1 5, index_2 0.0005), worst -179.589 ps at (index_1 5, index_2 0.285349), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted): median |err| 2.404 % (13.348 ps), worst -6.489 % at (index_1 0.01, index_2 0.285349), worst -211.869 ps at (index_1 0.01, index_2 0.285349), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted): median |err| 3.039 % (6.737 ps), worst +6.143 % at (index_1 0.223607, index_2 0.0005), worst -219.878 ps at (index_1 1.77477, index_2 0.285349), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted): median |err| 5.078 % (13.679 ps), worst -7.773 % at (index_1 0.01, index_2 0.0990777), worst -308.118 ps at (index_1 0.0281727, index_2 0.285349), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted): median |err| 4.763 % (39.585 ps), worst +7.173 % at (index_1 5, index_2 0.0005), worst +258.317 ps at (index_1 5, index_2 0.189219), 49 entries, limit 10.000 %
FAIL sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted): median |err| 10.394 % (101.279 ps), worst -17.244 % at (index_1 0.01, index_2 0.0005), worst -367.159 ps at (index_1 5, index_2 0.189219), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted): median |err| 3.058 % (9.077 ps), worst +7.723 % at (index_1 0.0281727, index_2 0.0005), worst +156.535 ps at (index_1 0.223607, index_2 0.189219), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted): median |err| 4.424 % (9.682 ps), worst -11.964 % at (index_1 0.01, index_2 0.00134473), worst -46.378 ps at (index_1 5, index_2 0.189219), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted): median |err| 1.804 % (19.347 ps), worst -3.736 % at (index_1 5, index_2 0.0005), worst +127.336 ps at (index_1 0.0281727, index_2 0.189219), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted): median |err| 8.348 % (80.095 ps), worst -13.397 % at (index_1 0.01, index_2 0.00134473), worst -125.297 ps at (index_1 5, index_2 0.189219), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted): median |err| 3.330 % (9.335 ps), worst +8.026 % at (index_1 1.77477, index_2 0.0005), worst +160.026 ps at (index_1 0.223607, index_2 0.189219), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted): median |err| 7.139 % (9.882 ps), worst -11.878 % at (index_1 0.0793701, index_2 0.0005), worst -55.284 ps at (index_1 0.01, index_2 0.189219), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted): median |err| 1.907 % (11.608 ps), worst +4.086 % at (index_1 5, index_2 0.0005), worst -84.402 ps at (index_1 0.0281727, index_2 0.180827), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted): median |err| 4.346 % (56.672 ps), worst -6.336 % at (index_1 0.01, index_2 0.0013346), worst -146.047 ps at (index_1 5, index_2 0.180827), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted): median |err| 2.170 % (6.972 ps), worst +3.673 % at (index_1 0.0793701, index_2 0.0005), worst -152.422 ps at (index_1 1.77477, index_2 0.180827), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted): median |err| 3.941 % (7.794 ps), worst -6.347 % at (index_1 0.0793701, index_2 0.0005), worst -44.202 ps at (index_1 0.223607, index_2 0.180827), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted): median |err| 3.110 % (21.289 ps), worst +7.676 % at (index_1 5, index_2 0.0005), worst +144.603 ps at (index_1 5, index_2 0.0005), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted): median |err| 5.186 % (62.918 ps), worst -6.789 % at (index_1 5, index_2 0.0005), worst -266.281 ps at (index_1 5, index_2 0.180827), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted): median |err| 1.968 % (4.102 ps), worst +4.113 % at (index_1 0.0793701, index_2 0.0005), worst -146.884 ps at (index_1 0.223607, index_2 0.180827), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted): median |err| 3.916 % (9.479 ps), worst -7.398 % at (index_1 0.0281727, index_2 0.00356233), worst -43.542 ps at (index_1 1.77477, index_2 0.180827), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted): median |err| 3.798 % (29.520 ps), worst -8.056 % at (index_1 0.0281727, index_2 0.0793557), worst -323.247 ps at (index_1 0.223607, index_2 0.0793557), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted): median |err| 1.745 % (8.586 ps), worst -3.673 % at (index_1 5, index_2 0.00116342), worst -119.340 ps at (index_1 5, index_2 0.0146569), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted): median |err| 6.914 % (34.643 ps), worst -8.970 % at (index_1 0.01, index_2 0.0341044), worst -425.223 ps at (index_1 0.629961, index_2 0.0793557), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted): median |err| 1.659 % (1.936 ps), worst +4.057 % at (index_1 1.77477, index_2 0.0005), worst +22.523 ps at (index_1 0.223607, index_2 0.0793557), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted): median |err| 6.080 % (64.863 ps), worst -8.181 % at (index_1 0.01, index_2 0.0793557), worst -471.499 ps at (index_1 5, index_2 0.0793557), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted): median |err| 5.158 % (16.493 ps), worst +10.054 % at (index_1 5, index_2 0.0005), worst +132.427 ps at (index_1 5, index_2 0.0005), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted): median |err| 6.645 % (33.202 ps), worst -8.806 % at (index_1 0.223607, index_2 0.0793557), worst -441.133 ps at (index_1 0.223607, index_2 0.0793557), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted): median |err| 3.696 % (5.528 ps), worst +13.386 % at (index_1 0.0281727, index_2 0.0005), worst +27.118 ps at (index_1 0.223607, index_2 0.0793557), 49 entries, limit 10.000 %
GATE kit_median: FAIL (31 of 32 tables within limit)
```

### ss_n40C_1v60 (1.60 V), against sky130_fd_sc_hd__ss_n40C_1v60.lib

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted): median |err| 1.991 % (9.394 ps), worst +5.459 % at (index_1 5, index_2 0.0005), worst +65.829 ps at (index_1 5, index_2 0.0005), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted): median |err| 2.300 % (8.503 ps), worst +6.349 % at (index_1 0.01, index_2 0.0005), worst -74.132 ps at (index_1 5, index_2 0.0738841), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted): median |err| 0.947 % (1.862 ps), worst +4.127 % at (index_1 0.0281727, index_2 0.0005), worst -78.932 ps at (index_1 0.01, index_2 0.200663), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted): median |err| 1.952 % (1.602 ps), worst +6.588 % at (index_1 0.223607, index_2 0.0005), worst -51.619 ps at (index_1 1.77477, index_2 0.200663), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted): median |err| 1.216 % (9.584 ps), worst -9.023 % at (index_1 5, index_2 0.0005), worst -125.160 ps at (index_1 5, index_2 0.00154162), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted): median |err| 2.308 % (15.393 ps), worst -5.759 % at (index_1 0.01, index_2 0.429545), worst -212.262 ps at (index_1 0.01, index_2 0.429545), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted): median |err| 1.488 % (5.623 ps), worst +7.789 % at (index_1 0.0281727, index_2 0.0005), worst -69.246 ps at (index_1 0.223607, index_2 0.429545), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted): median |err| 4.413 % (11.311 ps), worst -6.979 % at (index_1 0.223607, index_2 0.139316), worst -323.064 ps at (index_1 1.77477, index_2 0.429545), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted): median |err| 5.108 % (40.715 ps), worst +9.280 % at (index_1 5, index_2 0.0005), worst +292.318 ps at (index_1 5, index_2 0.281535), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted): median |err| 8.186 % (49.335 ps), worst -12.045 % at (index_1 0.01, index_2 0.0014368), worst -328.259 ps at (index_1 5, index_2 0.281535), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted): median |err| 4.117 % (10.372 ps), worst +9.759 % at (index_1 0.01, index_2 0.0005), worst +216.475 ps at (index_1 0.223607, index_2 0.281535), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted): median |err| 3.133 % (4.816 ps), worst -7.733 % at (index_1 0.01, index_2 0.0014368), worst -62.134 ps at (index_1 0.0793701, index_2 0.281535), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted): median |err| 3.215 % (22.613 ps), worst +4.146 % at (index_1 0.01, index_2 0.281535), worst +165.047 ps at (index_1 0.01, index_2 0.281535), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted): median |err| 5.047 % (36.931 ps), worst -8.923 % at (index_1 0.01, index_2 0.0014368), worst -81.411 ps at (index_1 5, index_2 0.281535), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted): median |err| 4.570 % (10.906 ps), worst +9.228 % at (index_1 0.223607, index_2 0.0005), worst +211.860 ps at (index_1 0.223607, index_2 0.281535), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted): median |err| 4.170 % (4.756 ps), worst -8.277 % at (index_1 5, index_2 0.0014368), worst -62.614 ps at (index_1 0.0281727, index_2 0.281535), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted): median |err| 2.125 % (5.897 ps), worst +5.794 % at (index_1 5, index_2 0.0005), worst +76.206 ps at (index_1 5, index_2 0.0005), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted): median |err| 2.184 % (18.482 ps), worst -3.760 % at (index_1 5, index_2 0.00407208), worst -116.439 ps at (index_1 5, index_2 0.0946425), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted): median |err| 1.141 % (2.340 ps), worst +5.862 % at (index_1 0.0281727, index_2 0.0005), worst -62.887 ps at (index_1 0.223607, index_2 0.270091), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted): median |err| 2.272 % (4.699 ps), worst -3.650 % at (index_1 0.223607, index_2 0.0116209), worst -49.829 ps at (index_1 0.0281727, index_2 0.270091), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted): median |err| 3.963 % (9.877 ps), worst +9.957 % at (index_1 5, index_2 0.0005), worst +133.285 ps at (index_1 5, index_2 0.0331637), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted): median |err| 2.528 % (26.753 ps), worst -7.460 % at (index_1 5, index_2 0.0005), worst -230.925 ps at (index_1 5, index_2 0.270091), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted): median |err| 1.115 % (2.391 ps), worst +6.368 % at (index_1 0.0793701, index_2 0.0005), worst -47.410 ps at (index_1 0.0281727, index_2 0.270091), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted): median |err| 2.268 % (3.626 ps), worst -3.546 % at (index_1 0.629961, index_2 0.0014269), worst -52.305 ps at (index_1 0.629961, index_2 0.270091), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted): median |err| 2.649 % (22.055 ps), worst -4.947 % at (index_1 0.01, index_2 0.125132), worst -194.705 ps at (index_1 0.629961, index_2 0.125132), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted): median |err| 0.755 % (4.674 ps), worst -4.054 % at (index_1 5, index_2 0.0005), worst -104.933 ps at (index_1 5, index_2 0.0198565), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted): median |err| 3.928 % (15.111 ps), worst -5.730 % at (index_1 0.01, index_2 0.0498466), worst -273.868 ps at (index_1 5, index_2 0.125132), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted): median |err| 2.127 % (1.577 ps), worst +3.496 % at (index_1 0.223607, index_2 0.00125517), worst +22.916 ps at (index_1 0.629961, index_2 0.125132), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted): median |err| 4.567 % (46.598 ps), worst -9.146 % at (index_1 5, index_2 0.0005), worst -331.611 ps at (index_1 5, index_2 0.125132), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted): median |err| 4.820 % (14.086 ps), worst +14.315 % at (index_1 5, index_2 0.0005), worst +118.942 ps at (index_1 5, index_2 0.0005), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted): median |err| 3.310 % (13.628 ps), worst -5.371 % at (index_1 0.0281727, index_2 0.125132), worst -267.508 ps at (index_1 0.0281727, index_2 0.125132), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted): median |err| 2.808 % (3.344 ps), worst +11.919 % at (index_1 0.01, index_2 0.0005), worst -23.312 ps at (index_1 5, index_2 0.0498466), 49 entries, limit 10.000 %
GATE kit_median: PASS (32 of 32 tables within limit)
```

### ss_n40C_1v76 (1.76 V), against sky130_fd_sc_hd__ss_n40C_1v76.lib

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted): median |err| 2.929 % (6.437 ps), worst +5.449 % at (index_1 1.5, index_2 0.0005), worst +31.534 ps at (index_1 1.5, index_2 0.0814919), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted): median |err| 2.043 % (6.759 ps), worst +7.209 % at (index_1 0.01, index_2 0.0005), worst +8.025 ps at (index_1 0.01, index_2 0.00638326), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted): median |err| 1.423 % (2.005 ps), worst +6.284 % at (index_1 0.0230506, index_2 0.0005), worst -17.006 ps at (index_1 0.0531329, index_2 0.0814919), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted): median |err| 1.909 % (1.255 ps), worst +7.727 % at (index_1 0.0531329, index_2 0.0005), worst -12.964 ps at (index_1 0.650743, index_2 0.0814919), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted): median |err| 0.940 % (1.289 ps), worst -6.596 % at (index_1 1.5, index_2 0.0005), worst -26.937 ps at (index_1 1.5, index_2 0.00130921), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted): median |err| 2.280 % (4.599 ps), worst -5.344 % at (index_1 0.01, index_2 0.0615419), worst -59.743 ps at (index_1 0.01, index_2 0.161143), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted): median |err| 1.866 % (2.019 ps), worst +10.079 % at (index_1 0.01, index_2 0.0005), worst -11.149 ps at (index_1 0.0230506, index_2 0.161143), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted): median |err| 4.241 % (5.101 ps), worst -7.104 % at (index_1 0.122474, index_2 0.161143), worst -106.995 ps at (index_1 0.122474, index_2 0.161143), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted): median |err| 5.084 % (19.438 ps), worst +8.037 % at (index_1 1.5, index_2 0.0005), worst +92.950 ps at (index_1 1.5, index_2 0.108042), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted): median |err| 6.640 % (24.658 ps), worst -9.051 % at (index_1 0.01, index_2 0.0005), worst -83.858 ps at (index_1 1.5, index_2 0.108042), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted): median |err| 5.614 % (7.202 ps), worst +10.155 % at (index_1 0.01, index_2 0.0005), worst +65.132 ps at (index_1 1.5, index_2 0.108042), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted): median |err| 3.056 % (2.766 ps), worst -5.160 % at (index_1 0.0230506, index_2 0.00122482), worst -18.394 ps at (index_1 0.0230506, index_2 0.108042), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted): median |err| 3.531 % (12.376 ps), worst +4.628 % at (index_1 0.01, index_2 0.108042), worst +60.894 ps at (index_1 0.0531329, index_2 0.108042), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted): median |err| 4.711 % (18.969 ps), worst -6.497 % at (index_1 0.01, index_2 0.00122482), worst -33.051 ps at (index_1 1.5, index_2 0.108042), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted): median |err| 5.829 % (7.132 ps), worst +10.253 % at (index_1 0.0230506, index_2 0.0005), worst +67.822 ps at (index_1 0.0230506, index_2 0.108042), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted): median |err| 3.023 % (2.560 ps), worst -4.656 % at (index_1 1.5, index_2 0.00122482), worst -18.315 ps at (index_1 0.282311, index_2 0.108042), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted): median |err| 2.541 % (4.220 ps), worst +4.783 % at (index_1 1.5, index_2 0.0005), worst +29.479 ps at (index_1 1.5, index_2 0.105296), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted): median |err| 1.009 % (5.085 ps), worst -1.992 % at (index_1 1.5, index_2 0.00297475), worst -25.041 ps at (index_1 1.5, index_2 0.105296), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted): median |err| 1.683 % (2.177 ps), worst +7.687 % at (index_1 0.0230506, index_2 0.0005), worst -11.186 ps at (index_1 0.0230506, index_2 0.105296), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted): median |err| 1.480 % (1.287 ps), worst -2.458 % at (index_1 0.122474, index_2 0.0176982), worst -12.831 ps at (index_1 0.282311, index_2 0.105296), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted): median |err| 4.286 % (8.448 ps), worst +8.673 % at (index_1 1.5, index_2 0.0005), worst +45.444 ps at (index_1 1.5, index_2 0.105296), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted): median |err| 1.082 % (6.644 ps), worst -4.837 % at (index_1 1.5, index_2 0.0005), worst -52.024 ps at (index_1 1.5, index_2 0.0431688), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted): median |err| 1.487 % (2.059 ps), worst +8.450 % at (index_1 0.0230506, index_2 0.0005), worst -10.532 ps at (index_1 0.122474, index_2 0.105296), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted): median |err| 1.332 % (1.074 ps), worst -2.454 % at (index_1 0.650743, index_2 0.105296), worst -14.373 ps at (index_1 0.650743, index_2 0.105296), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted): median |err| 1.461 % (5.389 ps), worst -3.613 % at (index_1 0.122474, index_2 0.050364), worst -45.736 ps at (index_1 0.122474, index_2 0.050364), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted): median |err| 0.939 % (2.233 ps), worst -2.247 % at (index_1 1.5, index_2 0.00107852), worst -19.979 ps at (index_1 1.5, index_2 0.00501817), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted): median |err| 2.212 % (2.497 ps), worst -4.204 % at (index_1 0.282311, index_2 0.0233486), worst -57.126 ps at (index_1 0.0230506, index_2 0.050364), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted): median |err| 2.856 % (1.780 ps), worst +5.011 % at (index_1 0.0230506, index_2 0.0005), worst +8.535 ps at (index_1 1.5, index_2 0.050364), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted): median |err| 2.438 % (12.366 ps), worst -6.635 % at (index_1 1.5, index_2 0.0005), worst -72.188 ps at (index_1 1.5, index_2 0.050364), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted): median |err| 4.351 % (6.167 ps), worst +12.617 % at (index_1 1.5, index_2 0.0005), worst +33.525 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted): median |err| 2.380 % (3.878 ps), worst +4.210 % at (index_1 0.282311, index_2 0.0005), worst -52.234 ps at (index_1 0.122474, index_2 0.050364), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted): median |err| 2.521 % (1.777 ps), worst +11.468 % at (index_1 0.01, index_2 0.0005), worst -7.770 ps at (index_1 1.5, index_2 0.0233486), 49 entries, limit 10.000 %
GATE kit_median: PASS (32 of 32 tables within limit)
```

## Leave-one-voltage-out per form (interior samples left out one at a time; limit max(5 %, 2 ps))

| form | table | left out | within | failed fits | median abs % | worst abs % | worst / limit | worst at |
|---|---|---|---|---|---|---|---|---|
| alpha_power | cell_fall | 312 | 312 | 27 | 0.228 | 2.424 | 0.485 | cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[4][1] left out at 1.44 V |
| alpha_power | cell_rise | 308 | 308 | 29 | 0.226 | 2.509 | 0.502 | cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[4][1] left out at 1.44 V |
| alpha_power | fall_transition | 358 | 356 | 4 | 0.358 | 7.982 | 1.131 | cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[3][1] left out at 1.44 V |
| alpha_power | rise_transition | 358 | 344 | 4 | 0.368 | 13.431 | 2.270 | cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[3][0] left out at 1.44 V |
| exponential | cell_fall | 366 | 366 | 0 | 1.512 | 3.207 | 0.641 | cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[0][0] left out at 1.44 V |
| exponential | cell_rise | 366 | 366 | 0 | 2.268 | 3.215 | 0.643 | cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[0][6] left out at 1.44 V |
| exponential | fall_transition | 364 | 364 | 1 | 1.692 | 4.298 | 0.630 | cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[4][1] left out at 1.44 V |
| exponential | rise_transition | 364 | 362 | 1 | 2.645 | 9.405 | 1.881 | cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[4][1] left out at 1.44 V |
| inverse_overdrive | cell_fall | 366 | 366 | 0 | 0.236 | 2.329 | 0.466 | cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[4][1] left out at 1.44 V |
| inverse_overdrive | cell_rise | 366 | 366 | 0 | 0.476 | 2.463 | 0.493 | cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[4][1] left out at 1.44 V |
| inverse_overdrive | fall_transition | 358 | 352 | 4 | 0.445 | 9.897 | 1.489 | cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[5][2] left out at 1.44 V |
| inverse_overdrive | rise_transition | 360 | 342 | 3 | 0.881 | 14.265 | 2.771 | cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[4][1] left out at 1.44 V |

Chosen: **exponential** (1458 of 1462 left-out points within the limit, 2 fits it could not make, worst judged point at 1.88 times the limit).

Not left out one at a time (gate c left out sample voltages, so leaving one more out leaves fewer samples than parameters): sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X (2 sample voltages); sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X (3 sample voltages); sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X (3 sample voltages); sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X (3 sample voltages); sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X (3 sample voltages); sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X (3 sample voltages);

- alpha_power cell_fall, first failed fit: cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[7][0], leaving out the sample at 1.44 V: alpha_power fit: not a converged fit: the best of 400 scan points lies on the end Vt = -8.32 V of the bracket Vt -8.32 .. 1.27952 V (samples 1.28 V: 2.52367452e-09 s, 1.6 V: 1.50847721e-09 s, 1.76 V: 1.14046537e-09 s)
- alpha_power cell_rise, first failed fit: cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[6][0], leaving out the sample at 1.44 V: alpha_power fit: not a converged fit: the best of 400 scan points lies on the end Vt = -8.32 V of the bracket Vt -8.32 .. 1.27952 V (samples 1.28 V: 1.20075034e-09 s, 1.6 V: 6.55121204e-10 s, 1.76 V: 4.70544118e-10 s)
- alpha_power fall_transition, first failed fit: cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[10][0], leaving out the sample at 1.44 V: alpha_power fit: not a converged fit: the best of 400 scan points lies on the end Vt = -8.32 V of the bracket Vt -8.32 .. 1.27952 V (samples 1.28 V: 3.61184021e-10 s, 1.6 V: 3.39198289e-10 s, 1.76 V: 3.19609112e-10 s)
- alpha_power rise_transition, first failed fit: cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[10][0], leaving out the sample at 1.44 V: alpha_power fit: not a converged fit: the best of 400 scan points lies on the end Vt = -8.32 V of the bracket Vt -8.32 .. 1.27952 V (samples 1.28 V: 3.8639354e-10 s, 1.6 V: 3.75008319e-10 s, 1.76 V: 3.58674048e-10 s)
- exponential fall_transition, first failed fit: cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[8][1], leaving out the sample at 1.44 V: exponential fit: not a converged fit: the best of 400 scan points lies on the end beta = 48 V of the bracket beta 0.0048 .. 48 V (samples 1.28 V: 1.74509741e-10 s, 1.6 V: 1.67495436e-10 s, 1.76 V: 1.63993031e-10 s)
- exponential rise_transition, first failed fit: cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[6][0], leaving out the sample at 1.44 V: exponential fit: not a converged fit: the best of 400 scan points lies on the end beta = 0.0048 V of the bracket beta 0.0048 .. 48 V (samples 1.28 V: 7.58316149e-11 s, 1.6 V: 7.46619206e-11 s, 1.76 V: 7.46793846e-11 s)
- inverse_overdrive fall_transition, first failed fit: cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[6][0], leaving out the sample at 1.44 V: inverse_overdrive fit: not a converged fit: the best of 400 scan points lies on the end Vt = 11.36 V of the bracket Vt 1.76048 .. 11.36 V (samples 1.28 V: 6.9033287e-11 s, 1.6 V: 6.8010152e-11 s, 1.76 V: 6.74841118e-11 s)
- inverse_overdrive rise_transition, first failed fit: cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[6][0], leaving out the sample at 1.44 V: inverse_overdrive fit: not a converged fit: the best of 400 scan points lies on the end Vt = 1.27952 V of the bracket Vt -8.32 .. 1.27952 V (samples 1.28 V: 7.58316149e-11 s, 1.6 V: 7.46619206e-11 s, 1.76 V: 7.46793846e-11 s)

## Fit constraints

- sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X: fewer sample voltages (2) than the exponential form has parameters (3)
- sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X: cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/rise_transition[9][0]: exponential fit: not a converged fit: the best of 400 scan points lies on the end beta = 0.0032 V of the bracket beta 0.0032 .. 32 V (samples 1.44 V: 2.27558559e-10 s, 1.6 V: 2.13533097e-10 s, 1.76 V: 2.13682378e-10 s)

The delay samples fall strictly at every point fitted (a delay point that does not is an error above). Transition points whose samples do not fall all the way (fitted with the form's transition constraints, within the limit of its own samples): 2
- cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[6][0] rises from 1.60 to 1.76 V (74.66 to 74.68 ps)
- cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/rise_transition[9][0] rises from 1.60 to 1.76 V (213.5 to 213.7 ps)

## Unseen voltages (direct runs of the independent path, off the grid in both axes)

Worst point: sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at ss_n40C_1v68, (0.1274 ns, 0.006746 pF): fit 0.0802 ns, direct 0.0786 ns (+2.14 %, 1.68 ps), 0.43 of the limit

### ss_n40C_1v36 (1.36 V, no kit corner)

```
worst point: sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (2.84985, 0.0774777): ours 3.83594, direct 3.75726, error +78.680 ps (+2.094 %), allowed 187.863 ps, ratio 0.419
GATE unseen_points: PASS (48 of 48 points within max(5.000 %, 2.000 ps))
(48 points within the limit, each with its figures in unseen_ss_n40C_1v36.txt of the run folder)
```

### ss_n40C_1v50 (1.50 V, no kit corner)

```
worst point: sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (2.84985, 0.161168): ours 2.0402, direct 2.01252, error +27.683 ps (+1.376 %), allowed 100.626 ps, ratio 0.275
GATE unseen_points: PASS (144 of 144 points within max(5.000 %, 2.000 ps))
(144 points within the limit, each with its figures in unseen_ss_n40C_1v50.txt of the run folder)
```

### ss_n40C_1v68 (1.68 V, no kit corner)

```
worst point: sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.127449, 0.00674648): ours 0.0802389, direct 0.0785579, error +1.681 ps (+2.140 %), allowed 3.928 ps, ratio 0.428
GATE unseen_points: PASS (144 of 144 points within max(5.000 %, 2.000 ps))
(144 points within the limit, each with its figures in unseen_ss_n40C_1v68.txt of the run folder)
```

## Gate g at ss_n40C_1v50: leakage and pin capacitance against independent runs

```
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/KAPWR (power): written 2.25051e-15 W, rerun 2.2469e-15 W, error 3.60992e-18 W (+0.161 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/VPB (power): written 2.27422e-15 W, rerun 2.28463e-15 W, error -1.04083e-17 W (-0.456 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/KAPWR (current): written 1.50034e-15 A, rerun 1.49793e-15 A, error 2.40662e-18 A (+0.161 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VGND (current): written -1.50034e-15 A, rerun -1.50034e-15 A, error 1.51e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VNB (current): written -1.50002e-15 A, rerun -1.50002e-15 A, error 5.39999e-26 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VPB (current): written 1.51615e-15 A, rerun 1.52309e-15 A, error -6.93889e-18 A (-0.456 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A) (power): written 4.52473e-15 W, rerun 4.53153e-15 W, error -6.79842e-18 W (-0.150 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/KAPWR (power): written 2.25048e-15 W, rerun 2.25471e-15 W, error -4.22839e-18 W (-0.188 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/VPB (power): written 2.27422e-15 W, rerun 2.28463e-15 W, error -1.04083e-17 W (-0.456 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/KAPWR (current): written 1.50032e-15 A, rerun 1.50314e-15 A, error -2.81893e-18 A (-0.188 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VGND (current): written -1.50034e-15 A, rerun -1.50034e-15 A, error 1.52e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VNB (current): written -1.50002e-15 A, rerun -1.50002e-15 A, error 5.10001e-26 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VPB (current): written 1.51615e-15 A, rerun 1.52309e-15 A, error -6.93889e-18 A (-0.456 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A) (power): written 4.5247e-15 W, rerun 4.53934e-15 W, error -1.46367e-17 W (-0.322 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/rise_capacitance (capacitance): written 1.88638e-15 F, rerun 1.88628e-15 F, error 9.58374e-20 F (+0.005 %), allowed 1.88628e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/fall_capacitance (capacitance): written 1.73042e-15 F, rerun 1.7304e-15 F, error 2.18438e-20 F (+0.001 %), allowed 1.7304e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/KAPWR (power): written 2.2504e-15 W, rerun 2.17144e-15 W, error 7.8957e-17 W (+3.636 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/VPB (power): written 3.1225e-17 W, rerun 1.82146e-17 W, error 1.30104e-17 W (+71.429 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/KAPWR (current): written 1.50026e-15 A, rerun 1.44763e-15 A, error 5.2638e-17 A (+3.636 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VGND (current): written -3.94514e-19 A, rerun -3.94514e-19 A, error 3.1341e-27 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VNB (current): written -1.50002e-15 A, rerun -1.50002e-15 A, error -3.55e-25 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VPB (current): written 2.08167e-17 A, rerun 1.21431e-17 A, error 8.67362e-18 A (+71.429 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A) (power): written 2.28162e-15 W, rerun 2.18965e-15 W, error 9.19674e-17 W (+4.200 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/KAPWR (power): written 8.89712e-19 W, rerun -1.75641e-17 W, error 1.84538e-17 W (+105.066 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/VPB (power): written 5.83388e-14 W, rerun 5.83401e-14 W, error -1.30104e-18 W (-0.002 %), allowed 5.83401e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/KAPWR (current): written 5.93142e-19 A, rerun -1.17094e-17 A, error 1.23025e-17 A (+105.066 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VGND (current): written -3.88854e-14 A, rerun -3.88854e-14 A, error -1.45e-23 A (-0.000 %), allowed 3.88854e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VNB (current): written -1.17087e-25 A, rerun -1.36546e-25 A, error 1.94592e-26 A (+14.251 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VPB (current): written 3.88925e-14 A, rerun 3.88934e-14 A, error -8.67363e-19 A (-0.002 %), allowed 3.88934e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A) (power): written 5.83396e-14 W, rerun 5.83225e-14 W, error 1.71527e-17 W (+0.029 %), allowed 5.83225e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/rise_capacitance (capacitance): written 2.77705e-15 F, rerun 2.77701e-15 F, error 4.0109e-20 F (+0.001 %), allowed 2.77701e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/fall_capacitance (capacitance): written 2.66303e-15 F, rerun 2.6628e-15 F, error 2.26441e-19 F (+0.009 %), allowed 2.6628e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(!SLEEP&!A)/VPB (power): written 7.79481e-14 W, rerun 7.79285e-14 W, error 1.95156e-17 W (+0.025 %), allowed 7.79285e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(!SLEEP&!A)/VPWR (power): written 7.60425e-15 W, rerun 7.59679e-15 W, error 7.46067e-18 W (+0.098 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(!SLEEP&!A)/VGND (current): written -5.1919e-14 A, rerun -5.1919e-14 A, error -3.378e-23 A (-0.000 %), allowed 5.1919e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(!SLEEP&!A)/VNB (current): written -5.06882e-15 A, rerun -5.06879e-15 A, error -3.12335e-20 A (-0.001 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(!SLEEP&!A)/VPB (current): written 5.19654e-14 A, rerun 5.19524e-14 A, error 1.30104e-17 A (+0.025 %), allowed 5.19524e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(!SLEEP&!A)/VPWR (current): written 5.0695e-15 A, rerun 5.06453e-15 A, error 4.97378e-18 A (+0.098 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(!SLEEP&!A) (power): written 8.55523e-14 W, rerun 8.55253e-14 W, error 2.69763e-17 W (+0.032 %), allowed 8.55253e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&!A)/VPB (power): written 3.09388e-13 W, rerun 3.09362e-13 W, error 2.60209e-17 W (+0.008 %), allowed 3.09362e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&!A)/VPWR (power): written 2.25076e-15 W, rerun 2.23779e-15 W, error 1.29698e-17 W (+0.580 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&!A)/VGND (current): written -2.06205e-13 A, rerun -2.06205e-13 A, error -3.248e-22 A (-0.000 %), allowed 2.06205e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&!A)/VNB (current): written -1.50041e-15 A, rerun -1.50041e-15 A, error 3.41228e-22 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&!A)/VPB (current): written 2.06259e-13 A, rerun 2.06241e-13 A, error 1.73472e-17 A (+0.008 %), allowed 2.06241e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&!A)/VPWR (current): written 1.50051e-15 A, rerun 1.49186e-15 A, error 8.64651e-18 A (+0.580 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&!A) (power): written 3.11639e-13 W, rerun 3.116e-13 W, error 3.89906e-17 W (+0.013 %), allowed 3.116e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(!SLEEP&A)/VPB (power): written 4.62989e-13 W, rerun 4.6292e-13 W, error 6.89553e-17 W (+0.015 %), allowed 4.6292e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(!SLEEP&A)/VPWR (power): written 4.50232e-15 W, rerun 4.49575e-15 W, error 6.56619e-18 W (+0.146 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(!SLEEP&A)/VGND (current): written -3.08574e-13 A, rerun -3.08574e-13 A, error -1.1962e-21 A (-0.000 %), allowed 3.08574e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(!SLEEP&A)/VNB (current): written -3.00004e-15 A, rerun -3.00004e-15 A, error 9.08e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(!SLEEP&A)/VPB (current): written 3.08659e-13 A, rerun 3.08613e-13 A, error 4.59702e-17 A (+0.015 %), allowed 3.08613e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(!SLEEP&A)/VPWR (current): written 3.00155e-15 A, rerun 2.99717e-15 A, error 4.37746e-18 A (+0.146 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(!SLEEP&A) (power): written 4.67491e-13 W, rerun 4.67416e-13 W, error 7.55214e-17 W (+0.016 %), allowed 4.67416e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&A)/VPB (power): written 3.09388e-13 W, rerun 3.09362e-13 W, error 2.60209e-17 W (+0.008 %), allowed 3.09362e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&A)/VPWR (power): written 2.25076e-15 W, rerun 2.24625e-15 W, error 4.51299e-18 W (+0.201 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&A)/VGND (current): written -2.06205e-13 A, rerun -2.06205e-13 A, error -3.225e-22 A (-0.000 %), allowed 2.06205e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&A)/VNB (current): written -1.50002e-15 A, rerun -1.50002e-15 A, error 2.82e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&A)/VPB (current): written 2.06259e-13 A, rerun 2.06241e-13 A, error 1.73472e-17 A (+0.008 %), allowed 2.06241e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&A)/VPWR (current): written 1.50051e-15 A, rerun 1.4975e-15 A, error 3.00866e-18 A (+0.201 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&A) (power): written 3.11639e-13 W, rerun 3.11608e-13 W, error 3.05338e-17 W (+0.010 %), allowed 3.11608e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(A)/rise_capacitance (capacitance): written 1.53031e-15 F, rerun 1.53027e-15 F, error 4.13048e-20 F (+0.003 %), allowed 1.53027e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(A)/fall_capacitance (capacitance): written 1.42868e-15 F, rerun 1.4286e-15 F, error 7.83336e-20 F (+0.005 %), allowed 1.4286e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(SLEEP)/rise_capacitance (capacitance): written 1.44011e-15 F, rerun 1.44006e-15 F, error 5.42982e-20 F (+0.004 %), allowed 1.44006e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(SLEEP)/fall_capacitance (capacitance): written 1.30704e-15 F, rerun 1.30706e-15 F, error -1.63472e-20 F (-0.001 %), allowed 1.30706e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&!SLEEP)/VPB (power): written 7.79064e-14 W, rerun 7.79572e-14 W, error -5.07407e-17 W (-0.065 %), allowed 7.79572e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&!SLEEP)/VPWR (power): written 4.50138e-15 W, rerun 4.4886e-15 W, error 1.27868e-17 W (+0.285 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&!SLEEP)/VGND (current): written -5.19192e-14 A, rerun -5.19192e-14 A, error -4.584e-23 A (-0.000 %), allowed 5.19192e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&!SLEEP)/VNB (current): written -3.00001e-15 A, rerun -3.00001e-15 A, error 4.64e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&!SLEEP)/VPB (current): written 5.19376e-14 A, rerun 5.19714e-14 A, error -3.38271e-17 A (-0.065 %), allowed 5.19714e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&!SLEEP)/VPWR (current): written 3.00092e-15 A, rerun 2.9924e-15 A, error 8.52454e-18 A (+0.285 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&!SLEEP) (power): written 8.24078e-14 W, rerun 8.24458e-14 W, error -3.79539e-17 W (-0.046 %), allowed 8.24458e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&SLEEP)/VPB (power): written 5.14172e-15 W, rerun 5.20547e-15 W, error -6.37511e-17 W (-1.225 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&SLEEP)/VPWR (power): written 2.25157e-15 W, rerun 2.25471e-15 W, error -3.13351e-18 W (-0.139 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&SLEEP)/VGND (current): written -3.42002e-15 A, rerun -3.41977e-15 A, error -2.4405e-19 A (-0.007 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&SLEEP)/VNB (current): written -1.50002e-15 A, rerun -1.50002e-15 A, error 1.87e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&SLEEP)/VPB (current): written 3.42781e-15 A, rerun 3.47031e-15 A, error -4.25007e-17 A (-1.225 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&SLEEP)/VPWR (current): written 1.50105e-15 A, rerun 1.50314e-15 A, error -2.08901e-18 A (-0.139 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&SLEEP) (power): written 7.39329e-15 W, rerun 7.46018e-15 W, error -6.68846e-17 W (-0.897 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(A&!SLEEP)/VPB (power): written 2.31518e-13 W, rerun 2.31513e-13 W, error 5.20424e-18 W (+0.002 %), allowed 2.31513e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(A&!SLEEP)/VPWR (power): written 2.2517e-15 W, rerun 2.25861e-15 W, error -6.91179e-18 W (-0.306 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(A&!SLEEP)/VGND (current): written -1.54288e-13 A, rerun -1.54288e-13 A, error -3.215e-22 A (-0.000 %), allowed 1.54288e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(A&!SLEEP)/VNB (current): written -1.50002e-15 A, rerun -1.50002e-15 A, error 2.15e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(A&!SLEEP)/VPB (current): written 1.54345e-13 A, rerun 1.54342e-13 A, error 3.46949e-18 A (+0.002 %), allowed 1.54342e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(A&!SLEEP)/VPWR (current): written 1.50113e-15 A, rerun 1.50574e-15 A, error -4.60786e-18 A (-0.306 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(A&!SLEEP) (power): written 2.3377e-13 W, rerun 2.33771e-13 W, error -1.70762e-18 W (-0.001 %), allowed 2.33771e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(A&SLEEP)/VPB (power): written 2.31528e-13 W, rerun 2.31509e-13 W, error 1.95157e-17 W (+0.008 %), allowed 2.31509e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(A&SLEEP)/VPWR (power): written 2.25162e-15 W, rerun 2.26381e-15 W, error -1.21955e-17 W (-0.539 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(A&SLEEP)/VGND (current): written -1.54288e-13 A, rerun -1.54288e-13 A, error -1.535e-22 A (-0.000 %), allowed 1.54288e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(A&SLEEP)/VNB (current): written -1.50002e-15 A, rerun -1.50002e-15 A, error -2.75e-25 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(A&SLEEP)/VPB (current): written 1.54352e-13 A, rerun 1.54339e-13 A, error 1.30105e-17 A (+0.008 %), allowed 1.54339e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(A&SLEEP)/VPWR (current): written 1.50108e-15 A, rerun 1.50921e-15 A, error -8.13035e-18 A (-0.539 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(A&SLEEP) (power): written 2.3378e-13 W, rerun 2.33773e-13 W, error 7.32012e-18 W (+0.003 %), allowed 2.33773e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(A)/rise_capacitance (capacitance): written 1.31417e-15 F, rerun 1.31413e-15 F, error 4.21197e-20 F (+0.003 %), allowed 1.31413e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(A)/fall_capacitance (capacitance): written 1.2158e-15 F, rerun 1.21586e-15 F, error -6.77338e-20 F (-0.006 %), allowed 1.21586e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(SLEEP)/rise_capacitance (capacitance): written 1.27327e-15 F, rerun 1.27331e-15 F, error -4.54464e-20 F (-0.004 %), allowed 1.27331e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(SLEEP)/fall_capacitance (capacitance): written 1.20316e-15 F, rerun 1.20319e-15 F, error -2.79943e-20 F (-0.002 %), allowed 1.20319e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&!SLEEP)/VPB (power): written 7.79116e-14 W, rerun 7.79637e-14 W, error -5.20417e-17 W (-0.067 %), allowed 7.79637e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&!SLEEP)/VPWR (power): written 2.25076e-15 W, rerun 2.25731e-15 W, error -6.54587e-18 W (-0.290 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&!SLEEP)/VGND (current): written -5.19188e-14 A, rerun -5.19188e-14 A, error -2.287e-23 A (-0.000 %), allowed 5.19188e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&!SLEEP)/VNB (current): written -1.50002e-15 A, rerun -1.50002e-15 A, error -1.58e-25 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&!SLEEP)/VPB (current): written 5.19411e-14 A, rerun 5.19758e-14 A, error -3.46945e-17 A (-0.067 %), allowed 5.19758e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&!SLEEP)/VPWR (current): written 1.50051e-15 A, rerun 1.50487e-15 A, error -4.36391e-18 A (-0.290 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&!SLEEP) (power): written 8.01624e-14 W, rerun 8.0221e-14 W, error -5.85876e-17 W (-0.073 %), allowed 8.0221e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&SLEEP)/VPB (power): written 7.78856e-14 W, rerun 7.79676e-14 W, error -8.19657e-17 W (-0.105 %), allowed 7.79676e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&SLEEP)/VPWR (power): written 2.25058e-15 W, rerun 2.25601e-15 W, error -5.42779e-18 W (-0.241 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&SLEEP)/VGND (current): written -5.19188e-14 A, rerun -5.19188e-14 A, error -1.02682e-20 A (-0.000 %), allowed 5.19188e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&SLEEP)/VNB (current): written -1.50002e-15 A, rerun -1.50002e-15 A, error -2.67e-25 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&SLEEP)/VPB (current): written 5.19237e-14 A, rerun 5.19784e-14 A, error -5.46438e-17 A (-0.105 %), allowed 5.19784e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&SLEEP)/VPWR (current): written 1.50039e-15 A, rerun 1.50401e-15 A, error -3.61852e-18 A (-0.241 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&SLEEP) (power): written 8.01362e-14 W, rerun 8.02236e-14 W, error -8.73935e-17 W (-0.109 %), allowed 8.02236e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(A&!SLEEP)/VPB (power): written 2.31502e-13 W, rerun 2.31519e-13 W, error -1.69136e-17 W (-0.007 %), allowed 2.31519e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(A&!SLEEP)/VPWR (power): written 4.50327e-15 W, rerun 4.4925e-15 W, error 1.07743e-17 W (+0.240 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&!SLEEP)/VGND (current): written -1.54289e-13 A, rerun -1.54289e-13 A, error -3.097e-22 A (-0.000 %), allowed 1.54289e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&!SLEEP)/VNB (current): written -3.00001e-15 A, rerun -3.00001e-15 A, error 2.48e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&!SLEEP)/VPB (current): written 1.54335e-13 A, rerun 1.54346e-13 A, error -1.12757e-17 A (-0.007 %), allowed 1.54346e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&!SLEEP)/VPWR (current): written 3.00218e-15 A, rerun 2.995e-15 A, error 7.18284e-18 A (+0.240 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(A&!SLEEP) (power): written 2.36006e-13 W, rerun 2.36012e-13 W, error -6.1393e-18 W (-0.003 %), allowed 2.36012e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(A&SLEEP)/VPB (power): written 2.36868e-13 W, rerun 2.36917e-13 W, error -4.94396e-17 W (-0.021 %), allowed 2.36917e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(A&SLEEP)/VPWR (power): written 9.1249e-20 W, rerun 1.56125e-17 W, error -1.55213e-17 W (-99.416 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&SLEEP)/VGND (current): written -1.57879e-13 A, rerun -1.57877e-13 A, error -1.32312e-18 A (-0.001 %), allowed 1.57877e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&SLEEP)/VNB (current): written -4.77021e-25 A, rerun -5.97298e-25 A, error 1.20277e-25 A (+20.137 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&SLEEP)/VPB (current): written 1.57912e-13 A, rerun 1.57945e-13 A, error -3.29598e-17 A (-0.021 %), allowed 1.57945e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&SLEEP)/VPWR (current): written 6.08327e-20 A, rerun 1.04083e-17 A, error -1.03475e-17 A (-99.416 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(A&SLEEP) (power): written 2.36868e-13 W, rerun 2.36933e-13 W, error -6.49609e-17 W (-0.027 %), allowed 2.36933e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(A)/rise_capacitance (capacitance): written 1.30642e-15 F, rerun 1.30629e-15 F, error 1.23321e-19 F (+0.009 %), allowed 1.30629e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(A)/fall_capacitance (capacitance): written 1.23592e-15 F, rerun 1.23598e-15 F, error -6.31233e-20 F (-0.005 %), allowed 1.23598e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(SLEEP)/rise_capacitance (capacitance): written 2.11699e-15 F, rerun 2.11733e-15 F, error -3.36154e-19 F (-0.016 %), allowed 2.11733e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(SLEEP)/fall_capacitance (capacitance): written 2.04909e-15 F, rerun 2.04894e-15 F, error 1.55279e-19 F (+0.008 %), allowed 2.04894e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/capacitance (capacitance): written 1.8084e-15 F, rerun 1.80834e-15 F, error 5.88406e-20 F (+0.003 %), allowed 1.80834e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/capacitance (capacitance): written 2.72004e-15 F, rerun 2.7199e-15 F, error 1.33275e-19 F (+0.005 %), allowed 2.7199e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(A)/capacitance (capacitance): written 1.4795e-15 F, rerun 1.47944e-15 F, error 5.98192e-20 F (+0.004 %), allowed 1.47944e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(SLEEP)/capacitance (capacitance): written 1.37358e-15 F, rerun 1.37356e-15 F, error 1.89755e-20 F (+0.001 %), allowed 1.37356e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(A)/capacitance (capacitance): written 1.26499e-15 F, rerun 1.265e-15 F, error -1.28071e-20 F (-0.001 %), allowed 1.265e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(SLEEP)/capacitance (capacitance): written 1.23822e-15 F, rerun 1.23825e-15 F, error -3.67204e-20 F (-0.003 %), allowed 1.23825e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(A)/capacitance (capacitance): written 1.27117e-15 F, rerun 1.27114e-15 F, error 3.00989e-20 F (+0.002 %), allowed 1.27114e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(SLEEP)/capacitance (capacitance): written 2.08304e-15 F, rerun 2.08313e-15 F, error -9.04374e-20 F (-0.004 %), allowed 2.08313e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/cell_leakage_power (power): written 4.52472e-15 W, rerun 4.53543e-15 W, error -1.07176e-17 W (-0.236 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/cell_leakage_power (power): written 3.03106e-14 W, rerun 3.02561e-14 W, error 5.45601e-17 W (+0.180 %), allowed 3.02561e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/cell_leakage_power (power): written 2.9408e-13 W, rerun 2.94037e-13 W, error 4.30056e-17 W (+0.015 %), allowed 2.94037e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/cell_leakage_power (power): written 1.39338e-13 W, rerun 1.39362e-13 W, error -2.48065e-17 W (-0.018 %), allowed 1.39362e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/cell_leakage_power (power): written 1.58293e-13 W, rerun 1.58347e-13 W, error -5.42703e-17 W (-0.034 %), allowed 1.58347e-15 W
tolerance: max(1.000 %, floor 1e-13 s | 1e-18 F | 2e-16 W | 1e-16 A); 17 numeric entries where the floor is half the rerun value or more
GATE self_check: PASS (149 of 149 entries within tolerance)
```

## Timed path at ss_n40C_1v50

```
PASS timed_path in rise -> out: sta 2.335, spice 2.54777, error -8.351 % (-212.775 ps), limit 10.000 %
PASS timed_path in fall -> out: sta 2.072, spice 2.2653, error -8.533 % (-193.297 ps), limit 10.000 %
worst path: timed_path in fall -> out: sta 2.072, spice 2.2653, error -8.533 % (-193.297 ps), limit 10.000 %
GATE timed_path: PASS (2 of 2 paths within limit)
```

## Library

`wulk_sky130_fd_sc_hd__ss_n40C_1v50.lib`: 5 cells. Leakage per state and pg_pin and the pin capacitances were measured directly at 1.50 V (ngspice operating points and edges at the target), not fitted.

![delay against VDD](vdd_plot.svg)

## Unmet rows of this run

```
UNMET LIST (17 rows)
  arc    sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X | left out of wulk_sky130_fd_sc_hd__ss_n40C_1v50 (arc sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X), gate vdd-fit: fewer sample voltages (2) than the exponential form has parameters (3)
  arc    sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X | left out of wulk_sky130_fd_sc_hd__ss_n40C_1v50 (arc sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X), gate vdd-fit: cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/rise_transition[9][0]: exponential fit: not a converged fit: the best of 400 scan points lies on the end beta = 0.0032 V of the bracket beta 0.0032 .. 32 V (samples 1.44 V: 2.27558559e-10 s, 1.6 V: 2.13533097e-10 s, 1.76 V: 2.13682378e-10 s)
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 19.940 % (309.334 ps), worst -27.635 % at (index_1 0.01, index_2 0.0005), worst -456.566 ps at (index_1 5, index_2 0.103007), 49 entries, limit 10.000 %
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 12.962 % (30.717 ps), worst -24.240 % at (index_1 0.223607, index_2 0.0005), worst -45.651 ps at (index_1 0.223607, index_2 0.103007), 49 entries, limit 10.000 %
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 16.489 % (253.992 ps), worst -22.693 % at (index_1 0.01, index_2 0.0005), worst -302.889 ps at (index_1 5, index_2 0.103007), 49 entries, limit 10.000 %
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 13.532 % (28.034 ps), worst -22.931 % at (index_1 0.629961, index_2 0.0005), worst -46.043 ps at (index_1 1.77477, index_2 0.103007), 49 entries, limit 10.000 %
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 10.507 % (235.248 ps), worst -13.528 % at (index_1 0.01, index_2 0.0005), worst -298.107 ps at (index_1 5, index_2 0.0961404), 49 entries, limit 10.000 %
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 10.709 % (253.066 ps), worst -13.114 % at (index_1 0.01, index_2 0.00120123), worst -435.126 ps at (index_1 5, index_2 0.0961404), 49 entries, limit 10.000 %
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 10.015 % (31.532 ps), worst -13.826 % at (index_1 0.629961, index_2 0.0005), worst -36.653 ps at (index_1 1.77477, index_2 0.0961404), 49 entries, limit 10.000 %
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 13.339 % (102.892 ps), worst -15.356 % at (index_1 0.223607, index_2 0.038157), worst -768.096 ps at (index_1 0.223607, index_2 0.038157), 49 entries, limit 10.000 %
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 10.340 % (161.007 ps), worst -14.651 % at (index_1 0.0281727, index_2 0.038157), worst -735.790 ps at (index_1 5, index_2 0.038157), 49 entries, limit 10.000 %
  figure ss_n40C_1v28 sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 13.110 % (102.890 ps), worst -15.262 % at (index_1 0.01, index_2 0.038157), worst -762.531 ps at (index_1 0.01, index_2 0.038157), 49 entries, limit 10.000 %
  figure ss_n40C_1v44 sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) | left out of the VDD fit at this voltage, gate c: kit median gate: median |err| 10.394 % (101.279 ps), worst -17.244 % at (index_1 0.01, index_2 0.0005), worst -367.159 ps at (index_1 5, index_2 0.189219), 49 entries, limit 10.000 %
  gate   unseen voltage ss_n40C_1v36 sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X | not judged there (the arc stays, judged at the other unseen voltages inside its range): cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_fall[0][0]: exponential fit: no extrapolation: 1.36 V lies outside the fitted range 1.44-1.76 V
  gate   unseen voltage ss_n40C_1v36 sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X | not judged there (the arc stays, judged at the other unseen voltages inside its range): cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_fall[0][0]: exponential fit: no extrapolation: 1.36 V lies outside the fitted range 1.44-1.76 V
  gate   unseen voltage ss_n40C_1v36 sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X | not judged there (the arc stays, judged at the other unseen voltages inside its range): cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_fall[0][0]: exponential fit: no extrapolation: 1.36 V lies outside the fitted range 1.44-1.76 V
  gate   unseen voltage ss_n40C_1v36 sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X | not judged there (the arc stays, judged at the other unseen voltages inside its range): cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_fall[0][0]: exponential fit: no extrapolation: 1.36 V lies outside the fitted range 1.44-1.76 V
```
