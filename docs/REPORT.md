<!-- Committed copy of build/ci-run/report.md, written by the CTest case main_run when .ci/run ran on a fresh clone of commit b4ba543 with an empty HOME on 2026-12-17 on 8 cores (CI wall time 510 s, 631 CTest cases passed, 0 failed). Regenerate with: bash scripts/test.sh, then copy build/ci-run/report.md. -->

# Wulk characterisation report, corner tt_025C_1v80

Made by `wulk run` into run folder `/tmp/ci4.B34w/wulk/build/ci-run` from source commit b4ba543, specification `spec/spec.json`, kit sky130A. Every figure below comes from that run.

## Runs

- ngspice runs: 95, ngspice CPU time 318.8 s; measuring wall time 119.6 s.
- ngspice CPU split: model loading 16.9 s, simulation 301.8 s (loading: the CPU each ngspice process had used when its circuit and models were loaded, read from /proc by scripts/ngspice_cpu.sh right after `source`, in 95 of 95 runs; simulation: the rest of each process's CPU).
- ngspice CPU per kind of deck (nldm: the kit-grid arc sweeps; refine: the breakpoint refinement's runs; pincap and leakage: characterisation; indep: the independent runs of gates d and g):

| kind | runs | CPU s | model loading s |
|---|---|---|---|
| indep | 64 | 34.7 | 11.7 |
| leakage | 8 | 1.6 | 1.4 |
| nldm | 8 | 173.3 | 1.3 |
| pincap | 8 | 4.4 | 1.4 |
| refine | 7 | 104.8 | 1.2 |

Without the refinement's runs (work release one's spine did not do): 214.0 s of ngspice CPU.

- Library written: `wulk_sky130_fd_sc_hd__tt_025C_1v80.lib` with 2 cells, model set `ngspice`, netlist kind `extracted`.

## Layout: extraction and LVS

- sky130_fd_sc_hd__lpflow_clkbufkapwr_1: area 3.7536 um2 (abutment box), 80 parasitic capacitors; LVS sky130_fd_sc_hd__lpflow_clkbufkapwr_1: PASS; CDL LVS sky130_fd_sc_hd__lpflow_clkbufkapwr_1: PASS
- sky130_fd_sc_hd__lpflow_clkinvkapwr_1: area 3.7536 um2 (abutment box), 40 parasitic capacitors; LVS sky130_fd_sc_hd__lpflow_clkinvkapwr_1: PASS; CDL LVS sky130_fd_sc_hd__lpflow_clkinvkapwr_1: PASS

## Model sets compared against the kit's tables (median / worst |relative error| per table)

### combined, extracted netlist

| table | median % | worst % | worst ps |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) | 12.41 | +40.89 | +162.02 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) | 9.53 | +15.52 | +81.15 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) | 11.39 | +19.01 | +170.61 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) | 13.62 | +19.28 | +103.88 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) | 4.78 | +10.37 | +76.97 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) | 1.42 | +4.91 | +18.86 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) | 11.48 | +23.57 | +128.16 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) | 1.59 | +10.31 | +21.80 |

| cell | state | ours nW | kit nW | ours - kit nW | ours / kit |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.002788 | 0.001181 | +0.001607 | 2.361 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.002788 | 0.001181 | +0.001607 | 2.361 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000029 | 0.000236 | -0.000207 | 0.124 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.005494 | 0.002899 | +0.002595 | 1.895 |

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

| cell | state | ours nW | kit nW | ours - kit nW | ours / kit |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.002791 | 0.001181 | +0.001610 | 2.363 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.002791 | 0.001181 | +0.001610 | 2.363 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000076 | 0.000236 | -0.000161 | 0.320 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.005339 | 0.002899 | +0.002441 | 1.842 |

### ngspice, extracted netlist

| table | median % | worst % | worst ps |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) | 3.99 | +15.92 | +34.29 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) | 1.85 | +7.00 | +5.46 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) | 2.65 | +8.23 | +28.45 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) | 1.41 | +7.22 | -12.26 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) | 1.33 | -6.33 | -14.33 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) | 2.39 | +5.02 | -49.88 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) | 1.72 | +12.11 | +19.19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) | 3.64 | -5.63 | -81.92 |

| cell | state | ours nW | kit nW | ours - kit nW | ours / kit |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.001008 | 0.001181 | -0.000173 | 0.854 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.001008 | 0.001181 | -0.000173 | 0.854 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000030 | 0.000236 | -0.000207 | 0.126 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.003003 | 0.002899 | +0.000105 | 1.036 |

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

| cell | state | ours nW | kit nW | ours - kit nW | ours / kit |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.000363 | 0.001181 | -0.000818 | 0.307 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.000363 | 0.001181 | -0.000818 | 0.307 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000076 | 0.000236 | -0.000161 | 0.320 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.001317 | 0.002899 | -0.001581 | 0.454 |

The library uses model set `ngspice` for every cell and table (spec key model_set; the reason is in docs/SPEC.md, section 'Model set').

## Pin capacitance against the kit (fF; relative error against the kit's value)

rise_capacitance and fall_capacitance: the charge into the pin inside the input's slew window of that edge over the window's voltage change; capacitance: their mean, as in the kit's Liberty (docs/SPEC.md, section 2).

### combined, extracted netlist

| cell | pin | entry | ours fF | kit fF | error % |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | rise_capacitance | 2.2823 | 2.1850 | +4.45 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | fall_capacitance | 1.9732 | 2.0100 | -1.83 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | capacitance | 2.1277 | 2.0970 | +1.47 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | rise_capacitance | 3.0290 | 3.1910 | -5.08 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | fall_capacitance | 2.7844 | 2.8420 | -2.03 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | capacitance | 2.9067 | 3.0170 | -3.66 |

### combined, plain netlist

| cell | pin | entry | ours fF | kit fF | error % |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | rise_capacitance | 1.8125 | 2.1850 | -17.05 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | fall_capacitance | 1.5029 | 2.0100 | -25.23 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | capacitance | 1.6577 | 2.0970 | -20.95 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | rise_capacitance | 2.3282 | 3.1910 | -27.04 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | fall_capacitance | 2.1317 | 2.8420 | -24.99 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | capacitance | 2.2299 | 3.0170 | -26.09 |

### ngspice, extracted netlist

| cell | pin | entry | ours fF | kit fF | error % |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | rise_capacitance | 2.4408 | 2.1850 | +11.71 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | fall_capacitance | 2.0893 | 2.0100 | +3.95 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | capacitance | 2.2650 | 2.0970 | +8.01 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | rise_capacitance | 3.2509 | 3.1910 | +1.88 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | fall_capacitance | 3.0341 | 2.8420 | +6.76 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | capacitance | 3.1425 | 3.0170 | +4.16 |

### ngspice, plain netlist

| cell | pin | entry | ours fF | kit fF | error % |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | rise_capacitance | 1.9273 | 2.1850 | -11.80 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | fall_capacitance | 1.6174 | 2.0100 | -19.53 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | capacitance | 1.7723 | 2.0970 | -15.48 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | rise_capacitance | 2.5501 | 3.1910 | -20.09 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | fall_capacitance | 2.3904 | 2.8420 | -15.89 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | capacitance | 2.4702 | 3.0170 | -18.12 |

## Breakpoints added to the written tables

Each interval of each axis of the kit's grid was run at its midpoint (at every breakpoint of the other axis) and the midpoint added where the linear interpolation of any of the four tables missed the run by more than max(2.5 %, 1 ps); then the halves of what was split, up to 6 breakpoints per axis (spec `refinement`). Model set `ngspice`, extracted netlists.

| cell | arc | grid written | midpoints run | rounds | added per table kind (cell_rise, cell_fall, rise_transition, fall_transition) | stopped by the count |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A->X | 8x7 | 104 | 3 | 1, 0, 0, 0 | no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 8x9 | 136 | 4 | 2, 2, 0, 1 | no |

| arc | breakpoint added | interval split | round | tables that missed | greatest miss |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A->X | index_1 1.07537 ns | 0.650743-1.5 | 1 | cell_rise | cell_rise at index_2 0.0005 pF: interpolated 145.0131 ps, run 149.6501 ps (1.24 x the threshold) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y | index_1 0.0878034 ns | 0.0531329-0.122474 | 1 | fall_transition | fall_transition at index_2 0.00363017 pF: interpolated 43.5814 ps, run 42.3150 ps (1.20 x the threshold) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y | index_2 0.0180688 pF | 0.00978149-0.0263562 | 1 | cell_rise, cell_fall | cell_rise at index_1 1.5 ns: interpolated 450.5351 ps, run 463.9984 ps (1.16 x the threshold) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y | index_2 0.0486865 pF | 0.0263562-0.0710169 | 1 | cell_rise, cell_fall | cell_rise at index_1 1.5 ns: interpolated 724.9538 ps, run 748.0330 ps (1.23 x the threshold) |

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
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted): median |err| 3.994 % (6.692 ps), worst +15.920 % at (index_1 1.5, index_2 0.0005), worst +34.293 ps at (index_1 1.5, index_2 0.13093), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted): median |err| 1.855 % (4.138 ps), worst +6.999 % at (index_1 0.01, index_2 0.0005), worst +5.456 ps at (index_1 0.282311, index_2 0.0517641), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted): median |err| 2.654 % (2.873 ps), worst +8.233 % at (index_1 0.01, index_2 0.0005), worst +28.446 ps at (index_1 1.5, index_2 0.13093), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted): median |err| 1.410 % (0.947 ps), worst +7.215 % at (index_1 0.0531329, index_2 0.0005), worst -12.260 ps at (index_1 0.650743, index_2 0.13093), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted): median |err| 1.329 % (2.063 ps), worst -6.335 % at (index_1 1.5, index_2 0.00134725), worst -14.332 ps at (index_1 1.5, index_2 0.0263562), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted): median |err| 2.387 % (3.883 ps), worst +5.021 % at (index_1 1.5, index_2 0.0005), worst -49.877 ps at (index_1 0.0531329, index_2 0.191355), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted): median |err| 1.718 % (1.523 ps), worst +12.114 % at (index_1 0.01, index_2 0.0005), worst +19.192 ps at (index_1 1.5, index_2 0.191355), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted): median |err| 3.638 % (5.074 ps), worst -5.629 % at (index_1 0.282311, index_2 0.0710169), worst -81.916 ps at (index_1 0.282311, index_2 0.191355), 49 entries, limit 10.000 %
GATE kit_median: PASS (16 of 16 tables within limit)
```

## Gate d: unseen points (direct runs off the grid against the written tables)

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.175753, 0.0308982): ours 0.339374, direct 0.341301, error -1.927 ps (-0.565 %), allowed 17.065 ps, ratio 0.113
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.175753, 0.0308982): ours 0.371663, direct 0.371528, error +0.135 ps (+0.036 %), allowed 18.576 ps, ratio 0.007
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0762466, 0.00482959): ours 0.110004, direct 0.111155, error -1.151 ps (-1.035 %), allowed 5.558 ps, ratio 0.207
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0762466, 0.00482959): ours 0.071303, direct 0.0710964, error +0.207 ps (+0.291 %), allowed 3.555 ps, ratio 0.058
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0762466, 0.00482959): ours 0.115607, direct 0.116185, error -0.579 ps (-0.498 %), allowed 5.809 ps, ratio 0.100
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0762466, 0.00482959): ours 0.0394256, direct 0.0393309, error +0.095 ps (+0.241 %), allowed 2.000 ps, ratio 0.047
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.175753, 0.0308982): ours 0.266088, direct 0.268476, error -2.388 ps (-0.889 %), allowed 13.424 ps, ratio 0.178
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.175753, 0.0308982): ours 0.179008, direct 0.17832, error +0.688 ps (+0.386 %), allowed 8.916 ps, ratio 0.077
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0143502, 0.000754893): ours 0.055981, direct 0.0560117, error -0.031 ps (-0.055 %), allowed 2.801 ps, ratio 0.011
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0143502, 0.000754893): ours 0.0248304, direct 0.0248036, error +0.027 ps (+0.108 %), allowed 2.000 ps, ratio 0.013
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0143502, 0.000754893): ours 0.0673351, direct 0.0673493, error -0.014 ps (-0.021 %), allowed 3.367 ps, ratio 0.004
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0143502, 0.000754893): ours 0.0176406, direct 0.0176542, error -0.014 ps (-0.077 %), allowed 2.000 ps, ratio 0.007
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.405122, 0.0019094): ours 0.133608, direct 0.136681, error -3.072 ps (-2.248 %), allowed 6.834 ps, ratio 0.450
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.405122, 0.0019094): ours 0.0429525, direct 0.0425593, error +0.393 ps (+0.924 %), allowed 2.128 ps, ratio 0.185
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.033078, 0.0781527): ours 0.404037, direct 0.403928, error +0.109 ps (+0.027 %), allowed 20.196 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.033078, 0.0781527): ours 0.436591, direct 0.436557, error +0.033 ps (+0.008 %), allowed 21.828 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.033078, 0.0781527): ours 0.677884, direct 0.677855, error +0.029 ps (+0.004 %), allowed 33.893 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.033078, 0.0781527): ours 0.916336, direct 0.916337, error -0.001 ps (-0.000 %), allowed 45.817 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.933829, 0.0122158): ours 0.248616, direct 0.249898, error -1.282 ps (-0.513 %), allowed 12.495 ps, ratio 0.103
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.933829, 0.0122158): ours 0.159553, direct 0.158581, error +0.972 ps (+0.613 %), allowed 7.929 ps, ratio 0.123
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.933829, 0.0122158): ours 0.355908, direct 0.358981, error -3.074 ps (-0.856 %), allowed 17.949 ps, ratio 0.171
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.933829, 0.0122158): ours 0.0925959, direct 0.091816, error +0.780 ps (+0.849 %), allowed 4.591 ps, ratio 0.170
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.405122, 0.0019094): ours 0.199244, direct 0.203673, error -4.429 ps (-2.175 %), allowed 10.184 ps, ratio 0.435
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.405122, 0.0019094): ours 0.0327561, direct 0.0330469, error -0.291 ps (-0.880 %), allowed 2.000 ps, ratio 0.145
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.933829, 0.0781527): ours 0.77273, direct 0.774228, error -1.498 ps (-0.193 %), allowed 38.711 ps, ratio 0.039
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.933829, 0.0781527): ours 0.917374, direct 0.917372, error +0.002 ps (+0.000 %), allowed 45.869 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.933829, 0.0781527): ours 0.635916, direct 0.637807, error -1.891 ps (-0.297 %), allowed 31.890 ps, ratio 0.059
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.933829, 0.0781527): ours 0.43999, direct 0.439821, error +0.169 ps (+0.038 %), allowed 21.991 ps, ratio 0.008
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0143502, 0.000782417): ours 0.0270658, direct 0.0269694, error +0.096 ps (+0.358 %), allowed 2.000 ps, ratio 0.048
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0143502, 0.000782417): ours 0.016155, direct 0.0161457, error +0.009 ps (+0.058 %), allowed 2.000 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.933829, 0.000754893): ours 0.283604, direct 0.285358, error -1.755 ps (-0.615 %), allowed 14.268 ps, ratio 0.123
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.933829, 0.000754893): ours 0.0382183, direct 0.038598, error -0.380 ps (-0.984 %), allowed 2.000 ps, ratio 0.190
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.933829, 0.000754893): ours 0.149076, direct 0.150672, error -1.596 ps (-1.059 %), allowed 7.534 ps, ratio 0.212
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.933829, 0.000754893): ours 0.0420273, direct 0.042233, error -0.206 ps (-0.487 %), allowed 2.112 ps, ratio 0.097
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0143502, 0.000782417): ours 0.0207006, direct 0.0206614, error +0.039 ps (+0.190 %), allowed 2.000 ps, ratio 0.020
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0143502, 0.000782417): ours 0.0133444, direct 0.0132088, error +0.136 ps (+1.026 %), allowed 2.000 ps, ratio 0.068
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.033078, 0.11113): ours 0.636928, direct 0.636964, error -0.036 ps (-0.006 %), allowed 31.848 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.033078, 0.11113): ours 0.806525, direct 0.806526, error -0.001 ps (-0.000 %), allowed 40.326 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0762466, 0.00568061): ours 0.0664308, direct 0.0672388, error -0.808 ps (-1.202 %), allowed 3.362 ps, ratio 0.240
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0762466, 0.00568061): ours 0.0460979, direct 0.0449305, error +1.167 ps (+2.598 %), allowed 2.247 ps, ratio 0.520
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.033078, 0.11113): ours 0.451576, direct 0.451591, error -0.014 ps (-0.003 %), allowed 22.580 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.033078, 0.11113): ours 0.626672, direct 0.626674, error -0.001 ps (-0.000 %), allowed 31.334 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.175753, 0.0412431): ours 0.311503, direct 0.311426, error +0.077 ps (+0.025 %), allowed 15.571 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.175753, 0.0412431): ours 0.307179, direct 0.305939, error +1.240 ps (+0.405 %), allowed 15.297 ps, ratio 0.081
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.175753, 0.0412431): ours 0.248046, direct 0.248012, error +0.034 ps (+0.014 %), allowed 12.401 ps, ratio 0.003
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.175753, 0.0412431): ours 0.241168, direct 0.238257, error +2.912 ps (+1.222 %), allowed 11.913 ps, ratio 0.244
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0762466, 0.00568061): ours 0.0773074, direct 0.0774419, error -0.135 ps (-0.174 %), allowed 3.872 ps, ratio 0.035
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0762466, 0.00568061): ours 0.0540584, direct 0.0528992, error +1.159 ps (+2.191 %), allowed 2.645 ps, ratio 0.438
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.405122, 0.00210822): ours 0.10701, direct 0.110659, error -3.649 ps (-3.297 %), allowed 5.533 ps, ratio 0.659
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.405122, 0.00210822): ours 0.0815914, direct 0.0841451, error -2.554 ps (-3.035 %), allowed 4.207 ps, ratio 0.607
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0143502, 0.0781527): ours 0.39634, direct 0.39629, error +0.050 ps (+0.013 %), allowed 19.815 ps, ratio 0.003
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0143502, 0.0781527): ours 0.43659, direct 0.436557, error +0.033 ps (+0.008 %), allowed 21.828 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.933829, 0.0153064): ours 0.347295, direct 0.358477, error -11.183 ps (-3.120 %), allowed 17.924 ps, ratio 0.624
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.933829, 0.0153064): ours 0.268759, direct 0.276076, error -7.317 ps (-2.650 %), allowed 13.804 ps, ratio 0.530
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.933829, 0.11113): ours 0.839995, direct 0.85388, error -13.885 ps (-1.626 %), allowed 42.694 ps, ratio 0.325
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.933829, 0.11113): ours 0.700355, direct 0.671913, error +28.442 ps (+4.233 %), allowed 33.596 ps, ratio 0.847
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.933829, 0.11113): ours 0.983026, direct 0.989327, error -6.302 ps (-0.637 %), allowed 49.466 ps, ratio 0.127
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.933829, 0.11113): ours 0.860274, direct 0.829823, error +30.451 ps (+3.670 %), allowed 41.491 ps, ratio 0.734
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.405122, 0.00210822): ours 0.102066, direct 0.105931, error -3.865 ps (-3.648 %), allowed 5.297 ps, ratio 0.730
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.405122, 0.00210822): ours 0.0825121, direct 0.08516, error -2.648 ps (-3.109 %), allowed 4.258 ps, ratio 0.622
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.933829, 0.0153064): ours 0.332365, direct 0.344081, error -11.717 ps (-3.405 %), allowed 17.204 ps, ratio 0.681
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.933829, 0.0153064): ours 0.255229, direct 0.262027, error -6.798 ps (-2.595 %), allowed 13.101 ps, ratio 0.519
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0143502, 0.0781527): ours 0.670937, direct 0.670893, error +0.043 ps (+0.006 %), allowed 33.545 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0143502, 0.0781527): ours 0.916335, direct 0.916337, error -0.002 ps (-0.000 %), allowed 45.817 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.933829, 0.000782417): ours 0.107706, direct 0.11072, error -3.014 ps (-2.722 %), allowed 5.536 ps, ratio 0.544
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.933829, 0.000782417): ours 0.116926, direct 0.119072, error -2.146 ps (-1.802 %), allowed 5.954 ps, ratio 0.360
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.933829, 0.000782417): ours 0.11236, direct 0.115346, error -2.986 ps (-2.589 %), allowed 5.767 ps, ratio 0.518
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.933829, 0.000782417): ours 0.111445, direct 0.113429, error -1.984 ps (-1.749 %), allowed 5.671 ps, ratio 0.350
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0143502, 0.11113): ours 0.629779, direct 0.62979, error -0.011 ps (-0.002 %), allowed 31.489 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0143502, 0.11113): ours 0.806525, direct 0.806526, error -0.001 ps (-0.000 %), allowed 40.326 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0143502, 0.11113): ours 0.443307, direct 0.443312, error -0.006 ps (-0.001 %), allowed 22.166 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0143502, 0.11113): ours 0.626672, direct 0.626677, error -0.005 ps (-0.001 %), allowed 31.334 ps, ratio 0.000
worst point: sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.933829, 0.11113): ours 0.700355, direct 0.671913, error +28.442 ps (+4.233 %), allowed 33.596 ps, ratio 0.847
GATE unseen_points: PASS (72 of 72 points within max(5.000 %, 2.000 ps))
```

## Gate f: leakage per state and pg_pin

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin KAPWR: ours 0.00100388 nW, reference 0.00100387 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin VPB: ours 4.26534e-06 nW, reference 4.26534e-06 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin KAPWR: ours 0.00100389 nW, reference 0.00100389 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin VPB: ours 4.25909e-06 nW, reference 4.33403e-06 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" pg_pin KAPWR: ours 2.98183e-05 nW, reference 2.98215e-05 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" pg_pin VPB: ours -4.05925e-08 nW, reference -3.1225e-08 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" pg_pin KAPWR: ours 0.00198158 nW, reference 0.00198158 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" pg_pin VPB: ours 0.00102183 nW, reference 0.00102181 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" total: ours 0.00100814 nW, kit 0.001181 nW, error -0.000173 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" total: ours 0.00100815 nW, kit 0.001181 nW, error -0.000173 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" total: ours 2.97777e-05 nW, kit 0.0002364 nW, error -0.000207 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" total: ours 0.00300341 nW, kit 0.0028987 nW, error +0.000105 nW, bound 0.003 nW
worst pg_pin entry: sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin VPB, error -0.000000 nW
worst state total: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A", error -0.000207 nW
error histogram (error / bound, bound 0.003 nW, 16 entries):
  < -2          x bound |  0
  [-2, -1)      x bound |  0
  [-1, -0.5)    x bound |  0
  [-0.5, -0.25) x bound |  0
  [-0.25, 0)    x bound | ######## 8
  [0, 0.25]     x bound | ######## 8
  (0.25, 0.5]   x bound |  0
  (0.5, 1]      x bound |  0
  (1, 2]        x bound |  0
  > 2           x bound |  0
GATE leakage: PASS (16 of 16 entries within 0.003 nW)
```

## Gate g: written entries against independent ngspice runs

```
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[3][3] (time): written 1.51352e-10 s, rerun 1.51351e-10 s, error 7.25353e-16 s (+0.000 %), allowed 1.51351e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[3][3] (time): written 5.63568e-11 s, rerun 5.63531e-11 s, error 3.73493e-15 s (+0.007 %), allowed 5.63531e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[0][0] (time): written 6.39586e-11 s, rerun 6.39741e-11 s, error -1.54776e-14 s (-0.024 %), allowed 6.39741e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[0][0] (time): written 1.61943e-11 s, rerun 1.61784e-11 s, error 1.5893e-14 s (+0.098 %), allowed 1.61784e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[0][0] (time): written 5.21965e-11 s, rerun 5.22008e-11 s, error -4.34537e-15 s (-0.008 %), allowed 5.22008e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[0][0] (time): written 2.20017e-11 s, rerun 2.19935e-11 s, error 8.23278e-15 s (+0.037 %), allowed 2.19935e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/timing_sense (timing_sense): written positive_unate, rerun positive_unate
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[3][3] (time): written 1.49301e-10 s, rerun 1.49301e-10 s, error 5.65642e-16 s (+0.000 %), allowed 1.49301e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[3][3] (time): written 1.08762e-10 s, rerun 1.0876e-10 s, error 1.15686e-15 s (+0.001 %), allowed 1.0876e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[7][6] (time): written 9.41784e-10 s, rerun 9.41783e-10 s, error 1.07348e-15 s (+0.000 %), allowed 9.41783e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[7][6] (time): written 7.29127e-10 s, rerun 7.2913e-10 s, error -2.89611e-15 s (-0.000 %), allowed 7.2913e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[7][6] (time): written 1.20495e-09 s, rerun 1.20495e-09 s, error -5.70665e-15 s (-0.000 %), allowed 1.20495e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[7][6] (time): written 1.52597e-09 s, rerun 1.52597e-09 s, error -1.84459e-16 s (-0.000 %), allowed 1.52597e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/KAPWR (power): written 1.00388e-12 W, rerun 1.00387e-12 W, error 7.80622e-18 W (+0.001 %), allowed 1.00387e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/VPB (power): written 4.26534e-15 W, rerun 4.26534e-15 W, error -3.23999e-25 W (-0.000 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/KAPWR (current): written 5.57709e-13 A, rerun 5.57705e-13 A, error 4.33679e-18 A (+0.001 %), allowed 5.57705e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VGND (current): written -5.57715e-13 A, rerun -5.57715e-13 A, error -5.30003e-24 A (-0.000 %), allowed 5.57715e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VNB (current): written -2.37369e-15 A, rerun -2.37369e-15 A, error -4e-26 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VPB (current): written 2.36963e-15 A, rerun 2.36963e-15 A, error -1.8e-25 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A) (power): written 1.00814e-12 W, rerun 1.00813e-12 W, error 7.80626e-18 W (+0.001 %), allowed 1.00813e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/KAPWR (power): written 1.00389e-12 W, rerun 1.00389e-12 W, error 5.4001e-24 W (+0.000 %), allowed 1.00389e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/VPB (power): written 4.25909e-15 W, rerun 4.33403e-15 W, error -7.49401e-17 W (-1.729 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/KAPWR (current): written 5.57719e-13 A, rerun 5.57719e-13 A, error 3.00004e-24 A (+0.000 %), allowed 5.57719e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VGND (current): written -5.57715e-13 A, rerun -5.57715e-13 A, error -4.40005e-24 A (-0.000 %), allowed 5.57715e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VNB (current): written -2.37369e-15 A, rerun -2.37369e-15 A, error -1.8e-25 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VPB (current): written 2.36616e-15 A, rerun 2.4078e-15 A, error -4.16334e-17 A (-1.729 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A) (power): written 1.00815e-12 W, rerun 1.00823e-12 W, error -7.494e-17 W (-0.007 %), allowed 1.00823e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[5][1] (time): written 1.46746e-10 s, rerun 1.46742e-10 s, error 3.45936e-15 s (+0.002 %), allowed 1.46742e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[5][1] (time): written 4.10914e-11 s, rerun 4.10802e-11 s, error 1.12335e-14 s (+0.027 %), allowed 4.10802e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[5][1] (time): written 2.46473e-10 s, rerun 2.46475e-10 s, error -1.76474e-15 s (-0.001 %), allowed 2.46475e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[5][1] (time): written 3.60857e-11 s, rerun 3.60821e-11 s, error 3.61397e-15 s (+0.010 %), allowed 3.60821e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[1][5] (time): written 4.64922e-10 s, rerun 4.64923e-10 s, error -8.87664e-16 s (-0.000 %), allowed 4.64923e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[1][5] (time): written 6.12097e-10 s, rerun 6.12097e-10 s, error 6.694e-17 s (+0.000 %), allowed 6.12097e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/rise_capacitance (capacitance): written 2.44076e-15 F, rerun 2.44077e-15 F, error -9.48935e-21 F (-0.000 %), allowed 2.44077e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[1][5] (time): written 2.90189e-10 s, rerun 2.90191e-10 s, error -1.72052e-15 s (-0.001 %), allowed 2.90191e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[1][5] (time): written 2.9213e-10 s, rerun 2.92129e-10 s, error 8.23572e-16 s (+0.000 %), allowed 2.92129e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/fall_capacitance (capacitance): written 2.0893e-15 F, rerun 2.0892e-15 F, error 1.01718e-19 F (+0.005 %), allowed 2.0892e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[4][3] (time): written 1.18049e-10 s, rerun 1.18049e-10 s, error -6.69077e-16 s (-0.001 %), allowed 1.18049e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[4][3] (time): written 8.46437e-11 s, rerun 8.46424e-11 s, error 1.34355e-15 s (+0.002 %), allowed 8.46424e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[4][3] (time): written 1.03647e-10 s, rerun 1.03647e-10 s, error 4.7802e-16 s (+0.000 %), allowed 1.03647e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[4][3] (time): written 7.15928e-11 s, rerun 7.15903e-11 s, error 2.49181e-15 s (+0.003 %), allowed 7.15903e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[7][8] (time): written 1.41346e-09 s, rerun 1.41346e-09 s, error -4.99478e-16 s (-0.000 %), allowed 1.41346e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[7][8] (time): written 1.13625e-09 s, rerun 1.13625e-09 s, error -6.28488e-15 s (-0.001 %), allowed 1.13625e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[0][0] (time): written 1.76777e-11 s, rerun 1.76786e-11 s, error -9.18156e-16 s (-0.005 %), allowed 1.76786e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[0][0] (time): written 1.16363e-11 s, rerun 1.16304e-11 s, error 5.92828e-15 s (+0.051 %), allowed 1.16304e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[7][8] (time): written 1.64839e-09 s, rerun 1.64839e-09 s, error 1.68563e-16 s (+0.000 %), allowed 1.64839e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[7][8] (time): written 1.41206e-09 s, rerun 1.41206e-09 s, error -2.96508e-15 s (-0.000 %), allowed 1.41206e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/KAPWR (power): written 2.98183e-14 W, rerun 2.98215e-14 W, error -3.12251e-18 W (-0.010 %), allowed 2.98215e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/VPB (power): written -4.05925e-17 W, rerun -3.1225e-17 W, error -9.36751e-18 W (-30.000 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/KAPWR (current): written 1.65657e-14 A, rerun 1.65675e-14 A, error -1.73473e-18 A (-0.010 %), allowed 1.65675e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VGND (current): written -1.43007e-14 A, rerun -1.43007e-14 A, error 3.84e-24 A (+0.000 %), allowed 1.43007e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VNB (current): written -2.27557e-15 A, rerun -2.27557e-15 A, error 5.22e-25 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VPB (current): written -2.25514e-17 A, rerun -1.73472e-17 A, error -5.20417e-18 A (-30.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A) (power): written 2.97777e-14 W, rerun 2.97902e-14 W, error -1.249e-17 W (-0.042 %), allowed 2.97902e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[0][0] (time): written 2.4045e-11 s, rerun 2.40697e-11 s, error -2.46716e-14 s (-0.103 %), allowed 2.40697e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[0][0] (time): written 1.41375e-11 s, rerun 1.4129e-11 s, error 8.54337e-15 s (+0.060 %), allowed 1.4129e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/timing_sense (timing_sense): written negative_unate, rerun negative_unate
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/KAPWR (power): written 1.98158e-12 W, rerun 1.98158e-12 W, error -1.56157e-18 W (-0.000 %), allowed 1.98158e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/VPB (power): written 1.02183e-12 W, rerun 1.02181e-12 W, error 1.87351e-17 W (+0.002 %), allowed 1.02181e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/KAPWR (current): written 1.10088e-12 A, rerun 1.10088e-12 A, error -8.6754e-19 A (-0.000 %), allowed 1.10088e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VGND (current): written -1.66856e-12 A, rerun -1.66856e-12 A, error -3.07e-22 A (-0.000 %), allowed 1.66856e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VNB (current): written -6.11429e-23 A, rerun -6.11429e-23 A, error -4.108e-32 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VPB (current): written 5.67685e-13 A, rerun 5.67674e-13 A, error 1.04084e-17 A (+0.002 %), allowed 5.67674e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A) (power): written 3.00341e-12 W, rerun 3.00339e-12 W, error 1.71738e-17 W (+0.001 %), allowed 3.00339e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[6][1] (time): written 1.15826e-10 s, rerun 1.15843e-10 s, error -1.71832e-14 s (-0.015 %), allowed 1.15843e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[6][1] (time): written 9.99597e-11 s, rerun 9.99608e-11 s, error -1.08312e-15 s (-0.001 %), allowed 9.99608e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[1][7] (time): written 2.94041e-10 s, rerun 2.94045e-10 s, error -4.6113e-15 s (-0.002 %), allowed 2.94045e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[1][7] (time): written 4.0372e-10 s, rerun 4.03719e-10 s, error 7.28615e-16 s (+0.000 %), allowed 4.03719e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/rise_capacitance (capacitance): written 3.25091e-15 F, rerun 3.25087e-15 F, error 4.23707e-20 F (+0.001 %), allowed 3.25087e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[6][1] (time): written 1.11462e-10 s, rerun 1.1146e-10 s, error 2.08199e-15 s (+0.002 %), allowed 1.1146e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[6][1] (time): written 1.03757e-10 s, rerun 1.03738e-10 s, error 1.90219e-14 s (+0.018 %), allowed 1.03738e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[1][7] (time): written 4.15102e-10 s, rerun 4.15104e-10 s, error -1.61191e-15 s (-0.000 %), allowed 4.15104e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[1][7] (time): written 5.19202e-10 s, rerun 5.19204e-10 s, error -1.86913e-15 s (-0.000 %), allowed 5.19204e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/fall_capacitance (capacitance): written 3.03409e-15 F, rerun 3.03372e-15 F, error 3.654e-19 F (+0.012 %), allowed 3.03372e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/capacitance (capacitance): written 2.26503e-15 F, rerun 2.26499e-15 F, error 4.61144e-20 F (+0.002 %), allowed 2.26499e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/capacitance (capacitance): written 3.1425e-15 F, rerun 3.1423e-15 F, error 2.03885e-19 F (+0.006 %), allowed 3.1423e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/cell_leakage_power (power): written 1.00815e-12 W, rerun 1.00818e-12 W, error -3.35669e-17 W (-0.003 %), allowed 1.00818e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/cell_leakage_power (power): written 1.51659e-12 W, rerun 1.51659e-12 W, error 2.3419e-18 W (+0.000 %), allowed 1.51659e-14 W
tolerance: max(1.000 %, floor 1e-13 s | 1e-18 F | 2e-16 W | 1e-16 A); 11 numeric entries where the floor is half the rerun value or more
GATE self_check: PASS (86 of 86 entries within tolerance)
```

## Gate g: OpenSTA report_power leakage per state against Wulk's per-state total

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 !A: OpenSTA 1.008142e-12 W, Wulk 1.008142e-12 W, difference +0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A: OpenSTA 1.008153e-12 W, Wulk 1.008153e-12 W, difference +0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 !A: OpenSTA 2.977774e-14 W, Wulk 2.977774e-14 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A: OpenSTA 3.003408e-12 W, Wulk 3.003408e-12 W, difference -0.0000 %, allowed 0.1000 %
GATE sta_leakage: PASS (4 of 4 states within 0.1 %, none below zero beyond 2e-16 W)
```

## Gate e: timed path

Chain: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1 (the specification's timed_path.cells).

```
PASS in rise -> out: sta 0.9251, spice 0.98109, error -5.707 % (-55.990 ps), limit 10.000 %
PASS in fall -> out: sta 0.8565, spice 0.903453, error -5.197 % (-46.953 ps), limit 10.000 %
worst path: in rise -> out: sta 0.9251, spice 0.98109, error -5.707 % (-55.990 ps), limit 10.000 %
GATE timed_path: PASS (2 of 2 paths within limit)
```

## Parse time of the kit's Liberty

```
file: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
tool    seconds  verdict  note
wulk      0.315  PASS     428 cells (parse and read, in-process)
sta       0.639  PASS     428 cells, 0.572 s inside sta (without start-up)
yosys     0.186  PASS     428 cells
wall time of sta and yosys includes their start-up; logs in /tmp/ci4.B34w/wulk/build/ci-run/parse_time
```

## Unmet rows from this run

None from this run (the static rows are in spec/unmet.json).
