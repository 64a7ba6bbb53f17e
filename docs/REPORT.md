<!-- Committed copy of build/ci-run/report.md, written by the CTest case main_run when .ci/run ran on a fresh clone of commit 6939d9b with an empty HOME on 2026-12-17, pinned to 2 cores with taskset -c 0,1 (CI wall time 923 s, 571 CTest cases passed, 0 failed). Regenerate with: bash scripts/test.sh, then copy build/ci-run/report.md. -->

# Wulk characterisation report, corner tt_025C_1v80

Made by `wulk run` into run folder `/tmp/ci2.yMjI/wulk/build/ci-run` from source commit 6939d9b, specification `spec/spec.json`, kit sky130A. Every figure below comes from that run.

## Runs

- ngspice runs: 88, ngspice CPU time 170.2 s; measuring wall time 189.9 s.
- ngspice CPU split: model loading 26.9 s, simulation 143.3 s (loading as ngspice's own rusage netloadtime, netpreptime and netparsetime report it, in 88 of 88 runs; simulation is the rest of each process's CPU).
- Library written: `wulk_sky130_fd_sc_hd__tt_025C_1v80.lib` with 2 cells, model set `ngspice`, netlist kind `extracted`.

## Layout: extraction and LVS

- sky130_fd_sc_hd__lpflow_clkbufkapwr_1: area 3.7536 um2 (abutment box), 28 parasitic capacitors; LVS sky130_fd_sc_hd__lpflow_clkbufkapwr_1: PASS
- sky130_fd_sc_hd__lpflow_clkinvkapwr_1: area 3.7536 um2 (abutment box), 21 parasitic capacitors; LVS sky130_fd_sc_hd__lpflow_clkinvkapwr_1: PASS

## Model sets compared against the kit's tables (median / worst |relative error| per table)

### combined, extracted netlist

| table | median % | worst % | worst ps |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) | 11.51 | +18.12 | +194.71 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) | 9.29 | +17.40 | +65.49 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) | 16.26 | +18.24 | +248.89 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) | 1.37 | +9.48 | -11.83 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) | 13.07 | +67.41 | +140.96 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) | 9.75 | -50.83 | -127.77 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) | 11.13 | +21.40 | +144.16 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) | 7.36 | -10.91 | -158.84 |

| cell | state | ours nW | kit nW |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.002757 | 0.001181 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.002757 | 0.001181 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000058 | 0.000236 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.005304 | 0.002899 |

### combined, plain netlist

| table | median % | worst % | worst ps |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (plain) | 14.20 | -51.89 | +174.82 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (plain) | 8.28 | -25.37 | -22.52 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (plain) | 14.31 | -33.15 | +238.54 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (plain) | 11.17 | -38.36 | -16.39 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (plain) | 10.60 | +34.77 | +136.61 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (plain) | 15.87 | -85.24 | -133.02 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (plain) | 10.44 | -27.36 | +139.12 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (plain) | 12.39 | -44.40 | -164.34 |

| cell | state | ours nW | kit nW |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.002791 | 0.001181 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.002791 | 0.001181 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000076 | 0.000236 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.005339 | 0.002899 |

### ngspice, extracted netlist

| table | median % | worst % | worst ps |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) | 4.05 | -22.81 | +70.20 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) | 5.30 | +18.22 | -65.46 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) | 4.81 | +5.95 | +77.00 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) | 10.87 | -15.09 | -110.74 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) | 4.40 | +56.47 | +70.93 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) | 13.67 | -50.58 | -184.54 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) | 1.33 | +8.28 | -20.21 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) | 13.05 | -17.01 | -248.16 |

| cell | state | ours nW | kit nW |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.000329 | 0.001181 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.000329 | 0.001181 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000058 | 0.000236 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.001282 | 0.002899 |

### ngspice, plain netlist

| table | median % | worst % | worst ps |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (plain) | 18.86 | -73.00 | -95.75 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (plain) | 14.06 | -30.43 | -88.88 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (plain) | 4.19 | -40.52 | +67.58 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (plain) | 21.48 | -44.98 | -114.74 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (plain) | 4.71 | -26.18 | +67.04 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (plain) | 18.18 | -83.91 | -189.43 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (plain) | 5.45 | -35.18 | -22.74 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (plain) | 17.48 | -48.28 | -253.29 |

| cell | state | ours nW | kit nW |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.000363 | 0.001181 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.000363 | 0.001181 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000076 | 0.000236 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.001317 | 0.002899 |

The library uses model set `ngspice` for every cell and table (spec key model_set; the reason is in docs/SPEC.md, section 'Model set').

## Gate c: kit median per table

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (plain): median |err| 18.864 % (24.711 ps), worst -73.004 % at (index_1 1.5, index_2 0.0005), worst -95.750 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (plain): median |err| 14.064 % (21.295 ps), worst -30.428 % at (index_1 0.01, index_2 0.0005), worst -88.876 ps at (index_1 0.01, index_2 0.13093), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (plain): median |err| 4.190 % (8.227 ps), worst -40.525 % at (index_1 0.0230506, index_2 0.0005), worst +67.578 ps at (index_1 1.5, index_2 0.13093), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (plain): median |err| 21.481 % (12.570 ps), worst -44.984 % at (index_1 0.01, index_2 0.0005), worst -114.735 ps at (index_1 0.650743, index_2 0.13093), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (plain): median |err| 4.709 % (5.594 ps), worst -26.179 % at (index_1 0.01, index_2 0.0005), worst +67.040 ps at (index_1 1.5, index_2 0.191355), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (plain): median |err| 18.179 % (33.181 ps), worst -83.906 % at (index_1 1.5, index_2 0.0005), worst -189.433 ps at (index_1 1.5, index_2 0.191355), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (plain): median |err| 5.446 % (5.491 ps), worst -35.181 % at (index_1 0.01, index_2 0.0005), worst -22.740 ps at (index_1 1.5, index_2 0.0710169), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (plain): median |err| 17.480 % (23.792 ps), worst -48.277 % at (index_1 0.01, index_2 0.0005), worst -253.295 ps at (index_1 0.282311, index_2 0.191355), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted): median |err| 4.053 % (8.539 ps), worst -22.807 % at (index_1 1.5, index_2 0.0005), worst +70.195 ps at (index_1 0.01, index_2 0.13093), 49 entries, limit 20.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted): median |err| 5.299 % (11.116 ps), worst +18.224 % at (index_1 1.5, index_2 0.0005), worst -65.462 ps at (index_1 0.01, index_2 0.13093), 49 entries, limit 20.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted): median |err| 4.805 % (5.665 ps), worst +5.949 % at (index_1 0.0531329, index_2 0.00319885), worst +77.000 ps at (index_1 1.5, index_2 0.13093), 49 entries, limit 20.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted): median |err| 10.871 % (6.310 ps), worst -15.089 % at (index_1 0.0531329, index_2 0.0517641), worst -110.738 ps at (index_1 0.650743, index_2 0.13093), 49 entries, limit 20.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted): median |err| 4.398 % (12.715 ps), worst +56.468 % at (index_1 1.5, index_2 0.0005), worst +70.930 ps at (index_1 1.5, index_2 0.191355), 49 entries, limit 20.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted): median |err| 13.674 % (26.286 ps), worst -50.575 % at (index_1 1.5, index_2 0.0005), worst -184.536 ps at (index_1 1.5, index_2 0.191355), 49 entries, limit 20.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted): median |err| 1.328 % (2.026 ps), worst +8.276 % at (index_1 0.01, index_2 0.0005), worst -20.205 ps at (index_1 1.5, index_2 0.0710169), 49 entries, limit 20.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted): median |err| 13.050 % (13.398 ps), worst -17.013 % at (index_1 0.282311, index_2 0.0710169), worst -248.162 ps at (index_1 0.282311, index_2 0.191355), 49 entries, limit 20.000 %
GATE kit_median: PASS (16 of 16 tables within limit)
```

## Gate d: unseen points (direct runs off the grid against the written tables)

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0165253, 0.00088234): ours 0.0547579, direct 0.054784, error -0.026 ps (-0.048 %), allowed 3.287 ps, ratio 0.008
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0165253, 0.00088234): ours 0.0259481, direct 0.0259264, error +0.022 ps (+0.084 %), allowed 2.000 ps, ratio 0.011
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0165253, 0.00088234): ours 0.0676962, direct 0.0676759, error +0.020 ps (+0.030 %), allowed 4.061 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0165253, 0.00088234): ours 0.0166016, direct 0.0166154, error -0.014 ps (-0.083 %), allowed 2.000 ps, ratio 0.007
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0380918, 0.091347): ours 0.820898, direct 0.821003, error -0.105 ps (-0.013 %), allowed 49.260 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0380918, 0.091347): ours 1.10237, direct 1.10237, error +0.000 ps (+0.000 %), allowed 66.142 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0380918, 0.091347): ours 0.413332, direct 0.413205, error +0.127 ps (+0.031 %), allowed 24.792 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0380918, 0.091347): ours 0.439824, direct 0.439782, error +0.042 ps (+0.010 %), allowed 26.387 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0878034, 0.00564496): ours 0.117332, direct 0.118566, error -1.234 ps (-1.041 %), allowed 7.114 ps, ratio 0.173
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0878034, 0.00564496): ours 0.0825302, direct 0.0823533, error +0.177 ps (+0.215 %), allowed 4.941 ps, ratio 0.036
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0878034, 0.00564496): ours 0.122686, direct 0.123177, error -0.491 ps (-0.399 %), allowed 7.391 ps, ratio 0.066
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0878034, 0.00564496): ours 0.0384417, direct 0.0383758, error +0.066 ps (+0.172 %), allowed 2.303 ps, ratio 0.029
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.202392, 0.0361146): ours 0.392338, direct 0.394376, error -2.038 ps (-0.517 %), allowed 23.663 ps, ratio 0.086
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.202392, 0.0361146): ours 0.445116, direct 0.444983, error +0.133 ps (+0.030 %), allowed 26.699 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.202392, 0.0361146): ours 0.284708, direct 0.287098, error -2.390 ps (-0.832 %), allowed 17.226 ps, ratio 0.139
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.202392, 0.0361146): ours 0.179501, direct 0.178788, error +0.713 ps (+0.399 %), allowed 10.727 ps, ratio 0.066
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.466527, 0.00223177): ours 0.124891, direct 0.128127, error -3.236 ps (-2.525 %), allowed 7.688 ps, ratio 0.421
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.466527, 0.00223177): ours 0.0466483, direct 0.0461552, error +0.493 ps (+1.068 %), allowed 2.769 ps, ratio 0.178
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.466527, 0.00223177): ours 0.233356, direct 0.238203, error -4.848 ps (-2.035 %), allowed 14.292 ps, ratio 0.339
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.466527, 0.00223177): ours 0.0336527, direct 0.0340751, error -0.422 ps (-1.240 %), allowed 2.045 ps, ratio 0.207
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (1.07537, 0.0142781): ours 0.233683, direct 0.238137, error -4.454 ps (-1.870 %), allowed 14.288 ps, ratio 0.312
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (1.07537, 0.0142781): ours 0.18834, direct 0.187207, error +1.133 ps (+0.605 %), allowed 11.232 ps, ratio 0.101
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (1.07537, 0.0142781): ours 0.426997, direct 0.434958, error -7.961 ps (-1.830 %), allowed 26.097 ps, ratio 0.305
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (1.07537, 0.0142781): ours 0.0946963, direct 0.094049, error +0.647 ps (+0.688 %), allowed 5.643 ps, ratio 0.115
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (1.07537, 0.091347): ours 0.879114, direct 0.883827, error -4.713 ps (-0.533 %), allowed 53.030 ps, ratio 0.089
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (1.07537, 0.091347): ours 1.10326, direct 1.10332, error -0.058 ps (-0.005 %), allowed 66.199 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (1.07537, 0.091347): ours 0.713365, direct 0.719681, error -6.316 ps (-0.878 %), allowed 43.181 ps, ratio 0.146
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (1.07537, 0.091347): ours 0.443358, direct 0.442917, error +0.441 ps (+0.100 %), allowed 26.575 ps, ratio 0.017
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0165253, 0.091347): ours 0.813304, direct 0.813301, error +0.003 ps (+0.000 %), allowed 48.798 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0165253, 0.091347): ours 1.10237, direct 1.10237, error -0.001 ps (-0.000 %), allowed 66.142 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0165253, 0.091347): ours 0.403887, direct 0.403793, error +0.093 ps (+0.023 %), allowed 24.228 ps, ratio 0.004
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0165253, 0.091347): ours 0.439824, direct 0.439781, error +0.043 ps (+0.010 %), allowed 26.387 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (1.07537, 0.00088234): ours 0.1136, direct 0.118862, error -5.262 ps (-4.427 %), allowed 7.132 ps, ratio 0.738
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (1.07537, 0.00088234): ours 0.0436897, direct 0.04412, error -0.430 ps (-0.975 %), allowed 2.647 ps, ratio 0.163
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (1.07537, 0.00088234): ours 0.349439, direct 0.355238, error -5.799 ps (-1.632 %), allowed 21.314 ps, ratio 0.272
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (1.07537, 0.00088234): ours 0.039974, direct 0.041005, error -1.031 ps (-2.514 %), allowed 2.460 ps, ratio 0.419
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0165253, 0.000923625): ours 0.0248956, direct 0.024811, error +0.085 ps (+0.341 %), allowed 2.000 ps, ratio 0.042
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0165253, 0.000923625): ours 0.0148808, direct 0.0148564, error +0.024 ps (+0.164 %), allowed 2.000 ps, ratio 0.012
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0165253, 0.000923625): ours 0.0216158, direct 0.0215747, error +0.041 ps (+0.190 %), allowed 2.000 ps, ratio 0.021
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0165253, 0.000923625): ours 0.0136745, direct 0.0135759, error +0.099 ps (+0.726 %), allowed 2.000 ps, ratio 0.049
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0380918, 0.131186): ours 0.664291, direct 0.66433, error -0.040 ps (-0.006 %), allowed 39.860 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0380918, 0.131186): ours 0.835748, direct 0.835747, error +0.001 ps (+0.000 %), allowed 50.145 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0380918, 0.131186): ours 0.54521, direct 0.545232, error -0.022 ps (-0.004 %), allowed 32.714 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0380918, 0.131186): ours 0.735753, direct 0.735753, error +0.000 ps (+0.000 %), allowed 44.145 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0878034, 0.00670583): ours 0.0787174, direct 0.0797988, error -1.081 ps (-1.355 %), allowed 4.788 ps, ratio 0.226
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0878034, 0.00670583): ours 0.0570941, direct 0.0549348, error +2.159 ps (+3.931 %), allowed 3.296 ps, ratio 0.655
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0878034, 0.00670583): ours 0.0773108, direct 0.0784358, error -1.125 ps (-1.434 %), allowed 4.706 ps, ratio 0.239
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0878034, 0.00670583): ours 0.0518243, direct 0.0497405, error +2.084 ps (+4.189 %), allowed 2.984 ps, ratio 0.698
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.202392, 0.0486865): ours 0.327555, direct 0.327545, error +0.010 ps (+0.003 %), allowed 19.653 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.202392, 0.0486865): ours 0.319606, direct 0.315849, error +3.757 ps (+1.189 %), allowed 18.951 ps, ratio 0.198
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.202392, 0.0486865): ours 0.298547, direct 0.298516, error +0.030 ps (+0.010 %), allowed 17.911 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.202392, 0.0486865): ours 0.281999, direct 0.278375, error +3.624 ps (+1.302 %), allowed 16.702 ps, ratio 0.217
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.466527, 0.00248871): ours 0.098618, direct 0.102862, error -4.244 ps (-4.126 %), allowed 6.172 ps, ratio 0.688
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.466527, 0.00248871): ours 0.0908626, direct 0.0936348, error -2.772 ps (-2.961 %), allowed 5.618 ps, ratio 0.493
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.466527, 0.00248871): ours 0.138831, direct 0.143393, error -4.562 ps (-3.182 %), allowed 8.604 ps, ratio 0.530
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.466527, 0.00248871): ours 0.0927107, direct 0.0955964, error -2.886 ps (-3.019 %), allowed 5.736 ps, ratio 0.503
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (1.07537, 0.0180688): ours 0.345744, direct 0.365837, error -20.093 ps (-5.492 %), allowed 21.950 ps, ratio 0.915
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (1.07537, 0.0180688): ours 0.297585, direct 0.309958, error -12.373 ps (-3.992 %), allowed 18.597 ps, ratio 0.665
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (1.07537, 0.0180688): ours 0.433612, direct 0.454674, error -21.062 ps (-4.632 %), allowed 27.280 ps, ratio 0.772
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (1.07537, 0.0180688): ours 0.284344, direct 0.295597, error -11.253 ps (-3.807 %), allowed 17.736 ps, ratio 0.635
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (1.07537, 0.131186): ours 1.04838, direct 1.0604, error -12.019 ps (-1.133 %), allowed 63.624 ps, ratio 0.189
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (1.07537, 0.131186): ours 0.909713, direct 0.87527, error +34.443 ps (+3.935 %), allowed 52.516 ps, ratio 0.656
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (1.07537, 0.131186): ours 1.02822, direct 1.03896, error -10.737 ps (-1.033 %), allowed 62.337 ps, ratio 0.172
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (1.07537, 0.131186): ours 0.804096, direct 0.771602, error +32.494 ps (+4.211 %), allowed 46.296 ps, ratio 0.702
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0165253, 0.131186): ours 0.65619, direct 0.656213, error -0.023 ps (-0.003 %), allowed 39.373 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0165253, 0.131186): ours 0.835748, direct 0.835747, error +0.001 ps (+0.000 %), allowed 50.145 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0165253, 0.131186): ours 0.535016, direct 0.535032, error -0.016 ps (-0.003 %), allowed 32.102 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0165253, 0.131186): ours 0.735753, direct 0.735752, error +0.001 ps (+0.000 %), allowed 44.145 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (1.07537, 0.000923625): ours 0.0757471, direct 0.0793091, error -3.562 ps (-4.491 %), allowed 4.759 ps, ratio 0.749
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (1.07537, 0.000923625): ours 0.124077, direct 0.126413, error -2.336 ps (-1.848 %), allowed 7.585 ps, ratio 0.308
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (1.07537, 0.000923625): ours 0.173643, direct 0.177262, error -3.619 ps (-2.042 %), allowed 10.636 ps, ratio 0.340
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (1.07537, 0.000923625): ours 0.132149, direct 0.1348, error -2.651 ps (-1.967 %), allowed 8.088 ps, ratio 0.328
worst point: sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (1.07537, 0.0180688): ours 0.345744, direct 0.365837, error -20.093 ps (-5.492 %), allowed 21.950 ps, ratio 0.915
GATE unseen_points: PASS (72 of 72 points within max(5.000 %, 2.000 ps), or max(6.000 %, 2.000 ps) for the class of the wider bound)
```

## Gate f: leakage per state and pg_pin

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin KAPWR: ours 0.000324342 nW, reference 0.000324342 nW, error -0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin VPB: ours 4.17166e-06 nW, reference 4.1217e-06 nW, error +0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin KAPWR: ours 0.000324342 nW, reference 0.000324342 nW, error +0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin VPB: ours 4.17166e-06 nW, reference 4.17166e-06 nW, error +0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" pg_pin KAPWR: ours 5.84589e-05 nW, reference 5.84591e-05 nW, error -0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" pg_pin VPB: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" pg_pin KAPWR: ours 0.000260074 nW, reference 0.000260074 nW, error -0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" pg_pin VPB: ours 0.00102178 nW, reference 0.00102176 nW, error +0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" total: ours 0.000328514 nW, kit 0.001181 nW, error -0.000852 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" total: ours 0.000328514 nW, kit 0.001181 nW, error -0.000852 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" total: ours 5.84589e-05 nW, kit 0.0002364 nW, error -0.000178 nW, bound 0.005 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" total: ours 0.00128186 nW, kit 0.0028987 nW, error -0.001617 nW, bound 0.005 nW
worst pg_pin entry: sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin VPB, error +0.000000 nW
worst state total: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A", error -0.001617 nW
error histogram (error / bound, bound 0.005 nW, 16 entries):
  < -2          x bound |  0
  [-2, -1)      x bound |  0
  [-1, -0.5)    x bound |  0
  [-0.5, -0.25) x bound | # 1
  [-0.25, 0)    x bound | ###### 6
  [0, 0.25]     x bound | ######### 9
  (0.25, 0.5]   x bound |  0
  (0.5, 1]      x bound |  0
  (1, 2]        x bound |  0
  > 2           x bound |  0
GATE leakage: PASS (16 of 16 entries within 0.005 nW)
```

## Gate g: written entries against independent ngspice runs

```
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[0][0] (time): written 4.89327e-11 s, rerun 4.89332e-11 s, error -4.54555e-16 s (-0.001 %), allowed 4.89332e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[0][0] (time): written 2.14935e-11 s, rerun 2.14914e-11 s, error 2.1104e-15 s (+0.010 %), allowed 2.14914e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/timing_sense (timing_sense): written positive_unate, rerun positive_unate
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[0][0] (time): written 6.274e-11 s, rerun 6.27462e-11 s, error -6.20106e-15 s (-0.010 %), allowed 6.27462e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[0][0] (time): written 1.47175e-11 s, rerun 1.47025e-11 s, error 1.50355e-14 s (+0.102 %), allowed 1.47025e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[3][3] (time): written 1.46735e-10 s, rerun 1.46734e-10 s, error 1.12285e-15 s (+0.001 %), allowed 1.46734e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[3][3] (time): written 1.11596e-10 s, rerun 1.11595e-10 s, error 1.19957e-15 s (+0.001 %), allowed 1.11595e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[3][3] (time): written 1.4935e-10 s, rerun 1.49349e-10 s, error 4.39637e-16 s (+0.000 %), allowed 1.49349e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[3][3] (time): written 4.93454e-11 s, rerun 4.93416e-11 s, error 3.79308e-15 s (+0.008 %), allowed 4.93416e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[6][6] (time): written 1.20731e-09 s, rerun 1.20731e-09 s, error -2.22428e-15 s (-0.000 %), allowed 1.20731e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[6][6] (time): written 1.57452e-09 s, rerun 1.57452e-09 s, error -6.43169e-17 s (-0.000 %), allowed 1.57452e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[6][6] (time): written 9.46569e-10 s, rerun 9.4657e-10 s, error -8.26051e-16 s (-0.000 %), allowed 9.4657e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[6][6] (time): written 6.30494e-10 s, rerun 6.30496e-10 s, error -1.8351e-15 s (-0.000 %), allowed 6.30496e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[1][5] (time): written 4.85167e-10 s, rerun 4.85168e-10 s, error -8.80563e-16 s (-0.000 %), allowed 4.85168e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[1][5] (time): written 6.31246e-10 s, rerun 6.31246e-10 s, error 4.16902e-16 s (+0.000 %), allowed 6.31246e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[1][5] (time): written 2.62821e-10 s, rerun 2.62825e-10 s, error -4.22595e-15 s (-0.002 %), allowed 2.62825e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[1][5] (time): written 2.52506e-10 s, rerun 2.52505e-10 s, error 5.00479e-16 s (+0.000 %), allowed 2.52505e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[5][1] (time): written 1.24345e-10 s, rerun 1.24344e-10 s, error 4.18006e-16 s (+0.000 %), allowed 1.24344e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[5][1] (time): written 3.96772e-11 s, rerun 3.96655e-11 s, error 1.16759e-14 s (+0.029 %), allowed 3.96655e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/KAPWR (power): written 3.24342e-13 W, rerun 3.24342e-13 W, error -4.34484e-20 W (-0.000 %), allowed 3.24342e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/VPB (power): written 4.17166e-15 W, rerun 4.1217e-15 W, error 4.996e-17 W (+1.212 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/KAPWR (current): written 1.8019e-13 A, rerun 1.8019e-13 A, error -2.4138e-20 A (-0.000 %), allowed 1.8019e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VGND (current): written -1.80143e-13 A, rerun -1.80143e-13 A, error -3.98e-23 A (-0.000 %), allowed 1.80143e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VNB (current): written -2.41744e-15 A, rerun -2.41744e-15 A, error 8.99972e-27 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VPB (current): written 2.31759e-15 A, rerun 2.28983e-15 A, error 2.77556e-17 A (+1.212 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A) (power): written 3.28514e-13 W, rerun 3.28464e-13 W, error 4.99167e-17 W (+0.015 %), allowed 3.28464e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[5][1] (time): written 2.74848e-10 s, rerun 2.74849e-10 s, error -1.26343e-15 s (-0.000 %), allowed 2.74849e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[5][1] (time): written 3.47056e-11 s, rerun 3.47023e-11 s, error 3.32022e-15 s (+0.010 %), allowed 3.47023e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/KAPWR (power): written 3.24342e-13 W, rerun 3.24342e-13 W, error 1.94882e-19 W (+0.000 %), allowed 3.24342e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/VPB (power): written 4.17166e-15 W, rerun 4.17166e-15 W, error 1.62e-25 W (+0.000 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/KAPWR (current): written 1.8019e-13 A, rerun 1.8019e-13 A, error 1.08268e-19 A (+0.000 %), allowed 1.8019e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VGND (current): written -1.80143e-13 A, rerun -1.80143e-13 A, error -1.01e-23 A (-0.000 %), allowed 1.80143e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VNB (current): written -2.41744e-15 A, rerun -2.41744e-15 A, error 2.07e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VPB (current): written 2.31759e-15 A, rerun 2.31759e-15 A, error 9e-26 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A) (power): written 3.28514e-13 W, rerun 3.28513e-13 W, error 1.94918e-19 W (+0.000 %), allowed 3.28513e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/rise_capacitance (capacitance): written 2.32989e-15 F, rerun 2.32981e-15 F, error 8.07893e-20 F (+0.003 %), allowed 2.32981e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/fall_capacitance (capacitance): written 2.32994e-15 F, rerun 2.32987e-15 F, error 6.71317e-20 F (+0.003 %), allowed 2.32987e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[0][0] (time): written 2.06202e-11 s, rerun 2.06205e-11 s, error -2.66507e-16 s (-0.001 %), allowed 2.06205e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[0][0] (time): written 1.21912e-11 s, rerun 1.21861e-11 s, error 5.06761e-15 s (+0.042 %), allowed 1.21861e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/timing_sense (timing_sense): written negative_unate, rerun negative_unate
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[0][0] (time): written 1.68536e-11 s, rerun 1.68555e-11 s, error -1.88919e-15 s (-0.011 %), allowed 1.68555e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[0][0] (time): written 1.12379e-11 s, rerun 1.12274e-11 s, error 1.05447e-14 s (+0.094 %), allowed 1.12274e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[3][3] (time): written 1.08029e-10 s, rerun 1.08029e-10 s, error 5.25032e-17 s (+0.000 %), allowed 1.08029e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[3][3] (time): written 7.6736e-11 s, rerun 7.67343e-11 s, error 1.71173e-15 s (+0.002 %), allowed 7.67343e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[3][3] (time): written 1.07111e-10 s, rerun 1.0711e-10 s, error 2.71485e-16 s (+0.000 %), allowed 1.0711e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[3][3] (time): written 6.90808e-11 s, rerun 6.90815e-11 s, error -7.43757e-16 s (-0.001 %), allowed 6.90815e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[6][6] (time): written 1.51373e-09 s, rerun 1.51372e-09 s, error 1.91965e-16 s (+0.000 %), allowed 1.51373e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[6][6] (time): written 1.26502e-09 s, rerun 1.26503e-09 s, error -3.62409e-15 s (-0.000 %), allowed 1.26503e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[6][6] (time): written 1.4779e-09 s, rerun 1.4779e-09 s, error -3.08714e-16 s (-0.000 %), allowed 1.4779e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[6][6] (time): written 1.11439e-09 s, rerun 1.11439e-09 s, error -2.45262e-15 s (-0.000 %), allowed 1.11439e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[1][5] (time): written 3.0161e-10 s, rerun 3.01615e-10 s, error -4.8554e-15 s (-0.002 %), allowed 3.01615e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[1][5] (time): written 4.02174e-10 s, rerun 4.02174e-10 s, error 3.70699e-16 s (+0.000 %), allowed 4.02174e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[1][5] (time): written 3.68263e-10 s, rerun 3.68266e-10 s, error -2.59132e-15 s (-0.001 %), allowed 3.68266e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[1][5] (time): written 4.56573e-10 s, rerun 4.56571e-10 s, error 1.37023e-15 s (+0.000 %), allowed 4.56571e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[5][1] (time): written 8.81171e-11 s, rerun 8.81177e-11 s, error -5.94765e-16 s (-0.001 %), allowed 8.81177e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[5][1] (time): written 9.86576e-11 s, rerun 9.86561e-11 s, error 1.47172e-15 s (+0.001 %), allowed 9.86561e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/KAPWR (power): written 5.84589e-14 W, rerun 5.84591e-14 W, error -2.37667e-19 W (-0.000 %), allowed 5.84591e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/VPB (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/KAPWR (current): written 3.24772e-14 A, rerun 3.24773e-14 A, error -1.32037e-19 A (-0.000 %), allowed 3.24773e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VGND (current): written -3.01902e-14 A, rerun -3.01902e-14 A, error 4.99948e-26 A (+0.000 %), allowed 3.01902e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VNB (current): written -2.28703e-15 A, rerun -2.28703e-15 A, error -3.6e-25 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VPB (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A) (power): written 5.84589e-14 W, rerun 5.84591e-14 W, error -2.37672e-19 W (-0.000 %), allowed 5.84591e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[5][1] (time): written 1.46389e-10 s, rerun 1.46389e-10 s, error -2.64624e-16 s (-0.000 %), allowed 1.46389e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[5][1] (time): written 1.04061e-10 s, rerun 1.0406e-10 s, error 1.34442e-15 s (+0.001 %), allowed 1.0406e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/KAPWR (power): written 2.60074e-13 W, rerun 2.60074e-13 W, error -2.34e-23 W (-0.000 %), allowed 2.60074e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/VPB (power): written 1.02178e-12 W, rerun 1.02176e-12 W, error 2.498e-17 W (+0.002 %), allowed 1.02176e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/KAPWR (current): written 1.44486e-13 A, rerun 1.44486e-13 A, error -1.3e-23 A (-0.000 %), allowed 1.44486e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VGND (current): written -7.12155e-13 A, rerun -7.12155e-13 A, error 4.99923e-25 A (+0.000 %), allowed 7.12155e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VNB (current): written -1.98762e-23 A, rerun -1.98762e-23 A, error -4.76e-33 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VPB (current): written 5.67657e-13 A, rerun 5.67643e-13 A, error 1.38778e-17 A (+0.002 %), allowed 5.67643e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A) (power): written 1.28186e-12 W, rerun 1.28183e-12 W, error 2.498e-17 W (+0.002 %), allowed 1.28183e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/rise_capacitance (capacitance): written 3.38123e-15 F, rerun 3.38106e-15 F, error 1.72241e-19 F (+0.005 %), allowed 3.38106e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/fall_capacitance (capacitance): written 3.38164e-15 F, rerun 3.3816e-15 F, error 4.27192e-20 F (+0.001 %), allowed 3.3816e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/cell_leakage_power (power): written 3.28514e-13 W, rerun 3.28489e-13 W, error 2.50558e-17 W (+0.008 %), allowed 3.28489e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/cell_leakage_power (power): written 6.70158e-13 W, rerun 6.70146e-13 W, error 1.23712e-17 W (+0.002 %), allowed 6.70146e-15 W
tolerance: max(1.000 %, floor 1e-13 s | 1e-18 F | 2e-16 W | 1e-16 A); 11 numeric entries where the floor is half the rerun value or more
GATE self_check: PASS (84 of 84 entries within tolerance)
```

## Gate g: OpenSTA report_power leakage per state against Wulk's per-state total

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 !A: OpenSTA 3.285135e-13 W, Wulk 3.285135e-13 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A: OpenSTA 3.285136e-13 W, Wulk 3.285136e-13 W, difference +0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 !A: OpenSTA 5.845890e-14 W, Wulk 5.845890e-14 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A: OpenSTA 1.281857e-12 W, Wulk 1.281857e-12 W, difference +0.0000 %, allowed 0.1000 %
GATE sta_leakage: PASS (4 of 4 states within 0.1 %, none below zero beyond 2e-16 W)
```

## Gate e: timed path

Chain: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1 (the specification's timed_path.cells).

```
PASS in rise -> out: sta 0.9014, spice 0.94025, error -4.132 % (-38.850 ps), limit 10.000 %
PASS in fall -> out: sta 0.8354, spice 0.867904, error -3.745 % (-32.504 ps), limit 10.000 %
worst path: in rise -> out: sta 0.9014, spice 0.94025, error -4.132 % (-38.850 ps), limit 10.000 %
GATE timed_path: PASS (2 of 2 paths within limit)
```

## Parse time of the kit's Liberty

```
file: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
tool    seconds  verdict  note
wulk      0.615  PASS     428 cells (parse and read, in-process)
sta       0.921  PASS     428 cells, 0.823 s inside sta (without start-up)
yosys     0.246  PASS     428 cells
wall time of sta and yosys includes their start-up; logs in /tmp/ci2.yMjI/wulk/build/ci-run/parse_time
```

## Unmet rows from this run

- figure sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X: kit median 10.87 % > the 10 % limit (fall_transition, extracted netlist); written under the class bound 20 %
- figure sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y: kit median 13.67 % > the 10 % limit (cell_fall, extracted netlist); written under the class bound 20 %
- figure sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y: kit median 13.05 % > the 10 % limit (fall_transition, extracted netlist); written under the class bound 20 %
- figure sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted): unseen points beyond max(5 %, 2 ps): unseen points gate: 1 point(s) outside the limit, worst sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (1.07537, 0.0180688): ours 0.345744, direct 0.365837, error -20.093 ps (-5.492 %), allowed 18.292 ps, ratio 1.098; within the class bound of docs/SPEC.md section 5
