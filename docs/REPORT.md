<!-- Committed copy of build/ci-run/report.md, written by the CTest case main_run when .ci/run ran on a fresh clone of commit 686465b with an empty HOME on 2026-12-17 on 2 cores (taskset -c 0,1, nothing else running; CI wall time 2140 s, 777 CTest cases passed, 0 failed). Regenerate with: bash scripts/test.sh, then copy build/ci-run/report.md. -->

# Wulk characterisation report, corner tt_025C_1v80

Made by `wulk run` into run folder `/tmp/ci2.HS8z/wulk/build/ci-run` from source commit 686465b, specification `spec/spec.json`, kit sky130A. Every figure below comes from that run.

## Runs

- ngspice runs: 378, ngspice CPU time 787.5 s; measuring wall time 859.8 s.
- ngspice CPU split: model loading 42.4 s, simulation 745.1 s (loading: the CPU each ngspice process had used when its circuit and models were loaded, read from /proc by scripts/ngspice_cpu.sh right after `source`, in 378 of 378 runs; simulation: the rest of each process's CPU).
- ngspice CPU per kind of deck (nldm: the kit-grid arc sweeps; refine: the breakpoint refinement's runs; pincap and leakage: characterisation; indep: the independent runs of gates d and g):

| kind | runs | CPU s | model loading s |
|---|---|---|---|
| indep | 256 | 121.3 | 28.1 |
| leakage | 20 | 3.0 | 2.5 |
| nldm | 40 | 394.4 | 4.7 |
| pincap | 32 | 7.7 | 3.5 |
| refine | 30 | 261.1 | 3.5 |

Without the refinement's runs (work release one's spine did not do): 526.4 s of ngspice CPU.

- Library written: `wulk_sky130_fd_sc_hd__tt_025C_1v80.lib` with 5 cells, model set `ngspice`, netlist kind `extracted`.

## Layout: extraction and LVS

- sky130_fd_sc_hd__lpflow_clkbufkapwr_1: area 3.7536 um2 (abutment box), 80 parasitic capacitors; LVS sky130_fd_sc_hd__lpflow_clkbufkapwr_1: PASS; CDL LVS sky130_fd_sc_hd__lpflow_clkbufkapwr_1: PASS
- sky130_fd_sc_hd__lpflow_clkinvkapwr_1: area 3.7536 um2 (abutment box), 40 parasitic capacitors; LVS sky130_fd_sc_hd__lpflow_clkinvkapwr_1: PASS; CDL LVS sky130_fd_sc_hd__lpflow_clkinvkapwr_1: PASS
- sky130_fd_sc_hd__lpflow_inputiso0p_1: area 7.5072 um2 (abutment box), 217 parasitic capacitors; LVS sky130_fd_sc_hd__lpflow_inputiso0p_1: PASS; CDL LVS sky130_fd_sc_hd__lpflow_inputiso0p_1: PASS
- sky130_fd_sc_hd__lpflow_inputiso1p_1: area 6.2560 um2 (abutment box), 119 parasitic capacitors; LVS sky130_fd_sc_hd__lpflow_inputiso1p_1: PASS; CDL LVS sky130_fd_sc_hd__lpflow_inputiso1p_1: PASS
- sky130_fd_sc_hd__lpflow_isobufsrc_1: area 6.2560 um2 (abutment box), 104 parasitic capacitors; LVS sky130_fd_sc_hd__lpflow_isobufsrc_1: PASS; CDL LVS sky130_fd_sc_hd__lpflow_isobufsrc_1: PASS

## Model sets compared against the kit's tables (median / worst |relative error| per table)

### combined, extracted netlist

| table | median % | worst % | worst ps |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) | 12.41 | +40.89 | +162.02 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) | 9.53 | +15.52 | +81.25 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) | 11.39 | +19.01 | +170.61 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) | 13.62 | +19.28 | +103.88 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) | 4.78 | +10.37 | +76.98 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) | 1.42 | +4.91 | +18.86 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) | 11.48 | +23.57 | +128.16 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) | 1.59 | +10.31 | +21.80 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) | 12.20 | +21.33 | +197.27 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) | 4.09 | +9.94 | +70.92 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) | 17.09 | +20.64 | +256.36 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) | 10.78 | +12.53 | +95.76 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) | 10.89 | +14.42 | +173.34 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) | 3.91 | +10.01 | +73.15 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) | 17.61 | +20.44 | +255.78 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) | 10.77 | +13.15 | +94.14 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) | 8.56 | +13.15 | +131.66 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) | 9.27 | +11.80 | +91.36 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) | 12.61 | +19.32 | +190.84 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) | 12.53 | +15.77 | +96.86 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) | 10.08 | +21.99 | +150.88 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) | 8.26 | +11.64 | +91.99 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) | 12.82 | +20.04 | +188.53 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) | 12.44 | +15.69 | +94.55 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) | 6.93 | +10.53 | +100.04 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) | 8.90 | +15.03 | +57.54 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) | 10.65 | +17.32 | +146.62 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) | 16.67 | +19.03 | +63.52 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) | 5.45 | -10.21 | +82.61 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) | 15.15 | +134.31 | +102.96 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) | 10.09 | +17.50 | +144.61 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) | 11.06 | +26.49 | +62.44 |

| cell | state | ours nW | kit nW | ours - kit nW | ours / kit |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.002788 | 0.001181 | +0.001607 | 2.361 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.002788 | 0.001181 | +0.001607 | 2.361 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000029 | 0.000236 | -0.000207 | 0.124 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.005494 | 0.002899 | +0.002595 | 1.895 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | !SLEEP&!A | 0.002861 | 0.006424 | -0.003563 | 0.445 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP&!A | 0.006891 | 0.006645 | +0.000245 | 1.037 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | !SLEEP&A | 0.008275 | 0.001172 | +0.007103 | 7.058 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP&A | 0.006914 | 0.006957 | -0.000043 | 0.994 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | !A&!SLEEP | 0.002861 | 0.005249 | -0.002388 | 0.545 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | !A&SLEEP | 0.000343 | 0.000655 | -0.000312 | 0.523 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A&!SLEEP | 0.004165 | 0.001145 | +0.003020 | 3.637 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A&SLEEP | 0.004142 | 0.000347 | +0.003795 | 11.930 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | !A&!SLEEP | 0.002832 | 0.003987 | -0.001155 | 0.710 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | !A&SLEEP | 0.002743 | 0.000547 | +0.002196 | 5.016 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A&!SLEEP | 0.004248 | 0.001539 | +0.002710 | 2.761 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A&SLEEP | 0.004364 | 0.002646 | +0.001718 | 1.649 |

### combined, plain netlist

| table | median % | worst % | worst ps |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (plain) | 14.20 | -51.89 | +174.82 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (plain) | 8.28 | -25.37 | -22.51 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (plain) | 14.31 | -33.15 | +238.54 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (plain) | 11.17 | -38.36 | -16.39 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (plain) | 10.60 | +34.77 | +136.61 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (plain) | 15.87 | -85.24 | -133.02 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (plain) | 10.44 | -27.36 | +139.12 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (plain) | 12.39 | -44.40 | -164.34 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (plain) | 16.35 | -34.93 | +187.65 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (plain) | 13.48 | -27.27 | -109.16 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (plain) | 17.65 | -30.82 | +291.83 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (plain) | 16.94 | -34.61 | -47.72 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (plain) | 15.20 | -34.30 | +161.66 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (plain) | 31.77 | -61.56 | -198.24 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (plain) | 17.88 | -33.28 | +291.62 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (plain) | 18.12 | -37.52 | -50.77 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (plain) | 14.10 | -49.33 | +156.28 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (plain) | 11.00 | -21.72 | -64.09 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (plain) | 14.30 | -37.56 | +242.06 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (plain) | 16.59 | -31.66 | -49.29 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (plain) | 14.51 | -37.55 | +159.87 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (plain) | 12.56 | -22.12 | -94.30 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (plain) | 14.62 | -37.14 | +239.67 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (plain) | 16.45 | -31.45 | -47.41 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (plain) | 14.75 | -48.12 | +177.19 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (plain) | 11.05 | -23.65 | -38.66 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (plain) | 15.54 | -25.82 | +261.33 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (plain) | 17.74 | -32.72 | -20.04 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (plain) | 8.52 | -18.04 | +198.06 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (plain) | 6.20 | -86.43 | -40.26 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (plain) | 12.41 | -25.33 | +259.45 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (plain) | 5.45 | -31.36 | -21.86 |

| cell | state | ours nW | kit nW | ours - kit nW | ours / kit |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.002791 | 0.001181 | +0.001610 | 2.363 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.002791 | 0.001181 | +0.001610 | 2.363 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000076 | 0.000236 | -0.000161 | 0.320 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.005339 | 0.002899 | +0.002441 | 1.842 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | !SLEEP&!A | 0.002906 | 0.006424 | -0.003518 | 0.452 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP&!A | 0.006844 | 0.006645 | +0.000198 | 1.030 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | !SLEEP&A | 0.008447 | 0.001172 | +0.007274 | 7.204 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP&A | 0.006877 | 0.006957 | -0.000081 | 0.988 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | !A&!SLEEP | 0.002879 | 0.005249 | -0.002370 | 0.548 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | !A&SLEEP | 0.000427 | 0.000655 | -0.000228 | 0.652 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A&!SLEEP | 0.004298 | 0.001145 | +0.003153 | 3.753 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A&SLEEP | 0.004298 | 0.000347 | +0.003950 | 12.378 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | !A&!SLEEP | 0.002803 | 0.003987 | -0.001184 | 0.703 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | !A&SLEEP | 0.002802 | 0.000547 | +0.002255 | 5.123 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A&!SLEEP | 0.004523 | 0.001539 | +0.002984 | 2.940 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A&SLEEP | 0.004252 | 0.002646 | +0.001606 | 1.607 |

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
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) | 5.22 | +20.50 | +98.42 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) | 5.74 | -12.12 | -81.77 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) | 6.02 | +10.17 | +88.15 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) | 2.15 | -3.08 | -20.48 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) | 3.63 | +5.18 | +62.45 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) | 3.56 | -4.39 | -19.64 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) | 6.47 | +9.82 | +87.52 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) | 2.07 | -3.79 | -23.40 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) | 2.92 | +12.70 | +36.12 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) | 0.42 | -2.97 | -23.48 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) | 2.23 | +8.79 | +25.80 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) | 1.32 | +2.60 | -19.15 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) | 4.68 | +21.60 | +54.90 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) | 0.82 | -8.13 | -53.00 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) | 2.54 | +9.53 | +23.50 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) | 1.39 | +2.80 | -17.26 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) | 1.30 | +9.30 | -19.88 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) | 1.59 | -3.62 | -19.09 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) | 1.13 | +5.79 | -25.60 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) | 2.73 | +5.87 | +9.28 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) | 1.57 | -10.93 | -50.43 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) | 4.00 | +75.93 | +35.37 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) | 1.28 | +6.05 | -24.34 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) | 2.26 | +10.14 | +9.01 |

| cell | state | ours nW | kit nW | ours - kit nW | ours / kit |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.001008 | 0.001181 | -0.000173 | 0.854 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.001008 | 0.001181 | -0.000173 | 0.854 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000030 | 0.000236 | -0.000207 | 0.126 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.003003 | 0.002899 | +0.000105 | 1.036 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | !SLEEP&!A | 0.002280 | 0.006424 | -0.004143 | 0.355 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP&!A | 0.006978 | 0.006645 | +0.000333 | 1.050 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | !SLEEP&A | 0.009612 | 0.001172 | +0.008440 | 8.198 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP&A | 0.007001 | 0.006957 | +0.000044 | 1.006 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | !A&!SLEEP | 0.002280 | 0.005249 | -0.002969 | 0.434 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | !A&SLEEP | 0.000506 | 0.000655 | -0.000149 | 0.773 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A&!SLEEP | 0.004833 | 0.001145 | +0.003688 | 4.221 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A&SLEEP | 0.004693 | 0.000347 | +0.004346 | 13.517 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | !A&!SLEEP | 0.002251 | 0.003987 | -0.001736 | 0.565 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | !A&SLEEP | 0.001502 | 0.000547 | +0.000955 | 2.746 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A&!SLEEP | 0.004915 | 0.001539 | +0.003377 | 3.195 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A&SLEEP | 0.005384 | 0.002646 | +0.002737 | 2.034 |

### ngspice, plain netlist

| table | median % | worst % | worst ps |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (plain) | 18.86 | -73.00 | -95.75 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (plain) | 14.06 | -30.43 | -88.86 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (plain) | 4.19 | -40.52 | +67.58 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (plain) | 21.48 | -44.98 | -114.74 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (plain) | 4.71 | -26.18 | +67.04 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (plain) | 18.18 | -83.91 | -189.43 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (plain) | 5.45 | -35.18 | -22.74 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (plain) | 17.48 | -48.28 | -253.29 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (plain) | 15.86 | -33.98 | -72.16 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (plain) | 18.75 | -33.21 | -182.98 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (plain) | 5.33 | -38.35 | +82.12 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (plain) | 21.90 | -41.96 | -139.62 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (plain) | 17.12 | -38.42 | -92.50 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (plain) | 36.38 | -62.63 | -266.45 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (plain) | 4.96 | -39.11 | +81.85 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (plain) | 28.04 | -44.39 | -142.72 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (plain) | 17.42 | -47.89 | -86.98 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (plain) | 18.00 | -27.42 | -144.14 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (plain) | 6.85 | -44.61 | +38.13 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (plain) | 22.45 | -39.19 | -139.37 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (plain) | 14.62 | -36.21 | -68.72 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (plain) | 18.22 | -27.63 | -162.42 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (plain) | 6.76 | -44.15 | +35.74 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (plain) | 25.51 | -39.01 | -137.49 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (plain) | 15.57 | -47.29 | -93.99 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (plain) | 16.82 | -29.42 | -75.95 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (plain) | 5.77 | -34.12 | +81.31 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (plain) | 22.65 | -39.94 | -65.38 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (plain) | 4.91 | -22.55 | +95.85 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (plain) | 15.69 | -128.14 | -59.69 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (plain) | 5.43 | -33.80 | +79.44 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (plain) | 14.73 | -41.16 | -42.36 |

| cell | state | ours nW | kit nW | ours - kit nW | ours / kit |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | !A | 0.000363 | 0.001181 | -0.000818 | 0.307 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | 0.000363 | 0.001181 | -0.000818 | 0.307 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | !A | 0.000076 | 0.000236 | -0.000161 | 0.320 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | 0.001317 | 0.002899 | -0.001581 | 0.454 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | !SLEEP&!A | 0.001685 | 0.006424 | -0.004739 | 0.262 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP&!A | 0.006180 | 0.006645 | -0.000466 | 0.930 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | !SLEEP&A | 0.009537 | 0.001172 | +0.008364 | 8.134 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP&A | 0.006212 | 0.006957 | -0.000745 | 0.893 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | !A&!SLEEP | 0.001658 | 0.005249 | -0.003591 | 0.316 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | !A&SLEEP | 0.000473 | 0.000655 | -0.000182 | 0.723 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A&!SLEEP | 0.004831 | 0.001145 | +0.003686 | 4.219 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A&SLEEP | 0.004819 | 0.000347 | +0.004472 | 13.880 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | !A&!SLEEP | 0.001582 | 0.003987 | -0.002405 | 0.397 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | !A&SLEEP | 0.001534 | 0.000547 | +0.000987 | 2.806 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A&!SLEEP | 0.005033 | 0.001539 | +0.003494 | 3.271 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A&SLEEP | 0.004817 | 0.002646 | +0.002170 | 1.820 |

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
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | rise_capacitance | 1.8008 | 1.7100 | +5.31 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | fall_capacitance | 1.6035 | 1.5720 | +2.00 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | capacitance | 1.7021 | 1.6410 | +3.73 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | rise_capacitance | 1.8301 | 1.6200 | +12.97 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | fall_capacitance | 1.5215 | 1.4960 | +1.70 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | capacitance | 1.6758 | 1.5580 | +7.56 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | rise_capacitance | 1.5872 | 1.5470 | +2.60 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | fall_capacitance | 1.3297 | 1.3720 | -3.08 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | capacitance | 1.4584 | 1.4600 | -0.11 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | rise_capacitance | 1.5509 | 1.5430 | +0.51 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | fall_capacitance | 1.3626 | 1.3990 | -2.60 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | capacitance | 1.4567 | 1.4710 | -0.97 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | rise_capacitance | 1.5871 | 1.5460 | +2.66 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | fall_capacitance | 1.4040 | 1.4340 | -2.09 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | capacitance | 1.4955 | 1.4900 | +0.37 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | rise_capacitance | 2.3190 | 2.4610 | -5.77 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | fall_capacitance | 2.2042 | 2.2730 | -3.03 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | capacitance | 2.2616 | 2.3670 | -4.45 |

### combined, plain netlist

| cell | pin | entry | ours fF | kit fF | error % |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | rise_capacitance | 1.8125 | 2.1850 | -17.05 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | fall_capacitance | 1.5029 | 2.0100 | -25.23 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | capacitance | 1.6577 | 2.0970 | -20.95 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | rise_capacitance | 2.3282 | 3.1910 | -27.04 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | fall_capacitance | 2.1317 | 2.8420 | -24.99 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | capacitance | 2.2299 | 3.0170 | -26.09 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | rise_capacitance | 1.1017 | 1.7100 | -35.57 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | fall_capacitance | 0.9547 | 1.5720 | -39.27 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | capacitance | 1.0282 | 1.6410 | -37.34 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | rise_capacitance | 1.2209 | 1.6200 | -24.64 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | fall_capacitance | 0.9891 | 1.4960 | -33.88 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | capacitance | 1.1050 | 1.5580 | -29.08 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | rise_capacitance | 1.1522 | 1.5470 | -25.52 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | fall_capacitance | 0.8960 | 1.3720 | -34.70 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | capacitance | 1.0241 | 1.4600 | -29.86 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | rise_capacitance | 1.0878 | 1.5430 | -29.50 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | fall_capacitance | 0.9626 | 1.3990 | -31.19 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | capacitance | 1.0252 | 1.4710 | -30.30 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | rise_capacitance | 1.1752 | 1.5460 | -23.98 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | fall_capacitance | 0.9660 | 1.4340 | -32.64 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | capacitance | 1.0706 | 1.4900 | -28.15 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | rise_capacitance | 1.9349 | 2.4610 | -21.38 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | fall_capacitance | 1.8273 | 2.2730 | -19.61 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | capacitance | 1.8811 | 2.3670 | -20.53 |

### ngspice, extracted netlist

| cell | pin | entry | ours fF | kit fF | error % |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | rise_capacitance | 2.4408 | 2.1850 | +11.71 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | fall_capacitance | 2.0893 | 2.0100 | +3.95 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | capacitance | 2.2650 | 2.0970 | +8.01 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | rise_capacitance | 3.2509 | 3.1910 | +1.88 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | fall_capacitance | 3.0341 | 2.8420 | +6.76 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | capacitance | 3.1425 | 3.0170 | +4.16 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | rise_capacitance | 1.8491 | 1.7100 | +8.14 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | fall_capacitance | 1.6551 | 1.5720 | +5.29 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | capacitance | 1.7521 | 1.6410 | +6.77 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | rise_capacitance | 1.8879 | 1.6200 | +16.54 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | fall_capacitance | 1.5760 | 1.4960 | +5.34 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | capacitance | 1.7319 | 1.5580 | +11.16 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | rise_capacitance | 1.6363 | 1.5470 | +5.78 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | fall_capacitance | 1.3763 | 1.3720 | +0.31 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | capacitance | 1.5063 | 1.4600 | +3.17 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | rise_capacitance | 1.5988 | 1.5430 | +3.62 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | fall_capacitance | 1.4054 | 1.3990 | +0.46 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | capacitance | 1.5021 | 1.4710 | +2.11 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | rise_capacitance | 1.6354 | 1.5460 | +5.79 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | fall_capacitance | 1.4546 | 1.4340 | +1.44 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | capacitance | 1.5450 | 1.4900 | +3.69 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | rise_capacitance | 2.4729 | 2.4610 | +0.48 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | fall_capacitance | 2.3278 | 2.2730 | +2.41 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | capacitance | 2.4003 | 2.3670 | +1.41 |

### ngspice, plain netlist

| cell | pin | entry | ours fF | kit fF | error % |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | rise_capacitance | 1.9273 | 2.1850 | -11.80 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | fall_capacitance | 1.6174 | 2.0100 | -19.53 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A | capacitance | 1.7723 | 2.0970 | -15.48 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | rise_capacitance | 2.5501 | 3.1910 | -20.09 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | fall_capacitance | 2.3904 | 2.8420 | -15.89 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A | capacitance | 2.4702 | 3.0170 | -18.12 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | rise_capacitance | 1.1457 | 1.7100 | -33.00 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | fall_capacitance | 1.0029 | 1.5720 | -36.21 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | capacitance | 1.0743 | 1.6410 | -34.53 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | rise_capacitance | 1.2618 | 1.6200 | -22.11 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | fall_capacitance | 1.0373 | 1.4960 | -30.66 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | capacitance | 1.1496 | 1.5580 | -26.22 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | rise_capacitance | 1.1953 | 1.5470 | -22.74 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | fall_capacitance | 0.9410 | 1.3720 | -31.42 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | capacitance | 1.0681 | 1.4600 | -26.84 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | rise_capacitance | 1.1320 | 1.5430 | -26.63 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | fall_capacitance | 1.0038 | 1.3990 | -28.25 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | capacitance | 1.0679 | 1.4710 | -27.40 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | rise_capacitance | 1.2149 | 1.5460 | -21.42 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | fall_capacitance | 1.0136 | 1.4340 | -29.31 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | capacitance | 1.1143 | 1.4900 | -25.22 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | rise_capacitance | 2.0871 | 2.4610 | -15.19 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | fall_capacitance | 1.9521 | 2.2730 | -14.12 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | capacitance | 2.0196 | 2.3670 | -14.68 |

## Breakpoints added to the written tables

Each interval of each axis of the kit's grid was run at its midpoint (at every breakpoint of the other axis) and the midpoint added where the linear interpolation of any of the four tables missed the run by more than max(2.5 %, 1 ps); then the halves of what was split, up to 6 breakpoints per axis (spec `refinement`). Model set `ngspice`, extracted netlists.

| cell | arc | grid written | midpoints run | rounds | added per table kind (cell_rise, cell_fall, rise_transition, fall_transition) | stopped by the count |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A->X | 8x7 | 104 | 3 | 1, 0, 0, 0 | no |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 8x9 | 136 | 4 | 2, 2, 0, 1 | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 8x7 | 104 | 3 | 1, 0, 0, 0 | no |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 7x7 | 84 | 2 | 0, 0, 0, 0 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A->X | 8x7 | 104 | 3 | 1, 0, 0, 0 | no |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP->X | 8x7 | 104 | 3 | 1, 0, 0, 0 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 9x7 | 124 | 3 | 1, 0, 0, 1 | no |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 11x7 | 164 | 3 | 0, 3, 0, 1 | no |

| arc | breakpoint added | interval split | round | tables that missed | greatest miss |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A->X | index_1 1.07537 ns | 0.650743-1.5 | 1 | cell_rise | cell_rise at index_2 0.0005 pF: interpolated 145.0131 ps, run 149.6501 ps (1.24 x the threshold) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y | index_1 0.0878034 ns | 0.0531329-0.122474 | 1 | fall_transition | fall_transition at index_2 0.00363017 pF: interpolated 43.5814 ps, run 42.3150 ps (1.20 x the threshold) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y | index_2 0.0180688 pF | 0.00978149-0.0263562 | 1 | cell_rise, cell_fall | cell_rise at index_1 1.5 ns: interpolated 450.5351 ps, run 463.9984 ps (1.16 x the threshold) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y | index_2 0.0486865 pF | 0.0263562-0.0710169 | 1 | cell_rise, cell_fall | cell_rise at index_1 1.5 ns: interpolated 724.9538 ps, run 748.0330 ps (1.23 x the threshold) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 A->X | index_1 1.07537 ns | 0.650743-1.5 | 1 | cell_rise | cell_rise at index_2 0.0005 pF: interpolated 230.7883 ps, run 237.3082 ps (1.10 x the threshold) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 A->X | index_1 1.07537 ns | 0.650743-1.5 | 1 | cell_rise | cell_rise at index_2 0.0005 pF: interpolated 188.9709 ps, run 195.0064 ps (1.24 x the threshold) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 SLEEP->X | index_1 1.07537 ns | 0.650743-1.5 | 1 | cell_rise | cell_rise at index_2 0.0005 pF: interpolated 209.7329 ps, run 216.1228 ps (1.18 x the threshold) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X | index_1 0.202392 ns | 0.122474-0.282311 | 1 | fall_transition | fall_transition at index_2 0.00117076 pF: interpolated 29.0970 ps, run 28.0932 ps (1.00 x the threshold) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 A->X | index_1 1.07537 ns | 0.650743-1.5 | 1 | cell_rise | cell_rise at index_2 0.0005 pF: interpolated 200.2020 ps, run 206.0498 ps (1.14 x the threshold) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X | index_1 0.0878034 ns | 0.0531329-0.122474 | 1 | fall_transition | fall_transition at index_2 0.00641901 pF: interpolated 46.8628 ps, run 45.6663 ps (1.05 x the threshold) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X | index_1 0.202392 ns | 0.122474-0.282311 | 1 | cell_fall | cell_fall at index_2 0.0005 pF: interpolated 58.6399 ps, run 60.2685 ps (1.08 x the threshold) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X | index_1 0.466527 ns | 0.282311-0.650743 | 1 | cell_fall | cell_fall at index_2 0.0005 pF: interpolated 75.5899 ps, run 78.0827 ps (1.28 x the threshold) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X | index_1 1.07537 ns | 0.650743-1.5 | 1 | cell_fall | cell_fall at index_2 0.0005 pF: interpolated 82.7717 ps, run 86.5375 ps (1.74 x the threshold) |

## Side states of each arc (other inputs held so that the output follows the related pin)

Every value of the other inputs for which the pin's function follows the related pin (its Boolean difference) was run on the kit's grid; the state with the greatest sum of cell_rise and cell_fall is written as the arc, the others are given as their largest difference per table against it (other minus written). Model set `ngspice`, extracted netlists. Settle retries: points whose output had not reached its rail within the settle time and ran again with it doubled.

| cell | arc | side states | written | spread per table (cell_rise, cell_fall, rise_transition, fall_transition) | settle retries |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | A->X | 1 | (none) | one state only | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | 1 | (none) | one state only | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 1 | !SLEEP | one state only | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 1 | A | one state only | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A->X | 1 | !SLEEP | one state only | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP->X | 1 | !A | one state only | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 1 | !SLEEP | one state only | 8 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 1 | A | one state only | 10 |

## Gate c: kit median per table

The extracted tables, which the library is written from, decide the gate:

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted): median |err| 3.994 % (6.692 ps), worst +15.920 % at (index_1 1.5, index_2 0.0005), worst +34.293 ps at (index_1 1.5, index_2 0.13093), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted): median |err| 1.855 % (4.138 ps), worst +6.999 % at (index_1 0.01, index_2 0.0005), worst +5.456 ps at (index_1 0.282311, index_2 0.0517641), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted): median |err| 2.654 % (2.873 ps), worst +8.233 % at (index_1 0.01, index_2 0.0005), worst +28.446 ps at (index_1 1.5, index_2 0.13093), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted): median |err| 1.410 % (0.947 ps), worst +7.215 % at (index_1 0.0531329, index_2 0.0005), worst -12.260 ps at (index_1 0.650743, index_2 0.13093), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted): median |err| 1.329 % (2.063 ps), worst -6.335 % at (index_1 1.5, index_2 0.00134725), worst -14.332 ps at (index_1 1.5, index_2 0.0263562), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted): median |err| 2.387 % (3.883 ps), worst +5.021 % at (index_1 1.5, index_2 0.0005), worst -49.877 ps at (index_1 0.0531329, index_2 0.191355), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted): median |err| 1.718 % (1.523 ps), worst +12.114 % at (index_1 0.01, index_2 0.0005), worst +19.192 ps at (index_1 1.5, index_2 0.191355), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted): median |err| 3.638 % (5.074 ps), worst -5.629 % at (index_1 0.282311, index_2 0.0710169), worst -81.916 ps at (index_1 0.282311, index_2 0.191355), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted): median |err| 5.222 % (18.197 ps), worst +20.496 % at (index_1 1.5, index_2 0.0005), worst +98.416 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted): median |err| 5.741 % (14.297 ps), worst -12.124 % at (index_1 1.5, index_2 0.0005), worst -81.766 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted): median |err| 6.021 % (6.471 ps), worst +10.168 % at (index_1 0.0230506, index_2 0.0005), worst +88.152 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted): median |err| 2.151 % (1.549 ps), worst -3.080 % at (index_1 1.5, index_2 0.00920279), worst -20.479 ps at (index_1 0.650743, index_2 0.169383), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted): median |err| 3.628 % (8.828 ps), worst +5.178 % at (index_1 0.0531329, index_2 0.169383), worst +62.454 ps at (index_1 0.0531329, index_2 0.169383), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted): median |err| 3.558 % (8.850 ps), worst -4.391 % at (index_1 0.01, index_2 0.00132014), worst -19.642 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted): median |err| 6.471 % (6.512 ps), worst +9.820 % at (index_1 0.0230506, index_2 0.0005), worst +87.523 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted): median |err| 2.067 % (1.485 ps), worst -3.788 % at (index_1 1.5, index_2 0.00348554), worst -23.400 ps at (index_1 0.0230506, index_2 0.169383), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted): median |err| 2.916 % (5.930 ps), worst +12.695 % at (index_1 1.5, index_2 0.0005), worst +36.120 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted): median |err| 0.415 % (1.386 ps), worst -2.966 % at (index_1 1.5, index_2 0.00345385), worst -23.482 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted): median |err| 2.235 % (2.633 ps), worst +8.792 % at (index_1 0.0230506, index_2 0.0005), worst +25.799 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted): median |err| 1.318 % (0.853 ps), worst +2.597 % at (index_1 0.122474, index_2 0.0005), worst -19.149 ps at (index_1 0.01, index_2 0.164805), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted): median |err| 4.678 % (10.066 ps), worst +21.604 % at (index_1 1.5, index_2 0.0005), worst +54.900 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted): median |err| 0.823 % (4.563 ps), worst -8.132 % at (index_1 1.5, index_2 0.0005), worst -52.999 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted): median |err| 2.545 % (2.723 ps), worst +9.534 % at (index_1 0.0230506, index_2 0.0005), worst +23.502 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted): median |err| 1.392 % (0.883 ps), worst +2.802 % at (index_1 0.282311, index_2 0.0005), worst -17.265 ps at (index_1 0.122474, index_2 0.164805), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted): median |err| 1.299 % (3.747 ps), worst +9.303 % at (index_1 1.5, index_2 0.0005), worst -19.880 ps at (index_1 0.0230506, index_2 0.0824074), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted): median |err| 1.595 % (2.819 ps), worst -3.623 % at (index_1 1.5, index_2 0.00117076), worst -19.092 ps at (index_1 1.5, index_2 0.0150303), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted): median |err| 1.131 % (2.222 ps), worst +5.790 % at (index_1 0.01, index_2 0.0005), worst -25.603 ps at (index_1 0.0230506, index_2 0.0824074), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted): median |err| 2.731 % (1.320 ps), worst +5.868 % at (index_1 0.122474, index_2 0.0005), worst +9.276 ps at (index_1 0.650743, index_2 0.0824074), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted): median |err| 1.572 % (5.346 ps), worst -10.927 % at (index_1 1.5, index_2 0.0005), worst -50.425 ps at (index_1 1.5, index_2 0.0824074), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted): median |err| 3.998 % (6.265 ps), worst +75.931 % at (index_1 1.5, index_2 0.0005), worst +35.371 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted): median |err| 1.277 % (2.658 ps), worst +6.049 % at (index_1 0.01, index_2 0.0005), worst -24.342 ps at (index_1 0.0531329, index_2 0.0824074), 49 entries, limit 10.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted): median |err| 2.259 % (1.515 ps), worst +10.145 % at (index_1 0.01, index_2 0.0005), worst +9.013 ps at (index_1 0.01, index_2 0.0824074), 49 entries, limit 10.000 %
GATE kit_median: PASS (32 of 32 tables within limit)
```

The other netlist kinds, compared with the kit and not written; a table beyond its limit stands on the unmet list with its error (BEYOND below):

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (plain): median |err| 18.864 % (24.711 ps), worst -73.004 % at (index_1 1.5, index_2 0.0005), worst -95.750 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (plain): median |err| 14.064 % (21.295 ps), worst -30.428 % at (index_1 0.01, index_2 0.0005), worst -88.858 ps at (index_1 0.01, index_2 0.13093), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (plain): median |err| 4.190 % (8.227 ps), worst -40.525 % at (index_1 0.0230506, index_2 0.0005), worst +67.578 ps at (index_1 1.5, index_2 0.13093), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (plain): median |err| 21.481 % (12.570 ps), worst -44.984 % at (index_1 0.01, index_2 0.0005), worst -114.735 ps at (index_1 0.650743, index_2 0.13093), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (plain): median |err| 4.709 % (5.594 ps), worst -26.179 % at (index_1 0.01, index_2 0.0005), worst +67.040 ps at (index_1 1.5, index_2 0.191355), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (plain): median |err| 18.179 % (33.181 ps), worst -83.906 % at (index_1 1.5, index_2 0.0005), worst -189.433 ps at (index_1 1.5, index_2 0.191355), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (plain): median |err| 5.446 % (5.491 ps), worst -35.181 % at (index_1 0.01, index_2 0.0005), worst -22.740 ps at (index_1 1.5, index_2 0.0710169), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (plain): median |err| 17.480 % (23.792 ps), worst -48.277 % at (index_1 0.01, index_2 0.0005), worst -253.295 ps at (index_1 0.282311, index_2 0.191355), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (plain): median |err| 15.861 % (27.265 ps), worst -33.984 % at (index_1 1.5, index_2 0.0005), worst -72.160 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (plain): median |err| 18.746 % (57.781 ps), worst -33.208 % at (index_1 0.01, index_2 0.0005), worst -182.983 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (plain): median |err| 5.327 % (8.833 ps), worst -38.353 % at (index_1 0.01, index_2 0.0005), worst +82.116 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (plain): median |err| 21.897 % (17.067 ps), worst -41.957 % at (index_1 0.122474, index_2 0.0005), worst -139.623 ps at (index_1 0.650743, index_2 0.169383), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (plain): median |err| 17.125 % (54.980 ps), worst -38.424 % at (index_1 0.01, index_2 0.0005), worst -92.500 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 25.000 %
BEYOND sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (plain): median |err| 36.385 % (96.527 ps), worst -62.625 % at (index_1 1.5, index_2 0.0005), worst -266.450 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (plain): median |err| 4.959 % (9.093 ps), worst -39.111 % at (index_1 0.01, index_2 0.0005), worst +81.853 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 25.000 %
BEYOND sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (plain): median |err| 28.042 % (17.291 ps), worst -44.386 % at (index_1 0.0531329, index_2 0.0005), worst -142.722 ps at (index_1 0.0230506, index_2 0.169383), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (plain): median |err| 17.416 % (22.865 ps), worst -47.885 % at (index_1 1.5, index_2 0.0005), worst -86.975 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (plain): median |err| 17.997 % (53.686 ps), worst -27.417 % at (index_1 0.01, index_2 0.0005), worst -144.143 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (plain): median |err| 6.850 % (8.911 ps), worst -44.612 % at (index_1 0.01, index_2 0.0005), worst +38.130 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (plain): median |err| 22.447 % (20.321 ps), worst -39.193 % at (index_1 0.0230506, index_2 0.0005), worst -139.374 ps at (index_1 0.01, index_2 0.164805), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (plain): median |err| 14.620 % (20.367 ps), worst -36.206 % at (index_1 1.5, index_2 0.0005), worst -68.725 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (plain): median |err| 18.223 % (66.231 ps), worst -27.626 % at (index_1 0.01, index_2 0.0005), worst -162.424 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (plain): median |err| 6.764 % (9.094 ps), worst -44.149 % at (index_1 0.01, index_2 0.0005), worst +35.735 ps at (index_1 1.5, index_2 0.164805), 49 entries, limit 25.000 %
BEYOND sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (plain): median |err| 25.511 % (20.246 ps), worst -39.009 % at (index_1 0.0531329, index_2 0.0005), worst -137.494 ps at (index_1 0.122474, index_2 0.164805), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (plain): median |err| 15.567 % (24.994 ps), worst -47.292 % at (index_1 1.5, index_2 0.0005), worst -93.987 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (plain): median |err| 16.818 % (36.209 ps), worst -29.420 % at (index_1 0.01, index_2 0.0005), worst -75.953 ps at (index_1 1.5, index_2 0.0824074), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (plain): median |err| 5.775 % (14.701 ps), worst -34.124 % at (index_1 0.0531329, index_2 0.0005), worst +81.313 ps at (index_1 1.5, index_2 0.0824074), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (plain): median |err| 22.651 % (13.581 ps), worst -39.936 % at (index_1 0.01, index_2 0.0005), worst -65.379 ps at (index_1 0.122474, index_2 0.0824074), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (plain): median |err| 4.910 % (11.628 ps), worst -22.545 % at (index_1 0.01, index_2 0.0005), worst +95.849 ps at (index_1 1.5, index_2 0.0824074), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (plain): median |err| 15.692 % (15.582 ps), worst -128.137 % at (index_1 1.5, index_2 0.0005), worst -59.691 ps at (index_1 1.5, index_2 0.0005), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (plain): median |err| 5.433 % (14.820 ps), worst -33.798 % at (index_1 0.0230506, index_2 0.0005), worst +79.438 ps at (index_1 0.0230506, index_2 0.0824074), 49 entries, limit 25.000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (plain): median |err| 14.733 % (11.997 ps), worst -41.159 % at (index_1 0.01, index_2 0.0005), worst -42.362 ps at (index_1 0.122474, index_2 0.0824074), 49 entries, limit 25.000 %
(kit_median: FAIL (29 of 32 tables within limit))
```

## Gate d: unseen points (direct runs off the grid against the written tables)

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0143502, 0.000754893): ours 0.0673351, direct 0.0673493, error -0.014 ps (-0.021 %), allowed 3.367 ps, ratio 0.004
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0143502, 0.000754893): ours 0.0176406, direct 0.0176542, error -0.014 ps (-0.077 %), allowed 2.000 ps, ratio 0.007
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0143502, 0.000754893): ours 0.055981, direct 0.0560117, error -0.031 ps (-0.055 %), allowed 2.801 ps, ratio 0.011
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0143502, 0.000754893): ours 0.0248304, direct 0.0248036, error +0.027 ps (+0.108 %), allowed 2.000 ps, ratio 0.013
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.033078, 0.0781527): ours 0.404049, direct 0.403928, error +0.120 ps (+0.030 %), allowed 20.196 ps, ratio 0.006
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.033078, 0.0781527): ours 0.436591, direct 0.436557, error +0.033 ps (+0.008 %), allowed 21.828 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.033078, 0.0781527): ours 0.677884, direct 0.677855, error +0.029 ps (+0.004 %), allowed 33.893 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.033078, 0.0781527): ours 0.916336, direct 0.916337, error -0.001 ps (-0.000 %), allowed 45.817 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0762466, 0.00482959): ours 0.110004, direct 0.111155, error -1.151 ps (-1.035 %), allowed 5.558 ps, ratio 0.207
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0762466, 0.00482959): ours 0.071303, direct 0.0710964, error +0.207 ps (+0.291 %), allowed 3.555 ps, ratio 0.058
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0762466, 0.00482959): ours 0.115607, direct 0.116185, error -0.579 ps (-0.498 %), allowed 5.809 ps, ratio 0.100
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0762466, 0.00482959): ours 0.0394256, direct 0.0393309, error +0.095 ps (+0.241 %), allowed 2.000 ps, ratio 0.047
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.175753, 0.0308982): ours 0.339374, direct 0.341301, error -1.927 ps (-0.565 %), allowed 17.065 ps, ratio 0.113
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.175753, 0.0308982): ours 0.371663, direct 0.371528, error +0.135 ps (+0.036 %), allowed 18.576 ps, ratio 0.007
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.175753, 0.0308982): ours 0.266088, direct 0.268476, error -2.388 ps (-0.889 %), allowed 13.424 ps, ratio 0.178
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.175753, 0.0308982): ours 0.179008, direct 0.17832, error +0.688 ps (+0.386 %), allowed 8.916 ps, ratio 0.077
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.405122, 0.0019094): ours 0.133608, direct 0.136681, error -3.072 ps (-2.248 %), allowed 6.834 ps, ratio 0.450
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.405122, 0.0019094): ours 0.0429525, direct 0.0425593, error +0.393 ps (+0.924 %), allowed 2.128 ps, ratio 0.185
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.405122, 0.0019094): ours 0.199244, direct 0.203673, error -4.429 ps (-2.175 %), allowed 10.184 ps, ratio 0.435
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.405122, 0.0019094): ours 0.0327561, direct 0.0330469, error -0.291 ps (-0.880 %), allowed 2.000 ps, ratio 0.145
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.933829, 0.0122158): ours 0.248616, direct 0.249898, error -1.282 ps (-0.513 %), allowed 12.495 ps, ratio 0.103
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.933829, 0.0122158): ours 0.159553, direct 0.158581, error +0.972 ps (+0.613 %), allowed 7.929 ps, ratio 0.123
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.933829, 0.0122158): ours 0.355908, direct 0.358981, error -3.074 ps (-0.856 %), allowed 17.949 ps, ratio 0.171
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.933829, 0.0122158): ours 0.0925959, direct 0.091816, error +0.780 ps (+0.849 %), allowed 4.591 ps, ratio 0.170
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.933829, 0.0781527): ours 0.77273, direct 0.774228, error -1.498 ps (-0.193 %), allowed 38.711 ps, ratio 0.039
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.933829, 0.0781527): ours 0.917374, direct 0.917372, error +0.002 ps (+0.000 %), allowed 45.869 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.933829, 0.0781527): ours 0.635917, direct 0.637807, error -1.890 ps (-0.296 %), allowed 31.890 ps, ratio 0.059
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.933829, 0.0781527): ours 0.43999, direct 0.439821, error +0.169 ps (+0.038 %), allowed 21.991 ps, ratio 0.008
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.0143502, 0.0781527): ours 0.670937, direct 0.670893, error +0.043 ps (+0.006 %), allowed 33.545 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.0143502, 0.0781527): ours 0.916335, direct 0.916337, error -0.002 ps (-0.000 %), allowed 45.817 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.0143502, 0.0781527): ours 0.396351, direct 0.39629, error +0.061 ps (+0.015 %), allowed 19.815 ps, ratio 0.003
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.0143502, 0.0781527): ours 0.43659, direct 0.436557, error +0.033 ps (+0.008 %), allowed 21.828 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_rise (extracted) at (0.933829, 0.000754893): ours 0.149076, direct 0.150672, error -1.596 ps (-1.059 %), allowed 7.534 ps, ratio 0.212
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X rise_transition (extracted) at (0.933829, 0.000754893): ours 0.0420273, direct 0.042233, error -0.206 ps (-0.487 %), allowed 2.112 ps, ratio 0.097
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X cell_fall (extracted) at (0.933829, 0.000754893): ours 0.283604, direct 0.285358, error -1.755 ps (-0.615 %), allowed 14.268 ps, ratio 0.123
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1/A->X fall_transition (extracted) at (0.933829, 0.000754893): ours 0.0382183, direct 0.038598, error -0.380 ps (-0.984 %), allowed 2.000 ps, ratio 0.190
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0143502, 0.000782417): ours 0.0270658, direct 0.0269694, error +0.096 ps (+0.358 %), allowed 2.000 ps, ratio 0.048
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0143502, 0.000782417): ours 0.016155, direct 0.0161457, error +0.009 ps (+0.058 %), allowed 2.000 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0143502, 0.000782417): ours 0.0207006, direct 0.0206614, error +0.039 ps (+0.190 %), allowed 2.000 ps, ratio 0.020
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0143502, 0.000782417): ours 0.0133444, direct 0.0132088, error +0.136 ps (+1.026 %), allowed 2.000 ps, ratio 0.068
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.033078, 0.11113): ours 0.636928, direct 0.636964, error -0.036 ps (-0.006 %), allowed 31.848 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.033078, 0.11113): ours 0.806525, direct 0.806526, error -0.001 ps (-0.000 %), allowed 40.326 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.033078, 0.11113): ours 0.451576, direct 0.451591, error -0.014 ps (-0.003 %), allowed 22.580 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.033078, 0.11113): ours 0.626672, direct 0.626674, error -0.001 ps (-0.000 %), allowed 31.334 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0762466, 0.00568061): ours 0.0773074, direct 0.0774419, error -0.135 ps (-0.174 %), allowed 3.872 ps, ratio 0.035
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0762466, 0.00568061): ours 0.0540584, direct 0.0528992, error +1.159 ps (+2.191 %), allowed 2.645 ps, ratio 0.438
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0762466, 0.00568061): ours 0.0664308, direct 0.0672388, error -0.808 ps (-1.202 %), allowed 3.362 ps, ratio 0.240
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0762466, 0.00568061): ours 0.0460979, direct 0.0449305, error +1.167 ps (+2.598 %), allowed 2.247 ps, ratio 0.520
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.175753, 0.0412431): ours 0.311503, direct 0.311426, error +0.077 ps (+0.025 %), allowed 15.571 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.175753, 0.0412431): ours 0.307179, direct 0.305939, error +1.240 ps (+0.405 %), allowed 15.297 ps, ratio 0.081
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.175753, 0.0412431): ours 0.248046, direct 0.248012, error +0.034 ps (+0.014 %), allowed 12.401 ps, ratio 0.003
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.175753, 0.0412431): ours 0.241168, direct 0.238257, error +2.912 ps (+1.222 %), allowed 11.913 ps, ratio 0.244
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.405122, 0.00210822): ours 0.10701, direct 0.110659, error -3.649 ps (-3.297 %), allowed 5.533 ps, ratio 0.659
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.405122, 0.00210822): ours 0.0815914, direct 0.0841451, error -2.554 ps (-3.035 %), allowed 4.207 ps, ratio 0.607
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.405122, 0.00210822): ours 0.102066, direct 0.105931, error -3.865 ps (-3.648 %), allowed 5.297 ps, ratio 0.730
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.405122, 0.00210822): ours 0.0825121, direct 0.08516, error -2.648 ps (-3.109 %), allowed 4.258 ps, ratio 0.622
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.933829, 0.0153064): ours 0.347295, direct 0.358477, error -11.183 ps (-3.120 %), allowed 17.924 ps, ratio 0.624
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.933829, 0.0153064): ours 0.268759, direct 0.276076, error -7.317 ps (-2.650 %), allowed 13.804 ps, ratio 0.530
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.933829, 0.0153064): ours 0.332365, direct 0.344081, error -11.717 ps (-3.405 %), allowed 17.204 ps, ratio 0.681
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.933829, 0.0153064): ours 0.255229, direct 0.262027, error -6.798 ps (-2.595 %), allowed 13.101 ps, ratio 0.519
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.933829, 0.11113): ours 0.983026, direct 0.989327, error -6.302 ps (-0.637 %), allowed 49.466 ps, ratio 0.127
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.933829, 0.11113): ours 0.860274, direct 0.829823, error +30.451 ps (+3.670 %), allowed 41.491 ps, ratio 0.734
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.933829, 0.11113): ours 0.839995, direct 0.85388, error -13.885 ps (-1.626 %), allowed 42.694 ps, ratio 0.325
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.933829, 0.11113): ours 0.700355, direct 0.671913, error +28.442 ps (+4.233 %), allowed 33.596 ps, ratio 0.847
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.0143502, 0.11113): ours 0.629779, direct 0.62979, error -0.011 ps (-0.002 %), allowed 31.489 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.0143502, 0.11113): ours 0.806525, direct 0.806526, error -0.001 ps (-0.000 %), allowed 40.326 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.0143502, 0.11113): ours 0.443307, direct 0.443312, error -0.005 ps (-0.001 %), allowed 22.166 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.0143502, 0.11113): ours 0.626672, direct 0.626677, error -0.005 ps (-0.001 %), allowed 31.334 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_fall (extracted) at (0.933829, 0.000782417): ours 0.11236, direct 0.115346, error -2.986 ps (-2.589 %), allowed 5.767 ps, ratio 0.518
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y fall_transition (extracted) at (0.933829, 0.000782417): ours 0.111445, direct 0.113429, error -1.984 ps (-1.749 %), allowed 5.671 ps, ratio 0.350
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted) at (0.933829, 0.000782417): ours 0.107706, direct 0.11072, error -3.014 ps (-2.722 %), allowed 5.536 ps, ratio 0.544
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.933829, 0.000782417): ours 0.116926, direct 0.119072, error -2.146 ps (-1.802 %), allowed 5.954 ps, ratio 0.360
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) at (0.0143502, 0.00077338): ours 0.0921487, direct 0.0923719, error -0.223 ps (-0.242 %), allowed 4.619 ps, ratio 0.048
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) at (0.0143502, 0.00077338): ours 0.0285424, direct 0.0285519, error -0.010 ps (-0.033 %), allowed 2.000 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) at (0.0143502, 0.00077338): ours 0.11552, direct 0.115588, error -0.068 ps (-0.059 %), allowed 5.779 ps, ratio 0.012
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) at (0.0143502, 0.00077338): ours 0.0245619, direct 0.0246043, error -0.042 ps (-0.172 %), allowed 2.000 ps, ratio 0.021
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) at (0.033078, 0.0992299): ours 0.738843, direct 0.738896, error -0.053 ps (-0.007 %), allowed 36.945 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) at (0.033078, 0.0992299): ours 0.932116, direct 0.932116, error -0.000 ps (-0.000 %), allowed 46.606 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) at (0.033078, 0.0992299): ours 0.469919, direct 0.469872, error +0.046 ps (+0.010 %), allowed 23.494 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) at (0.033078, 0.0992299): ours 0.443503, direct 0.443065, error +0.438 ps (+0.099 %), allowed 22.153 ps, ratio 0.020
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) at (0.0762466, 0.00539129): ours 0.145589, direct 0.146126, error -0.537 ps (-0.367 %), allowed 7.306 ps, ratio 0.073
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) at (0.0762466, 0.00539129): ours 0.068941, direct 0.0687128, error +0.228 ps (+0.332 %), allowed 3.436 ps, ratio 0.066
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) at (0.0762466, 0.00539129): ours 0.167421, direct 0.168054, error -0.633 ps (-0.376 %), allowed 8.403 ps, ratio 0.075
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) at (0.0762466, 0.00539129): ours 0.0448949, direct 0.0450611, error -0.166 ps (-0.369 %), allowed 2.253 ps, ratio 0.074
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) at (0.175753, 0.037583): ours 0.380824, direct 0.382302, error -1.478 ps (-0.387 %), allowed 19.115 ps, ratio 0.077
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) at (0.175753, 0.037583): ours 0.362955, direct 0.362692, error +0.263 ps (+0.073 %), allowed 18.135 ps, ratio 0.015
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) at (0.175753, 0.037583): ours 0.328571, direct 0.329419, error -0.848 ps (-0.258 %), allowed 16.471 ps, ratio 0.052
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) at (0.175753, 0.037583): ours 0.178205, direct 0.177241, error +0.964 ps (+0.544 %), allowed 8.862 ps, ratio 0.109
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) at (0.405122, 0.00204194): ours 0.187415, direct 0.191387, error -3.972 ps (-2.075 %), allowed 9.569 ps, ratio 0.415
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) at (0.405122, 0.00204194): ours 0.0446086, direct 0.0444898, error +0.119 ps (+0.267 %), allowed 2.224 ps, ratio 0.053
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) at (0.405122, 0.00204194): ours 0.282997, direct 0.289172, error -6.174 ps (-2.135 %), allowed 14.459 ps, ratio 0.427
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) at (0.405122, 0.00204194): ours 0.0357998, direct 0.0361487, error -0.349 ps (-0.965 %), allowed 2.000 ps, ratio 0.174
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) at (0.933829, 0.0142345): ours 0.334752, direct 0.337215, error -2.463 ps (-0.731 %), allowed 16.861 ps, ratio 0.146
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) at (0.933829, 0.0142345): ours 0.154664, direct 0.153237, error +1.427 ps (+0.931 %), allowed 7.662 ps, ratio 0.186
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) at (0.933829, 0.0142345): ours 0.497514, direct 0.502316, error -4.802 ps (-0.956 %), allowed 25.116 ps, ratio 0.191
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) at (0.933829, 0.0142345): ours 0.0958702, direct 0.095447, error +0.423 ps (+0.443 %), allowed 4.772 ps, ratio 0.089
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) at (0.933829, 0.0992299): ours 0.884629, direct 0.886728, error -2.099 ps (-0.237 %), allowed 44.336 ps, ratio 0.047
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) at (0.933829, 0.0992299): ours 0.933118, direct 0.93308, error +0.038 ps (+0.004 %), allowed 46.654 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) at (0.933829, 0.0992299): ours 0.790045, direct 0.793383, error -3.339 ps (-0.421 %), allowed 39.669 ps, ratio 0.084
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) at (0.933829, 0.0992299): ours 0.447081, direct 0.445817, error +1.264 ps (+0.284 %), allowed 22.291 ps, ratio 0.057
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) at (0.0143502, 0.0992299): ours 0.732687, direct 0.732748, error -0.061 ps (-0.008 %), allowed 36.637 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) at (0.0143502, 0.0992299): ours 0.932116, direct 0.932115, error +0.001 ps (+0.000 %), allowed 46.606 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) at (0.0143502, 0.0992299): ours 0.46234, direct 0.462345, error -0.005 ps (-0.001 %), allowed 23.117 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) at (0.0143502, 0.0992299): ours 0.443504, direct 0.443065, error +0.439 ps (+0.099 %), allowed 22.153 ps, ratio 0.020
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_rise (extracted) at (0.933829, 0.00077338): ours 0.230291, direct 0.232435, error -2.145 ps (-0.923 %), allowed 11.622 ps, ratio 0.185
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X rise_transition (extracted) at (0.933829, 0.00077338): ours 0.0439191, direct 0.044149, error -0.230 ps (-0.521 %), allowed 2.207 ps, ratio 0.104
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X cell_fall (extracted) at (0.933829, 0.00077338): ours 0.420753, direct 0.423645, error -2.892 ps (-0.683 %), allowed 21.182 ps, ratio 0.137
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/A->X fall_transition (extracted) at (0.933829, 0.00077338): ours 0.042998, direct 0.043347, error -0.349 ps (-0.805 %), allowed 2.167 ps, ratio 0.161
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) at (0.0143502, 0.00077338): ours 0.136868, direct 0.137014, error -0.146 ps (-0.106 %), allowed 6.851 ps, ratio 0.021
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) at (0.0143502, 0.00077338): ours 0.0239004, direct 0.0239498, error -0.049 ps (-0.206 %), allowed 2.000 ps, ratio 0.025
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) at (0.0143502, 0.00077338): ours 0.159472, direct 0.159456, error +0.017 ps (+0.011 %), allowed 7.973 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) at (0.0143502, 0.00077338): ours 0.0288532, direct 0.0288621, error -0.009 ps (-0.031 %), allowed 2.000 ps, ratio 0.004
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) at (0.033078, 0.0992299): ours 0.490613, direct 0.490685, error -0.071 ps (-0.015 %), allowed 24.534 ps, ratio 0.003
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) at (0.033078, 0.0992299): ours 0.443335, direct 0.442892, error +0.443 ps (+0.100 %), allowed 22.145 ps, ratio 0.020
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) at (0.033078, 0.0992299): ours 0.80859, direct 0.8084, error +0.190 ps (+0.023 %), allowed 40.420 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) at (0.033078, 0.0992299): ours 0.932116, direct 0.932114, error +0.002 ps (+0.000 %), allowed 46.606 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) at (0.0762466, 0.00539129): ours 0.182982, direct 0.184735, error -1.753 ps (-0.949 %), allowed 9.237 ps, ratio 0.190
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) at (0.0762466, 0.00539129): ours 0.044433, direct 0.0446096, error -0.177 ps (-0.396 %), allowed 2.230 ps, ratio 0.079
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) at (0.0762466, 0.00539129): ours 0.22022, direct 0.220517, error -0.297 ps (-0.135 %), allowed 11.026 ps, ratio 0.027
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) at (0.0762466, 0.00539129): ours 0.0690903, direct 0.0688774, error +0.213 ps (+0.309 %), allowed 3.444 ps, ratio 0.062
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) at (0.175753, 0.037583): ours 0.322187, direct 0.324573, error -2.386 ps (-0.735 %), allowed 16.229 ps, ratio 0.147
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) at (0.175753, 0.037583): ours 0.17797, direct 0.177069, error +0.901 ps (+0.509 %), allowed 8.853 ps, ratio 0.102
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) at (0.175753, 0.037583): ours 0.472297, direct 0.474278, error -1.981 ps (-0.418 %), allowed 23.714 ps, ratio 0.084
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) at (0.175753, 0.037583): ours 0.362864, direct 0.362694, error +0.170 ps (+0.047 %), allowed 18.135 ps, ratio 0.009
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) at (0.405122, 0.00204194): ours 0.314851, direct 0.31978, error -4.929 ps (-1.541 %), allowed 15.989 ps, ratio 0.308
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) at (0.405122, 0.00204194): ours 0.0403331, direct 0.0403335, error -0.000 ps (-0.001 %), allowed 2.017 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) at (0.405122, 0.00204194): ours 0.218323, direct 0.221536, error -3.213 ps (-1.450 %), allowed 11.077 ps, ratio 0.290
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) at (0.405122, 0.00204194): ours 0.0301952, direct 0.0303187, error -0.124 ps (-0.407 %), allowed 2.000 ps, ratio 0.062
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) at (0.933829, 0.0142345): ours 0.30513, direct 0.310774, error -5.644 ps (-1.816 %), allowed 15.539 ps, ratio 0.363
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) at (0.933829, 0.0142345): ours 0.0809898, direct 0.080794, error +0.196 ps (+0.242 %), allowed 4.040 ps, ratio 0.048
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) at (0.933829, 0.0992299): ours 0.591029, direct 0.595657, error -4.628 ps (-0.777 %), allowed 29.783 ps, ratio 0.155
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) at (0.933829, 0.0992299): ours 0.443381, direct 0.442909, error +0.472 ps (+0.107 %), allowed 22.145 ps, ratio 0.021
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) at (0.933829, 0.0142345): ours 0.520157, direct 0.527551, error -7.395 ps (-1.402 %), allowed 26.378 ps, ratio 0.280
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) at (0.933829, 0.0142345): ours 0.149263, direct 0.148791, error +0.472 ps (+0.317 %), allowed 7.440 ps, ratio 0.063
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) at (0.933829, 0.0992299): ours 1.06878, direct 1.07592, error -7.138 ps (-0.663 %), allowed 53.796 ps, ratio 0.133
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) at (0.933829, 0.0992299): ours 0.932171, direct 0.932154, error +0.017 ps (+0.002 %), allowed 46.608 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) at (0.0143502, 0.0992299): ours 0.483969, direct 0.484037, error -0.068 ps (-0.014 %), allowed 24.202 ps, ratio 0.003
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) at (0.0143502, 0.0992299): ours 0.443335, direct 0.442892, error +0.443 ps (+0.100 %), allowed 22.145 ps, ratio 0.020
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) at (0.0143502, 0.0992299): ours 0.801505, direct 0.801382, error +0.123 ps (+0.015 %), allowed 40.069 ps, ratio 0.003
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) at (0.0143502, 0.0992299): ours 0.932116, direct 0.932114, error +0.002 ps (+0.000 %), allowed 46.606 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_rise (extracted) at (0.933829, 0.00077338): ours 0.425316, direct 0.432538, error -7.223 ps (-1.670 %), allowed 21.627 ps, ratio 0.334
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X rise_transition (extracted) at (0.933829, 0.00077338): ours 0.0307029, direct 0.030659, error +0.044 ps (+0.143 %), allowed 2.000 ps, ratio 0.022
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (extracted) at (0.933829, 0.00077338): ours 0.243594, direct 0.248337, error -4.744 ps (-1.910 %), allowed 12.417 ps, ratio 0.382
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (extracted) at (0.933829, 0.00077338): ours 0.0243874, direct 0.024377, error +0.010 ps (+0.043 %), allowed 2.000 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) at (0.0143502, 0.000771377): ours 0.0638318, direct 0.0638943, error -0.062 ps (-0.098 %), allowed 3.195 ps, ratio 0.020
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) at (0.0143502, 0.000771377): ours 0.025199, direct 0.0251799, error +0.019 ps (+0.076 %), allowed 2.000 ps, ratio 0.010
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) at (0.0143502, 0.000771377): ours 0.176597, direct 0.176563, error +0.034 ps (+0.019 %), allowed 8.828 ps, ratio 0.004
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) at (0.0143502, 0.000771377): ours 0.0377372, direct 0.0378131, error -0.076 ps (-0.201 %), allowed 2.000 ps, ratio 0.038
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) at (0.033078, 0.0967385): ours 0.686022, direct 0.686049, error -0.027 ps (-0.004 %), allowed 34.302 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) at (0.033078, 0.0967385): ours 0.898357, direct 0.898359, error -0.002 ps (-0.000 %), allowed 44.918 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) at (0.033078, 0.0967385): ours 0.549084, direct 0.549345, error -0.261 ps (-0.047 %), allowed 27.467 ps, ratio 0.009
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) at (0.033078, 0.0967385): ours 0.443154, direct 0.441257, error +1.897 ps (+0.430 %), allowed 22.063 ps, ratio 0.086
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) at (0.0762466, 0.00532843): ours 0.118041, direct 0.118942, error -0.901 ps (-0.758 %), allowed 5.947 ps, ratio 0.152
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) at (0.0762466, 0.00532843): ours 0.0656024, direct 0.0653685, error +0.234 ps (+0.358 %), allowed 3.268 ps, ratio 0.072
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) at (0.0762466, 0.00532843): ours 0.229308, direct 0.230127, error -0.819 ps (-0.356 %), allowed 11.506 ps, ratio 0.071
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) at (0.0762466, 0.00532843): ours 0.0612628, direct 0.0617294, error -0.467 ps (-0.756 %), allowed 3.086 ps, ratio 0.151
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) at (0.175753, 0.0368071): ours 0.347636, direct 0.34994, error -2.304 ps (-0.658 %), allowed 17.497 ps, ratio 0.132
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) at (0.175753, 0.0368071): ours 0.352016, direct 0.35192, error +0.096 ps (+0.027 %), allowed 17.596 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) at (0.175753, 0.0368071): ours 0.399101, direct 0.400804, error -1.703 ps (-0.425 %), allowed 20.040 ps, ratio 0.085
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) at (0.175753, 0.0368071): ours 0.191224, direct 0.19035, error +0.874 ps (+0.459 %), allowed 9.517 ps, ratio 0.092
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) at (0.405122, 0.00202737): ours 0.159389, direct 0.163252, error -3.863 ps (-2.366 %), allowed 8.163 ps, ratio 0.473
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) at (0.405122, 0.00202737): ours 0.0427507, direct 0.0424658, error +0.285 ps (+0.671 %), allowed 2.123 ps, ratio 0.134
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) at (0.405122, 0.00202737): ours 0.333175, direct 0.339418, error -6.243 ps (-1.839 %), allowed 16.971 ps, ratio 0.368
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) at (0.405122, 0.00202737): ours 0.0486535, direct 0.0483171, error +0.336 ps (+0.696 %), allowed 2.416 ps, ratio 0.139
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) at (0.933829, 0.0140044): ours 0.28768, direct 0.289498, error -1.818 ps (-0.628 %), allowed 14.475 ps, ratio 0.126
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) at (0.933829, 0.0140044): ours 0.149449, direct 0.14791, error +1.539 ps (+1.040 %), allowed 7.396 ps, ratio 0.208
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) at (0.933829, 0.0140044): ours 0.564141, direct 0.569639, error -5.498 ps (-0.965 %), allowed 28.482 ps, ratio 0.193
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) at (0.933829, 0.0140044): ours 0.11309, direct 0.113223, error -0.133 ps (-0.117 %), allowed 5.661 ps, ratio 0.023
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) at (0.933829, 0.0967385): ours 0.81552, direct 0.817456, error -1.937 ps (-0.237 %), allowed 40.873 ps, ratio 0.047
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) at (0.933829, 0.0967385): ours 0.899219, direct 0.899187, error +0.032 ps (+0.004 %), allowed 44.959 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) at (0.933829, 0.0967385): ours 0.864228, direct 0.868706, error -4.478 ps (-0.515 %), allowed 43.435 ps, ratio 0.103
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) at (0.933829, 0.0967385): ours 0.44878, direct 0.446058, error +2.722 ps (+0.610 %), allowed 22.303 ps, ratio 0.122
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) at (0.0143502, 0.0967385): ours 0.678787, direct 0.678827, error -0.041 ps (-0.006 %), allowed 33.941 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) at (0.0143502, 0.0967385): ours 0.898357, direct 0.898359, error -0.002 ps (-0.000 %), allowed 44.918 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) at (0.0143502, 0.0967385): ours 0.544192, direct 0.544608, error -0.416 ps (-0.076 %), allowed 27.230 ps, ratio 0.015
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) at (0.0143502, 0.0967385): ours 0.443156, direct 0.441259, error +1.897 ps (+0.430 %), allowed 22.063 ps, ratio 0.086
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_rise (extracted) at (0.933829, 0.000771377): ours 0.19096, direct 0.192929, error -1.969 ps (-1.021 %), allowed 9.646 ps, ratio 0.204
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X rise_transition (extracted) at (0.933829, 0.000771377): ours 0.0455551, direct 0.045844, error -0.289 ps (-0.630 %), allowed 2.292 ps, ratio 0.126
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X cell_fall (extracted) at (0.933829, 0.000771377): ours 0.476706, direct 0.479721, error -3.015 ps (-0.629 %), allowed 23.986 ps, ratio 0.126
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/A->X fall_transition (extracted) at (0.933829, 0.000771377): ours 0.0554206, direct 0.055806, error -0.385 ps (-0.691 %), allowed 2.790 ps, ratio 0.138
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) at (0.0143502, 0.000771377): ours 0.0677964, direct 0.0678429, error -0.046 ps (-0.069 %), allowed 3.392 ps, ratio 0.014
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) at (0.0143502, 0.000771377): ours 0.0256484, direct 0.0256312, error +0.017 ps (+0.067 %), allowed 2.000 ps, ratio 0.009
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) at (0.0143502, 0.000771377): ours 0.192933, direct 0.192934, error -0.000 ps (-0.000 %), allowed 9.647 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) at (0.0143502, 0.000771377): ours 0.0377374, direct 0.037813, error -0.076 ps (-0.200 %), allowed 2.000 ps, ratio 0.038
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) at (0.033078, 0.0967385): ours 0.687806, direct 0.687768, error +0.038 ps (+0.006 %), allowed 34.388 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) at (0.033078, 0.0967385): ours 0.898499, direct 0.898498, error +0.001 ps (+0.000 %), allowed 44.925 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) at (0.033078, 0.0967385): ours 0.566146, direct 0.566653, error -0.508 ps (-0.090 %), allowed 28.333 ps, ratio 0.018
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) at (0.033078, 0.0967385): ours 0.443183, direct 0.441279, error +1.905 ps (+0.432 %), allowed 22.064 ps, ratio 0.086
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) at (0.0762466, 0.00532843): ours 0.122066, direct 0.122771, error -0.704 ps (-0.574 %), allowed 6.139 ps, ratio 0.115
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) at (0.0762466, 0.00532843): ours 0.065893, direct 0.0656814, error +0.212 ps (+0.322 %), allowed 3.284 ps, ratio 0.064
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) at (0.0762466, 0.00532843): ours 0.246424, direct 0.247627, error -1.203 ps (-0.486 %), allowed 12.381 ps, ratio 0.097
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) at (0.0762466, 0.00532843): ours 0.0612718, direct 0.0617359, error -0.464 ps (-0.752 %), allowed 3.087 ps, ratio 0.150
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) at (0.175753, 0.0368071): ours 0.35294, direct 0.355328, error -2.388 ps (-0.672 %), allowed 17.766 ps, ratio 0.134
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) at (0.175753, 0.0368071): ours 0.352176, direct 0.352082, error +0.094 ps (+0.027 %), allowed 17.604 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) at (0.175753, 0.0368071): ours 0.41103, direct 0.413035, error -2.005 ps (-0.485 %), allowed 20.652 ps, ratio 0.097
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) at (0.175753, 0.0368071): ours 0.191263, direct 0.190396, error +0.867 ps (+0.456 %), allowed 9.520 ps, ratio 0.091
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) at (0.405122, 0.00202737): ours 0.17039, direct 0.174454, error -4.064 ps (-2.330 %), allowed 8.723 ps, ratio 0.466
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) at (0.405122, 0.00202737): ours 0.0422195, direct 0.0419436, error +0.276 ps (+0.658 %), allowed 2.097 ps, ratio 0.132
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) at (0.405122, 0.00202737): ours 0.331027, direct 0.335697, error -4.670 ps (-1.391 %), allowed 16.785 ps, ratio 0.278
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) at (0.405122, 0.00202737): ours 0.047763, direct 0.0482272, error -0.464 ps (-0.962 %), allowed 2.411 ps, ratio 0.192
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) at (0.933829, 0.0140044): ours 0.305267, direct 0.3072, error -1.934 ps (-0.629 %), allowed 15.360 ps, ratio 0.126
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) at (0.933829, 0.0140044): ours 0.148997, direct 0.147664, error +1.333 ps (+0.903 %), allowed 7.383 ps, ratio 0.181
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) at (0.933829, 0.0140044): ours 0.538189, direct 0.542868, error -4.679 ps (-0.862 %), allowed 27.143 ps, ratio 0.172
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) at (0.933829, 0.0140044): ours 0.111178, direct 0.111832, error -0.654 ps (-0.585 %), allowed 5.592 ps, ratio 0.117
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) at (0.933829, 0.0967385): ours 0.832319, direct 0.8343, error -1.981 ps (-0.237 %), allowed 41.715 ps, ratio 0.047
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) at (0.933829, 0.0967385): ours 0.899384, direct 0.899362, error +0.022 ps (+0.002 %), allowed 44.968 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) at (0.933829, 0.0967385): ours 0.839283, direct 0.842894, error -3.611 ps (-0.428 %), allowed 42.145 ps, ratio 0.086
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) at (0.933829, 0.0967385): ours 0.448694, direct 0.445936, error +2.758 ps (+0.619 %), allowed 22.297 ps, ratio 0.124
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) at (0.0143502, 0.0967385): ours 0.680557, direct 0.680544, error +0.012 ps (+0.002 %), allowed 34.027 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) at (0.0143502, 0.0967385): ours 0.898499, direct 0.898496, error +0.003 ps (+0.000 %), allowed 44.925 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) at (0.0143502, 0.0967385): ours 0.560241, direct 0.56067, error -0.429 ps (-0.077 %), allowed 28.033 ps, ratio 0.015
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) at (0.0143502, 0.0967385): ours 0.443185, direct 0.441281, error +1.904 ps (+0.432 %), allowed 22.064 ps, ratio 0.086
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_rise (extracted) at (0.933829, 0.000771377): ours 0.210034, direct 0.21211, error -2.076 ps (-0.979 %), allowed 10.606 ps, ratio 0.196
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X rise_transition (extracted) at (0.933829, 0.000771377): ours 0.0437175, direct 0.043964, error -0.246 ps (-0.561 %), allowed 2.198 ps, ratio 0.112
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X cell_fall (extracted) at (0.933829, 0.000771377): ours 0.452144, direct 0.4543, error -2.156 ps (-0.475 %), allowed 22.715 ps, ratio 0.095
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (extracted) at (0.933829, 0.000771377): ours 0.0497267, direct 0.049858, error -0.131 ps (-0.263 %), allowed 2.493 ps, ratio 0.053
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) at (0.0143502, 0.000723587): ours 0.0798765, direct 0.0799067, error -0.030 ps (-0.038 %), allowed 3.995 ps, ratio 0.008
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) at (0.0143502, 0.000723587): ours 0.0504143, direct 0.0504117, error +0.003 ps (+0.005 %), allowed 2.521 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) at (0.0143502, 0.000723587): ours 0.101461, direct 0.101462, error -0.000 ps (-0.000 %), allowed 5.073 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) at (0.0143502, 0.000723587): ours 0.0249259, direct 0.024936, error -0.010 ps (-0.041 %), allowed 2.000 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) at (0.033078, 0.0509317): ours 0.722432, direct 0.722535, error -0.102 ps (-0.014 %), allowed 36.127 ps, ratio 0.003
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) at (0.033078, 0.0509317): ours 0.919999, direct 0.920012, error -0.013 ps (-0.001 %), allowed 46.001 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) at (0.033078, 0.0509317): ours 0.295648, direct 0.29566, error -0.012 ps (-0.004 %), allowed 14.783 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) at (0.033078, 0.0509317): ours 0.241213, direct 0.240678, error +0.535 ps (+0.222 %), allowed 12.034 ps, ratio 0.044
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) at (0.0762466, 0.00396726): ours 0.144562, direct 0.145531, error -0.969 ps (-0.666 %), allowed 7.277 ps, ratio 0.133
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) at (0.0762466, 0.00396726): ours 0.10693, direct 0.106948, error -0.018 ps (-0.017 %), allowed 5.347 ps, ratio 0.003
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) at (0.0762466, 0.00396726): ours 0.145916, direct 0.146216, error -0.300 ps (-0.205 %), allowed 7.311 ps, ratio 0.041
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) at (0.0762466, 0.00396726): ours 0.0395041, direct 0.0395856, error -0.082 ps (-0.206 %), allowed 2.000 ps, ratio 0.041
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) at (0.175753, 0.0217515): ours 0.396601, direct 0.397413, error -0.812 ps (-0.204 %), allowed 19.871 ps, ratio 0.041
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) at (0.175753, 0.0217515): ours 0.415068, direct 0.415092, error -0.025 ps (-0.006 %), allowed 20.755 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) at (0.175753, 0.0217515): ours 0.259395, direct 0.260156, error -0.761 ps (-0.292 %), allowed 13.008 ps, ratio 0.058
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) at (0.175753, 0.0217515): ours 0.114515, direct 0.114044, error +0.471 ps (+0.413 %), allowed 5.702 ps, ratio 0.083
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) at (0.405122, 0.0016943): ours 0.173079, direct 0.176273, error -3.194 ps (-1.812 %), allowed 8.814 ps, ratio 0.362
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) at (0.405122, 0.0016943): ours 0.0699033, direct 0.0694906, error +0.413 ps (+0.594 %), allowed 3.475 ps, ratio 0.119
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) at (0.405122, 0.0016943): ours 0.25883, direct 0.264298, error -5.468 ps (-2.069 %), allowed 13.215 ps, ratio 0.414
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) at (0.405122, 0.0016943): ours 0.037093, direct 0.0373965, error -0.303 ps (-0.812 %), allowed 2.000 ps, ratio 0.152
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) at (0.933829, 0.00928944): ours 0.312495, direct 0.313958, error -1.464 ps (-0.466 %), allowed 15.698 ps, ratio 0.093
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) at (0.933829, 0.00928944): ours 0.201267, direct 0.200782, error +0.485 ps (+0.242 %), allowed 10.039 ps, ratio 0.048
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) at (0.933829, 0.00928944): ours 0.438497, direct 0.442424, error -3.928 ps (-0.888 %), allowed 22.121 ps, ratio 0.178
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) at (0.933829, 0.00928944): ours 0.0813919, direct 0.081416, error -0.024 ps (-0.030 %), allowed 4.071 ps, ratio 0.006
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) at (0.933829, 0.0509317): ours 0.836716, direct 0.83849, error -1.774 ps (-0.212 %), allowed 41.925 ps, ratio 0.042
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) at (0.933829, 0.0509317): ours 0.920616, direct 0.920612, error +0.004 ps (+0.000 %), allowed 46.031 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) at (0.933829, 0.0509317): ours 0.593339, direct 0.596388, error -3.050 ps (-0.511 %), allowed 29.819 ps, ratio 0.102
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) at (0.933829, 0.0509317): ours 0.248826, direct 0.24736, error +1.466 ps (+0.593 %), allowed 12.368 ps, ratio 0.119
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) at (0.0143502, 0.0509317): ours 0.715383, direct 0.715461, error -0.078 ps (-0.011 %), allowed 35.773 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) at (0.0143502, 0.0509317): ours 0.919999, direct 0.920012, error -0.013 ps (-0.001 %), allowed 46.001 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) at (0.0143502, 0.0509317): ours 0.288138, direct 0.288225, error -0.087 ps (-0.030 %), allowed 14.411 ps, ratio 0.006
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) at (0.0143502, 0.0509317): ours 0.241214, direct 0.240678, error +0.536 ps (+0.223 %), allowed 12.034 ps, ratio 0.045
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_rise (extracted) at (0.933829, 0.000723587): ours 0.201755, direct 0.203504, error -1.750 ps (-0.860 %), allowed 10.175 ps, ratio 0.172
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X rise_transition (extracted) at (0.933829, 0.000723587): ours 0.0627818, direct 0.062745, error +0.037 ps (+0.059 %), allowed 3.137 ps, ratio 0.012
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X cell_fall (extracted) at (0.933829, 0.000723587): ours 0.383663, direct 0.386152, error -2.489 ps (-0.645 %), allowed 19.308 ps, ratio 0.129
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/A->X fall_transition (extracted) at (0.933829, 0.000723587): ours 0.0470865, direct 0.047433, error -0.346 ps (-0.730 %), allowed 2.372 ps, ratio 0.146
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) at (0.0143502, 0.000723587): ours 0.021509, direct 0.021492, error +0.017 ps (+0.079 %), allowed 2.000 ps, ratio 0.008
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) at (0.0143502, 0.000723587): ours 0.0157588, direct 0.0156295, error +0.129 ps (+0.827 %), allowed 2.000 ps, ratio 0.065
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) at (0.0143502, 0.000723587): ours 0.0641193, direct 0.064037, error +0.082 ps (+0.129 %), allowed 3.202 ps, ratio 0.026
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) at (0.0143502, 0.000723587): ours 0.0505067, direct 0.0505048, error +0.002 ps (+0.004 %), allowed 2.525 ps, ratio 0.001
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) at (0.033078, 0.0509317): ours 0.192951, direct 0.192991, error -0.040 ps (-0.021 %), allowed 9.650 ps, ratio 0.004
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) at (0.033078, 0.0509317): ours 0.227825, direct 0.227802, error +0.022 ps (+0.010 %), allowed 11.390 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) at (0.033078, 0.0509317): ours 0.704333, direct 0.704633, error -0.301 ps (-0.043 %), allowed 35.232 ps, ratio 0.009
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) at (0.033078, 0.0509317): ours 0.919999, direct 0.920012, error -0.013 ps (-0.001 %), allowed 46.001 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) at (0.0762466, 0.00396726): ours 0.0559873, direct 0.0566806, error -0.693 ps (-1.223 %), allowed 2.834 ps, ratio 0.245
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) at (0.0762466, 0.00396726): ours 0.0358627, direct 0.0354082, error +0.455 ps (+1.284 %), allowed 2.000 ps, ratio 0.227
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) at (0.0762466, 0.00396726): ours 0.129078, direct 0.12917, error -0.092 ps (-0.071 %), allowed 6.458 ps, ratio 0.014
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) at (0.0762466, 0.00396726): ours 0.107067, direct 0.107006, error +0.061 ps (+0.057 %), allowed 5.350 ps, ratio 0.011
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) at (0.175753, 0.0217515): ours 0.152944, direct 0.154087, error -1.144 ps (-0.742 %), allowed 7.704 ps, ratio 0.148
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) at (0.175753, 0.0217515): ours 0.116324, direct 0.113905, error +2.419 ps (+2.124 %), allowed 5.695 ps, ratio 0.425
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) at (0.175753, 0.0217515): ours 0.388644, direct 0.388746, error -0.102 ps (-0.026 %), allowed 19.437 ps, ratio 0.005
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) at (0.175753, 0.0217515): ours 0.415089, direct 0.415092, error -0.004 ps (-0.001 %), allowed 20.755 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) at (0.405122, 0.0016943): ours 0.0887965, direct 0.0899365, error -1.140 ps (-1.268 %), allowed 4.497 ps, ratio 0.254
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) at (0.405122, 0.0016943): ours 0.074506, direct 0.0751725, error -0.667 ps (-0.887 %), allowed 3.759 ps, ratio 0.177
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) at (0.405122, 0.0016943): ours 0.184414, direct 0.18608, error -1.667 ps (-0.896 %), allowed 9.304 ps, ratio 0.179
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) at (0.405122, 0.0016943): ours 0.108035, direct 0.108329, error -0.294 ps (-0.271 %), allowed 5.416 ps, ratio 0.054
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) at (0.933829, 0.00928944): ours 0.205126, direct 0.210421, error -5.296 ps (-2.517 %), allowed 10.521 ps, ratio 0.503
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) at (0.933829, 0.00928944): ours 0.191028, direct 0.194435, error -3.407 ps (-1.752 %), allowed 9.722 ps, ratio 0.350
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) at (0.933829, 0.0509317): ours 0.480007, direct 0.494449, error -14.442 ps (-2.921 %), allowed 24.722 ps, ratio 0.584
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) at (0.933829, 0.0509317): ours 0.369711, direct 0.375522, error -5.811 ps (-1.547 %), allowed 18.776 ps, ratio 0.309
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) at (0.933829, 0.00928944): ours 0.438299, direct 0.44571, error -7.411 ps (-1.663 %), allowed 22.286 ps, ratio 0.333
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) at (0.933829, 0.00928944): ours 0.296253, direct 0.298581, error -2.328 ps (-0.780 %), allowed 14.929 ps, ratio 0.156
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) at (0.933829, 0.0509317): ours 1.02062, direct 1.02126, error -0.633 ps (-0.062 %), allowed 51.063 ps, ratio 0.012
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) at (0.933829, 0.0509317): ours 0.943748, direct 0.933626, error +10.122 ps (+1.084 %), allowed 46.681 ps, ratio 0.217
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) at (0.0143502, 0.0509317): ours 0.185873, direct 0.185911, error -0.038 ps (-0.021 %), allowed 9.296 ps, ratio 0.004
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) at (0.0143502, 0.0509317): ours 0.227826, direct 0.227802, error +0.024 ps (+0.010 %), allowed 11.390 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) at (0.0143502, 0.0509317): ours 0.696552, direct 0.696619, error -0.067 ps (-0.010 %), allowed 34.831 ps, ratio 0.002
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) at (0.0143502, 0.0509317): ours 0.919999, direct 0.920011, error -0.012 ps (-0.001 %), allowed 46.001 ps, ratio 0.000
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_fall (extracted) at (0.933829, 0.000723587): ours 0.0898691, direct 0.0911163, error -1.247 ps (-1.369 %), allowed 4.556 ps, ratio 0.274
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X fall_transition (extracted) at (0.933829, 0.000723587): ours 0.113033, direct 0.113733, error -0.700 ps (-0.615 %), allowed 5.687 ps, ratio 0.123
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X cell_rise (extracted) at (0.933829, 0.000723587): ours 0.232778, direct 0.233891, error -1.113 ps (-0.476 %), allowed 11.695 ps, ratio 0.095
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1/SLEEP->X rise_transition (extracted) at (0.933829, 0.000723587): ours 0.150187, direct 0.151294, error -1.107 ps (-0.732 %), allowed 7.565 ps, ratio 0.146
worst point: sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y rise_transition (extracted) at (0.933829, 0.11113): ours 0.700355, direct 0.671913, error +28.442 ps (+4.233 %), allowed 33.596 ps, ratio 0.847
GATE unseen_points: PASS (288 of 288 points within max(5.000 %, 2.000 ps))
```

## Gate f: leakage per state and pg_pin

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin KAPWR: ours 0.00100389 nW, reference 0.00100387 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin VPB: ours 4.18415e-06 nW, reference 4.26534e-06 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin KAPWR: ours 0.00100389 nW, reference 0.00100389 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin VPB: ours 4.19664e-06 nW, reference 4.33403e-06 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" pg_pin KAPWR: ours 2.98369e-05 nW, reference 2.98215e-05 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" pg_pin VPB: ours 0 nW, reference -3.1225e-08 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" pg_pin KAPWR: ours 0.0019816 nW, reference 0.00198158 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" pg_pin VPB: ours 0.00102181 nW, reference 0.00102181 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" pg_pin VPWR: ours 0 nW, reference -0 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1 when "SLEEP&!A" pg_pin VPB: ours 0.00600217 nW, reference 0.00600219 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1 when "SLEEP&!A" pg_pin VPWR: ours 0.000975747 nW, reference 0.000975742 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1 when "SLEEP&A" pg_pin VPB: ours 0.00600216 nW, reference 0.0060022 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1 when "SLEEP&A" pg_pin VPWR: ours 0.000999073 nW, reference 0.000999058 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1 when "!A&!SLEEP" pg_pin VPB: ours 0.00141775 nW, reference 0.00141769 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1 when "!A&!SLEEP" pg_pin VPWR: ours 0.000862551 nW, reference 0.000862537 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1 when "!A&SLEEP" pg_pin VPB: ours 0.00030342 nW, reference 0.000303487 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1 when "!A&SLEEP" pg_pin VPWR: ours 0.000202782 nW, reference 0.00020281 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 when "!A&!SLEEP" pg_pin VPB: ours 0.00141767 nW, reference 0.00141765 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 when "!A&!SLEEP" pg_pin VPWR: ours 0.000833773 nW, reference 0.000833789 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 when "!A&SLEEP" pg_pin VPB: ours 0.00141818 nW, reference 0.00141815 nW, error +0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 when "!A&SLEEP" pg_pin VPWR: ours 8.37742e-05 nW, reference 8.37783e-05 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 when "A&SLEEP" pg_pin VPB: ours 0.00471134 nW, reference 0.00471137 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 when "A&SLEEP" pg_pin VPWR: ours 0.000672311 nW, reference 0.000672323 nW, error -0.000000 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "!A" total: ours 0.00100807 nW, kit 0.001181 nW, error -0.000173 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" total: ours 0.00100808 nW, kit 0.001181 nW, error -0.000173 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "!A" total: ours 2.98369e-05 nW, kit 0.0002364 nW, error -0.000207 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 when "A" total: ours 0.0030034 nW, kit 0.0028987 nW, error +0.000105 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1 when "SLEEP&!A" total: ours 0.00697792 nW, kit 0.0066454 nW, error +0.000333 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1 when "SLEEP&A" total: ours 0.00700123 nW, kit 0.0069574 nW, error +0.000044 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1 when "!A&!SLEEP" total: ours 0.0022803 nW, kit 0.0052491 nW, error -0.002969 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1 when "!A&SLEEP" total: ours 0.000506201 nW, kit 0.0006548 nW, error -0.000149 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 when "!A&!SLEEP" total: ours 0.00225144 nW, kit 0.003987 nW, error -0.001736 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 when "!A&SLEEP" total: ours 0.00150195 nW, kit 0.0005469 nW, error +0.000955 nW, bound 0.003 nW
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 when "A&SLEEP" total: ours 0.00538366 nW, kit 0.0026465 nW, error +0.002737 nW, bound 0.003 nW
worst pg_pin entry: sky130_fd_sc_hd__lpflow_clkbufkapwr_1 when "A" pg_pin VPB, error -0.000000 nW
worst state total: sky130_fd_sc_hd__lpflow_inputiso1p_1 when "!A&!SLEEP", error -0.002969 nW
error histogram (error / bound, bound 0.003 nW, 37 entries):
  < -2          x bound |  0
  [-2, -1)      x bound |  0
  [-1, -0.5)    x bound | ## 2
  [-0.5, -0.25) x bound |  0
  [-0.25, 0)    x bound | ################ 16
  [0, 0.25]     x bound | ################# 17
  (0.25, 0.5]   x bound | # 1
  (0.5, 1]      x bound | # 1
  (1, 2]        x bound |  0
  > 2           x bound |  0
GATE leakage: PASS (37 of 37 entries within 0.003 nW)
```

## Gate g: written entries against independent ngspice runs

```
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[0][0] (time): written 5.21965e-11 s, rerun 5.22008e-11 s, error -4.34537e-15 s (-0.008 %), allowed 5.22008e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[0][0] (time): written 2.20017e-11 s, rerun 2.19935e-11 s, error 8.23278e-15 s (+0.037 %), allowed 2.19935e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/timing_sense (timing_sense): written positive_unate, rerun positive_unate
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[3][3] (time): written 1.49301e-10 s, rerun 1.49301e-10 s, error 5.65642e-16 s (+0.000 %), allowed 1.49301e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[3][3] (time): written 1.08762e-10 s, rerun 1.0876e-10 s, error 1.15686e-15 s (+0.001 %), allowed 1.0876e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[0][0] (time): written 6.39586e-11 s, rerun 6.39741e-11 s, error -1.54778e-14 s (-0.024 %), allowed 6.39741e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[0][0] (time): written 1.61943e-11 s, rerun 1.61784e-11 s, error 1.5893e-14 s (+0.098 %), allowed 1.61784e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[3][3] (time): written 1.51352e-10 s, rerun 1.51351e-10 s, error 7.25555e-16 s (+0.000 %), allowed 1.51351e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[3][3] (time): written 5.63568e-11 s, rerun 5.63531e-11 s, error 3.73494e-15 s (+0.007 %), allowed 5.63531e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[7][6] (time): written 1.20495e-09 s, rerun 1.20495e-09 s, error -5.70665e-15 s (-0.000 %), allowed 1.20495e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[7][6] (time): written 1.52597e-09 s, rerun 1.52597e-09 s, error -1.84459e-16 s (-0.000 %), allowed 1.52597e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[7][6] (time): written 9.41785e-10 s, rerun 9.41783e-10 s, error 1.88993e-15 s (+0.000 %), allowed 9.41783e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[7][6] (time): written 7.29127e-10 s, rerun 7.2913e-10 s, error -2.90403e-15 s (-0.000 %), allowed 7.2913e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[1][5] (time): written 4.64922e-10 s, rerun 4.64923e-10 s, error -8.87664e-16 s (-0.000 %), allowed 4.64923e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[1][5] (time): written 6.12097e-10 s, rerun 6.12097e-10 s, error 6.694e-17 s (+0.000 %), allowed 6.12097e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[1][5] (time): written 2.90189e-10 s, rerun 2.90191e-10 s, error -1.72052e-15 s (-0.001 %), allowed 2.90191e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[1][5] (time): written 2.9213e-10 s, rerun 2.92129e-10 s, error 8.23572e-16 s (+0.000 %), allowed 2.92129e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_rise[5][1] (time): written 1.46746e-10 s, rerun 1.46742e-10 s, error 3.45936e-15 s (+0.002 %), allowed 1.46742e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/rise_transition[5][1] (time): written 4.10914e-11 s, rerun 4.10802e-11 s, error 1.12335e-14 s (+0.027 %), allowed 4.10802e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/cell_fall[5][1] (time): written 2.46473e-10 s, rerun 2.46475e-10 s, error -1.76552e-15 s (-0.001 %), allowed 2.46475e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(X)/timing(A)/fall_transition[5][1] (time): written 3.60857e-11 s, rerun 3.60821e-11 s, error 3.61389e-15 s (+0.010 %), allowed 3.60821e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/KAPWR (power): written 1.00389e-12 W, rerun 1.00387e-12 W, error 1.70211e-17 W (+0.002 %), allowed 1.00387e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/VPB (power): written 4.18415e-15 W, rerun 4.26534e-15 W, error -8.11851e-17 W (-1.903 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/KAPWR (current): written 5.57714e-13 A, rerun 5.57705e-13 A, error 9.45619e-18 A (+0.002 %), allowed 5.57705e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VGND (current): written -5.57715e-13 A, rerun -5.57715e-13 A, error -1.3053e-21 A (-0.000 %), allowed 5.57715e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VNB (current): written -2.37369e-15 A, rerun -2.37369e-15 A, error 3.96e-24 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VPB (current): written 2.32453e-15 A, rerun 2.36963e-15 A, error -4.51028e-17 A (-1.903 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(!A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(!A) (power): written 1.00807e-12 W, rerun 1.00813e-12 W, error -6.41639e-17 W (-0.006 %), allowed 1.00813e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/KAPWR (power): written 1.00389e-12 W, rerun 1.00389e-12 W, error -7.90397e-18 W (-0.001 %), allowed 1.00389e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/VPB (power): written 4.19664e-15 W, rerun 4.33403e-15 W, error -1.3739e-16 W (-3.170 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/KAPWR (current): written 5.57714e-13 A, rerun 5.57719e-13 A, error -4.3911e-18 A (-0.001 %), allowed 5.57719e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VGND (current): written -5.57715e-13 A, rerun -5.57715e-13 A, error -3.5044e-21 A (-0.000 %), allowed 5.57715e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VNB (current): written -2.37369e-15 A, rerun -2.37369e-15 A, error 3.82e-24 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VPB (current): written 2.33147e-15 A, rerun 2.4078e-15 A, error -7.63278e-17 A (-3.170 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage_current(A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/leakage(A) (power): written 1.00808e-12 W, rerun 1.00823e-12 W, error -1.45294e-16 W (-0.014 %), allowed 1.00823e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/rise_capacitance (capacitance): written 2.44076e-15 F, rerun 2.44077e-15 F, error -9.48935e-21 F (-0.000 %), allowed 2.44077e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/fall_capacitance (capacitance): written 2.0893e-15 F, rerun 2.0892e-15 F, error 1.01719e-19 F (+0.005 %), allowed 2.0892e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[0][0] (time): written 2.4045e-11 s, rerun 2.40697e-11 s, error -2.46716e-14 s (-0.103 %), allowed 2.40697e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[0][0] (time): written 1.41375e-11 s, rerun 1.4129e-11 s, error 8.54337e-15 s (+0.060 %), allowed 1.4129e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/timing_sense (timing_sense): written negative_unate, rerun negative_unate
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[4][3] (time): written 1.18049e-10 s, rerun 1.18049e-10 s, error -6.69077e-16 s (-0.001 %), allowed 1.18049e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[4][3] (time): written 8.46437e-11 s, rerun 8.46424e-11 s, error 1.34355e-15 s (+0.002 %), allowed 8.46424e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[4][3] (time): written 1.03647e-10 s, rerun 1.03647e-10 s, error 4.78232e-16 s (+0.000 %), allowed 1.03647e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[4][3] (time): written 7.15928e-11 s, rerun 7.15903e-11 s, error 2.49189e-15 s (+0.003 %), allowed 7.15903e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[0][0] (time): written 1.76777e-11 s, rerun 1.76786e-11 s, error -9.18314e-16 s (-0.005 %), allowed 1.76786e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[0][0] (time): written 1.16363e-11 s, rerun 1.16304e-11 s, error 5.92829e-15 s (+0.051 %), allowed 1.16304e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[7][8] (time): written 1.64839e-09 s, rerun 1.64839e-09 s, error 1.68563e-16 s (+0.000 %), allowed 1.64839e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[7][8] (time): written 1.41206e-09 s, rerun 1.41206e-09 s, error -2.96508e-15 s (-0.000 %), allowed 1.41206e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[7][8] (time): written 1.41346e-09 s, rerun 1.41346e-09 s, error -4.77026e-16 s (-0.000 %), allowed 1.41346e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[7][8] (time): written 1.13625e-09 s, rerun 1.13625e-09 s, error -6.297e-15 s (-0.001 %), allowed 1.13625e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[1][7] (time): written 4.15102e-10 s, rerun 4.15104e-10 s, error -1.61191e-15 s (-0.000 %), allowed 4.15104e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[1][7] (time): written 5.19202e-10 s, rerun 5.19204e-10 s, error -1.86913e-15 s (-0.000 %), allowed 5.19204e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[1][7] (time): written 2.94041e-10 s, rerun 2.94045e-10 s, error -4.6113e-15 s (-0.002 %), allowed 2.94045e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[1][7] (time): written 4.0372e-10 s, rerun 4.03719e-10 s, error 7.28615e-16 s (+0.000 %), allowed 4.03719e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_fall[6][1] (time): written 1.15826e-10 s, rerun 1.15843e-10 s, error -1.71832e-14 s (-0.015 %), allowed 1.15843e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/fall_transition[6][1] (time): written 9.99597e-11 s, rerun 9.99608e-11 s, error -1.08312e-15 s (-0.001 %), allowed 9.99608e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/cell_rise[6][1] (time): written 1.11462e-10 s, rerun 1.1146e-10 s, error 2.08167e-15 s (+0.002 %), allowed 1.1146e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(Y)/timing(A)/rise_transition[6][1] (time): written 1.03757e-10 s, rerun 1.03738e-10 s, error 1.90215e-14 s (+0.018 %), allowed 1.03738e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/KAPWR (power): written 2.98369e-14 W, rerun 2.98215e-14 W, error 1.54173e-17 W (+0.052 %), allowed 2.98215e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/VPB (power): written 0 W, rerun -3.1225e-17 W, error 3.1225e-17 W (+100.000 %), allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/KAPWR (current): written 1.6576e-14 A, rerun 1.65675e-14 A, error 8.56519e-18 A (+0.052 %), allowed 1.65675e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VGND (current): written -1.43007e-14 A, rerun -1.43007e-14 A, error 3.84e-24 A (+0.000 %), allowed 1.43007e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VNB (current): written -2.27557e-15 A, rerun -2.27557e-15 A, error -4.78e-25 A (-0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VPB (current): written 0 A, rerun -1.73472e-17 A, error 1.73472e-17 A (+100.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(!A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(!A) (power): written 2.98369e-14 W, rerun 2.97902e-14 W, error 4.66424e-17 W (+0.157 %), allowed 2.97902e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/KAPWR (power): written 1.9816e-12 W, rerun 1.98158e-12 W, error 1.7918e-17 W (+0.001 %), allowed 1.98158e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/VPB (power): written 1.02181e-12 W, rerun 1.02181e-12 W, error -6.24497e-18 W (-0.001 %), allowed 1.02181e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A)/VPWR (power): written 0 W, rerun -0 W, error 0 W, allowed 2e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/KAPWR (current): written 1.10089e-12 A, rerun 1.10088e-12 A, error 9.95446e-18 A (+0.001 %), allowed 1.10088e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VGND (current): written -1.66856e-12 A, rerun -1.66856e-12 A, error -1.4307e-20 A (-0.000 %), allowed 1.66856e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VNB (current): written -4.82214e-23 A, rerun -6.11429e-23 A, error 1.29215e-23 A (+21.133 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VPB (current): written 5.67671e-13 A, rerun 5.67674e-13 A, error -3.46943e-18 A (-0.001 %), allowed 5.67674e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage_current(A)/VPWR (current): written 0 A, rerun -0 A, error 0 A, allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/leakage(A) (power): written 3.0034e-12 W, rerun 3.00339e-12 W, error 1.16727e-17 W (+0.000 %), allowed 3.00339e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/rise_capacitance (capacitance): written 3.25091e-15 F, rerun 3.25087e-15 F, error 4.23707e-20 F (+0.001 %), allowed 3.25087e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/fall_capacitance (capacitance): written 3.03409e-15 F, rerun 3.03372e-15 F, error 3.654e-19 F (+0.012 %), allowed 3.03372e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_rise[0][0] (time): written 8.81396e-11 s, rerun 8.81443e-11 s, error -4.70042e-15 s (-0.005 %), allowed 8.81443e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/rise_transition[0][0] (time): written 2.61402e-11 s, rerun 2.61279e-11 s, error 1.23267e-14 s (+0.047 %), allowed 2.61279e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/timing_sense (timing_sense): written positive_unate, rerun positive_unate
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_fall[0][0] (time): written 1.11786e-10 s, rerun 1.11796e-10 s, error -9.82979e-15 s (-0.009 %), allowed 1.11796e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/fall_transition[0][0] (time): written 2.31793e-11 s, rerun 2.31691e-11 s, error 1.02494e-14 s (+0.044 %), allowed 2.31691e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_rise[3][3] (time): written 1.84708e-10 s, rerun 1.84706e-10 s, error 1.5945e-15 s (+0.001 %), allowed 1.84706e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/rise_transition[3][3] (time): written 1.02596e-10 s, rerun 1.02594e-10 s, error 1.82307e-15 s (+0.002 %), allowed 1.02594e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_fall[3][3] (time): written 2.0522e-10 s, rerun 2.05223e-10 s, error -3.63824e-15 s (-0.002 %), allowed 2.05223e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/fall_transition[3][3] (time): written 6.05536e-11 s, rerun 6.05491e-11 s, error 4.52243e-15 s (+0.007 %), allowed 6.05491e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_rise[7][6] (time): written 1.3759e-09 s, rerun 1.3759e-09 s, error -2.34429e-15 s (-0.000 %), allowed 1.3759e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/rise_transition[7][6] (time): written 1.58133e-09 s, rerun 1.58133e-09 s, error -3.6662e-16 s (-0.000 %), allowed 1.58133e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_fall[7][6] (time): written 1.15459e-09 s, rerun 1.15459e-09 s, error -5.78351e-15 s (-0.001 %), allowed 1.15459e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/fall_transition[7][6] (time): written 7.5165e-10 s, rerun 7.51652e-10 s, error -2.04591e-15 s (-0.000 %), allowed 7.51652e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_rise[1][5] (time): written 5.10007e-10 s, rerun 5.10008e-10 s, error -1.18821e-15 s (-0.000 %), allowed 5.10008e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/rise_transition[1][5] (time): written 6.08071e-10 s, rerun 6.0807e-10 s, error 1.6718e-15 s (+0.000 %), allowed 6.0807e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_fall[1][5] (time): written 3.49712e-10 s, rerun 3.49717e-10 s, error -4.12703e-15 s (-0.001 %), allowed 3.49717e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/fall_transition[1][5] (time): written 2.90972e-10 s, rerun 2.90972e-10 s, error 1.29574e-16 s (+0.000 %), allowed 2.90972e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_rise[5][1] (time): written 2.1512e-10 s, rerun 2.15121e-10 s, error -3.56895e-16 s (-0.000 %), allowed 2.15121e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/rise_transition[5][1] (time): written 4.32357e-11 s, rerun 4.32268e-11 s, error 8.877e-15 s (+0.021 %), allowed 4.32268e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/cell_fall[5][1] (time): written 3.59029e-10 s, rerun 3.59039e-10 s, error -1.06412e-14 s (-0.003 %), allowed 3.59039e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(A)/fall_transition[5][1] (time): written 3.97181e-11 s, rerun 3.97189e-11 s, error -8.00008e-16 s (-0.002 %), allowed 3.97189e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_fall[0][0] (time): written 1.33234e-10 s, rerun 1.33227e-10 s, error 7.08662e-15 s (+0.005 %), allowed 1.33227e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/fall_transition[0][0] (time): written 2.24922e-11 s, rerun 2.24894e-11 s, error 2.80569e-15 s (+0.012 %), allowed 2.24894e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/timing_sense (timing_sense): written negative_unate, rerun negative_unate
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_rise[0][0] (time): written 1.55501e-10 s, rerun 1.55505e-10 s, error -3.82522e-15 s (-0.002 %), allowed 1.55505e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/rise_transition[0][0] (time): written 2.64629e-11 s, rerun 2.64493e-11 s, error 1.36303e-14 s (+0.052 %), allowed 2.64493e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_fall[3][3] (time): written 2.13542e-10 s, rerun 2.1354e-10 s, error 1.32048e-15 s (+0.001 %), allowed 2.1354e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/fall_transition[3][3] (time): written 6.0188e-11 s, rerun 6.01824e-11 s, error 5.57735e-15 s (+0.009 %), allowed 6.01824e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_rise[3][3] (time): written 2.67075e-10 s, rerun 2.67074e-10 s, error 1.11074e-15 s (+0.000 %), allowed 2.67074e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/rise_transition[3][3] (time): written 1.02665e-10 s, rerun 1.02664e-10 s, error 1.36744e-15 s (+0.001 %), allowed 1.02664e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_fall[6][6] (time): written 8.44708e-10 s, rerun 8.44719e-10 s, error -1.07067e-14 s (-0.001 %), allowed 8.44719e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/fall_transition[6][6] (time): written 7.48397e-10 s, rerun 7.48399e-10 s, error -1.92704e-15 s (-0.000 %), allowed 7.48399e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_rise[6][6] (time): written 1.62783e-09 s, rerun 1.62783e-09 s, error 4.7582e-15 s (+0.000 %), allowed 1.62783e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/rise_transition[6][6] (time): written 1.58023e-09 s, rerun 1.58023e-09 s, error -3.46089e-16 s (-0.000 %), allowed 1.58023e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_fall[1][5] (time): written 3.71141e-10 s, rerun 3.71145e-10 s, error -4.56368e-15 s (-0.001 %), allowed 3.71145e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/fall_transition[1][5] (time): written 2.90799e-10 s, rerun 2.90798e-10 s, error 8.91024e-16 s (+0.000 %), allowed 2.90798e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_rise[1][5] (time): written 5.78576e-10 s, rerun 5.78577e-10 s, error -6.98707e-16 s (-0.000 %), allowed 5.78577e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/rise_transition[1][5] (time): written 6.08072e-10 s, rerun 6.0807e-10 s, error 1.72256e-15 s (+0.000 %), allowed 6.0807e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_fall[5][1] (time): written 2.37026e-10 s, rerun 2.37027e-10 s, error -1.16779e-15 s (-0.000 %), allowed 2.37027e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/fall_transition[5][1] (time): written 2.6995e-11 s, rerun 2.69895e-11 s, error 5.5289e-15 s (+0.020 %), allowed 2.69895e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/cell_rise[5][1] (time): written 3.77283e-10 s, rerun 3.77276e-10 s, error 6.36575e-15 s (+0.002 %), allowed 3.77276e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(X)/timing(SLEEP)/rise_transition[5][1] (time): written 3.46719e-11 s, rerun 3.4663e-11 s, error 8.90861e-15 s (+0.026 %), allowed 3.4663e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&!A)/VPB (power): written 6.00217e-12 W, rerun 6.00219e-12 W, error -1.24894e-17 W (-0.000 %), allowed 6.00219e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&!A)/VPWR (power): written 9.75747e-13 W, rerun 9.75742e-13 W, error 4.78131e-18 W (+0.000 %), allowed 9.75742e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&!A)/VGND (current): written -3.87396e-12 A, rerun -3.87396e-12 A, error -5.8028e-20 A (-0.000 %), allowed 3.87396e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&!A)/VNB (current): written -2.6595e-15 A, rerun -2.6595e-15 A, error 1.58293e-21 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&!A)/VPB (current): written 3.33454e-12 A, rerun 3.33455e-12 A, error -6.93857e-18 A (-0.000 %), allowed 3.33455e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&!A)/VPWR (current): written 5.42082e-13 A, rerun 5.42079e-13 A, error 2.65628e-18 A (+0.000 %), allowed 5.42079e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&!A) (power): written 6.97792e-12 W, rerun 6.97793e-12 W, error -7.70864e-18 W (-0.000 %), allowed 6.97793e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&A)/VPB (power): written 6.00216e-12 W, rerun 6.0022e-12 W, error -4.37146e-17 W (-0.001 %), allowed 6.0022e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&A)/VPWR (power): written 9.99073e-13 W, rerun 9.99058e-13 W, error 1.46846e-17 W (+0.001 %), allowed 9.99058e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&A)/VGND (current): written -3.88731e-12 A, rerun -3.88731e-12 A, error -6.1031e-20 A (-0.000 %), allowed 3.88731e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&A)/VNB (current): written -2.27557e-15 A, rerun -2.27557e-15 A, error 3.3633e-23 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&A)/VPB (current): written 3.33453e-12 A, rerun 3.33456e-12 A, error -2.42859e-17 A (-0.001 %), allowed 3.33456e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage_current(SLEEP&A)/VPWR (current): written 5.5504e-13 A, rerun 5.55032e-13 A, error 8.15809e-18 A (+0.001 %), allowed 5.55032e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/leakage(SLEEP&A) (power): written 7.00123e-12 W, rerun 7.00126e-12 W, error -2.90304e-17 W (-0.000 %), allowed 7.00126e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(A)/rise_capacitance (capacitance): written 1.84912e-15 F, rerun 1.84919e-15 F, error -6.96222e-20 F (-0.004 %), allowed 1.84919e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(A)/fall_capacitance (capacitance): written 1.65514e-15 F, rerun 1.65514e-15 F, error -5.5624e-21 F (-0.000 %), allowed 1.65514e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(SLEEP)/rise_capacitance (capacitance): written 1.88792e-15 F, rerun 1.88793e-15 F, error -1.18907e-20 F (-0.001 %), allowed 1.88793e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(SLEEP)/fall_capacitance (capacitance): written 1.57596e-15 F, rerun 1.57597e-15 F, error -9.02067e-21 F (-0.001 %), allowed 1.57597e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_rise[0][0] (time): written 6.00632e-11 s, rerun 6.00617e-11 s, error 1.54259e-15 s (+0.003 %), allowed 6.00617e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/rise_transition[0][0] (time): written 2.28808e-11 s, rerun 2.28735e-11 s, error 7.27221e-15 s (+0.032 %), allowed 2.28735e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/timing_sense (timing_sense): written positive_unate, rerun positive_unate
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_fall[0][0] (time): written 1.73083e-10 s, rerun 1.73089e-10 s, error -5.84594e-15 s (-0.003 %), allowed 1.73089e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/fall_transition[0][0] (time): written 3.60053e-11 s, rerun 3.60034e-11 s, error 1.89785e-15 s (+0.005 %), allowed 3.60034e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_rise[3][3] (time): written 1.58373e-10 s, rerun 1.58372e-10 s, error 7.12599e-16 s (+0.000 %), allowed 1.58372e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/rise_transition[3][3] (time): written 9.93167e-11 s, rerun 9.93154e-11 s, error 1.33584e-15 s (+0.001 %), allowed 9.93154e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_fall[3][3] (time): written 2.68522e-10 s, rerun 2.68527e-10 s, error -5.64679e-15 s (-0.002 %), allowed 2.68527e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/fall_transition[3][3] (time): written 7.8256e-11 s, rerun 7.82519e-11 s, error 4.08447e-15 s (+0.005 %), allowed 7.82519e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_rise[7][6] (time): written 1.27475e-09 s, rerun 1.27476e-09 s, error -3.42776e-15 s (-0.000 %), allowed 1.27476e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/rise_transition[7][6] (time): written 1.51991e-09 s, rerun 1.51991e-09 s, error -2.25489e-16 s (-0.000 %), allowed 1.51991e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_fall[7][6] (time): written 1.2325e-09 s, rerun 1.2325e-09 s, error 3.36891e-15 s (+0.000 %), allowed 1.2325e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/fall_transition[7][6] (time): written 7.41396e-10 s, rerun 7.41399e-10 s, error -3.29166e-15 s (-0.000 %), allowed 7.41399e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_rise[1][5] (time): written 4.65771e-10 s, rerun 4.65772e-10 s, error -7.32414e-16 s (-0.000 %), allowed 4.65772e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/rise_transition[1][5] (time): written 5.88055e-10 s, rerun 5.88055e-10 s, error 2.03603e-16 s (+0.000 %), allowed 5.88055e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_fall[1][5] (time): written 4.32661e-10 s, rerun 4.32676e-10 s, error -1.48401e-14 s (-0.003 %), allowed 4.32676e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/fall_transition[1][5] (time): written 2.97028e-10 s, rerun 2.97028e-10 s, error -3.38495e-16 s (-0.000 %), allowed 2.97028e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_rise[5][1] (time): written 1.81686e-10 s, rerun 1.81686e-10 s, error -2.69747e-16 s (-0.000 %), allowed 1.81686e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/rise_transition[5][1] (time): written 4.32296e-11 s, rerun 4.3221e-11 s, error 8.57371e-15 s (+0.020 %), allowed 4.3221e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/cell_fall[5][1] (time): written 4.12094e-10 s, rerun 4.12102e-10 s, error -7.72514e-15 s (-0.002 %), allowed 4.12102e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(A)/fall_transition[5][1] (time): written 5.17181e-11 s, rerun 5.1719e-11 s, error -9.33973e-16 s (-0.002 %), allowed 5.1719e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_rise[0][0] (time): written 6.4107e-11 s, rerun 6.41157e-11 s, error -8.73054e-15 s (-0.014 %), allowed 6.41157e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/rise_transition[0][0] (time): written 2.33268e-11 s, rerun 2.33181e-11 s, error 8.65731e-15 s (+0.037 %), allowed 2.33181e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/timing_sense (timing_sense): written positive_unate, rerun positive_unate
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_fall[0][0] (time): written 1.89048e-10 s, rerun 1.89054e-10 s, error -6.30099e-15 s (-0.003 %), allowed 1.89054e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/fall_transition[0][0] (time): written 3.60056e-11 s, rerun 3.60034e-11 s, error 2.18529e-15 s (+0.006 %), allowed 3.60034e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_rise[3][3] (time): written 1.63209e-10 s, rerun 1.63208e-10 s, error 1.06309e-15 s (+0.001 %), allowed 1.63208e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/rise_transition[3][3] (time): written 9.95366e-11 s, rerun 9.95354e-11 s, error 1.23373e-15 s (+0.001 %), allowed 9.95354e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_fall[3][3] (time): written 2.83984e-10 s, rerun 2.83988e-10 s, error -4.20819e-15 s (-0.001 %), allowed 2.83988e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/fall_transition[3][3] (time): written 7.82736e-11 s, rerun 7.82701e-11 s, error 3.47395e-15 s (+0.004 %), allowed 7.82701e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_fall[7][6] (time): written 1.1953e-09 s, rerun 1.1953e-09 s, error -4.78817e-15 s (-0.000 %), allowed 1.1953e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/fall_transition[7][6] (time): written 7.40825e-10 s, rerun 7.40827e-10 s, error -1.90156e-15 s (-0.000 %), allowed 7.40827e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_rise[7][6] (time): written 1.29712e-09 s, rerun 1.29711e-09 s, error 5.68968e-15 s (+0.000 %), allowed 1.29711e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/rise_transition[7][6] (time): written 1.5201e-09 s, rerun 1.5201e-09 s, error -8.10876e-16 s (-0.000 %), allowed 1.5201e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_fall[1][5] (time): written 4.49472e-10 s, rerun 4.49484e-10 s, error -1.16359e-14 s (-0.003 %), allowed 4.49484e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/fall_transition[1][5] (time): written 2.97069e-10 s, rerun 2.97069e-10 s, error -9.61321e-17 s (-0.000 %), allowed 2.97069e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_rise[1][5] (time): written 4.67552e-10 s, rerun 4.67553e-10 s, error -7.47672e-16 s (-0.000 %), allowed 4.67553e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/rise_transition[1][5] (time): written 5.88204e-10 s, rerun 5.88203e-10 s, error 1.92533e-16 s (+0.000 %), allowed 5.88204e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_fall[5][1] (time): written 3.95362e-10 s, rerun 3.95364e-10 s, error -2.57971e-15 s (-0.001 %), allowed 3.95364e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/fall_transition[5][1] (time): written 4.8718e-11 s, rerun 4.8717e-11 s, error 9.99811e-16 s (+0.002 %), allowed 4.8717e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/cell_rise[5][1] (time): written 1.96769e-10 s, rerun 1.96779e-10 s, error -9.48295e-15 s (-0.005 %), allowed 1.96779e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(X)/timing(SLEEP)/rise_transition[5][1] (time): written 4.19395e-11 s, rerun 4.1927e-11 s, error 1.25282e-14 s (+0.030 %), allowed 4.1927e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&!SLEEP)/VPB (power): written 1.41775e-12 W, rerun 1.41769e-12 W, error 6.71338e-17 W (+0.005 %), allowed 1.41769e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&!SLEEP)/VPWR (power): written 8.62551e-13 W, rerun 8.62537e-13 W, error 1.43441e-17 W (+0.002 %), allowed 8.62537e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&!SLEEP)/VGND (current): written -1.26284e-12 A, rerun -1.26284e-12 A, error -5.629e-21 A (-0.000 %), allowed 1.26284e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&!SLEEP)/VNB (current): written -3.96291e-15 A, rerun -3.96291e-15 A, error 1.0842e-23 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&!SLEEP)/VPB (current): written 7.87641e-13 A, rerun 7.87603e-13 A, error 3.72965e-17 A (+0.005 %), allowed 7.87603e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&!SLEEP)/VPWR (current): written 4.79195e-13 A, rerun 4.79187e-13 A, error 7.96892e-18 A (+0.002 %), allowed 4.79187e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&!SLEEP) (power): written 2.2803e-12 W, rerun 2.28022e-12 W, error 8.14778e-17 W (+0.004 %), allowed 2.28022e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&SLEEP)/VPB (power): written 3.0342e-13 W, rerun 3.03487e-13 W, error -6.71338e-17 W (-0.022 %), allowed 3.03487e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&SLEEP)/VPWR (power): written 2.02782e-13 W, rerun 2.0281e-13 W, error -2.79426e-17 W (-0.014 %), allowed 2.0281e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&SLEEP)/VGND (current): written -2.78765e-13 A, rerun -2.78765e-13 A, error -1.43939e-19 A (-0.000 %), allowed 2.78765e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&SLEEP)/VNB (current): written -2.45956e-15 A, rerun -2.45956e-15 A, error 2.089e-24 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&SLEEP)/VPB (current): written 1.68567e-13 A, rerun 1.68604e-13 A, error -3.72966e-17 A (-0.022 %), allowed 1.68604e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage_current(!A&SLEEP)/VPWR (current): written 1.12657e-13 A, rerun 1.12672e-13 A, error -1.55237e-17 A (-0.014 %), allowed 1.12672e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/leakage(!A&SLEEP) (power): written 5.06201e-13 W, rerun 5.06297e-13 W, error -9.50765e-17 W (-0.019 %), allowed 5.06297e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(A)/rise_capacitance (capacitance): written 1.63635e-15 F, rerun 1.63634e-15 F, error 1.02624e-20 F (+0.001 %), allowed 1.63634e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(A)/fall_capacitance (capacitance): written 1.37631e-15 F, rerun 1.37632e-15 F, error -1.55966e-20 F (-0.001 %), allowed 1.37632e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(SLEEP)/rise_capacitance (capacitance): written 1.59884e-15 F, rerun 1.59885e-15 F, error -1.10562e-20 F (-0.001 %), allowed 1.59885e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(SLEEP)/fall_capacitance (capacitance): written 1.40537e-15 F, rerun 1.40536e-15 F, error 1.13293e-20 F (+0.001 %), allowed 1.40536e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_rise[0][0] (time): written 7.51139e-11 s, rerun 7.5125e-11 s, error -1.10641e-14 s (-0.015 %), allowed 7.5125e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/rise_transition[0][0] (time): written 4.65134e-11 s, rerun 4.65128e-11 s, error 6.45165e-16 s (+0.001 %), allowed 4.65128e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/timing_sense (timing_sense): written positive_unate, rerun positive_unate
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_fall[0][0] (time): written 9.82869e-11 s, rerun 9.83083e-11 s, error -2.13843e-14 s (-0.022 %), allowed 9.83083e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/fall_transition[0][0] (time): written 2.38426e-11 s, rerun 2.38346e-11 s, error 8.02879e-15 s (+0.034 %), allowed 2.38346e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_rise[3][3] (time): written 1.90566e-10 s, rerun 1.90565e-10 s, error 8.08306e-16 s (+0.000 %), allowed 1.90565e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/rise_transition[3][3] (time): written 1.49533e-10 s, rerun 1.49532e-10 s, error 8.60144e-16 s (+0.001 %), allowed 1.49532e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_fall[3][3] (time): written 1.78323e-10 s, rerun 1.78324e-10 s, error -1.53502e-15 s (-0.001 %), allowed 1.78324e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/fall_transition[3][3] (time): written 5.00044e-11 s, rerun 4.99957e-11 s, error 8.7387e-15 s (+0.017 %), allowed 4.99957e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_fall[8][6] (time): written 8.20085e-10 s, rerun 8.20087e-10 s, error -2.13014e-15 s (-0.000 %), allowed 8.20087e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/fall_transition[8][6] (time): written 3.86876e-10 s, rerun 3.86876e-10 s, error -1.50136e-16 s (-0.000 %), allowed 3.86876e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_rise[8][6] (time): written 1.25291e-09 s, rerun 1.25291e-09 s, error -9.27542e-16 s (-0.000 %), allowed 1.25291e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/rise_transition[8][6] (time): written 1.46529e-09 s, rerun 1.46529e-09 s, error -2.75344e-16 s (-0.000 %), allowed 1.46529e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_rise[1][5] (time): written 5.21518e-10 s, rerun 5.21516e-10 s, error 1.43366e-15 s (+0.000 %), allowed 5.21516e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/rise_transition[1][5] (time): written 6.47713e-10 s, rerun 6.47712e-10 s, error 2.18108e-16 s (+0.000 %), allowed 6.47712e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_fall[1][5] (time): written 2.38197e-10 s, rerun 2.38206e-10 s, error -8.96607e-15 s (-0.004 %), allowed 2.38206e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/fall_transition[1][5] (time): written 1.71763e-10 s, rerun 1.71761e-10 s, error 1.82395e-15 s (+0.001 %), allowed 1.71761e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_rise[6][1] (time): written 1.92495e-10 s, rerun 1.92491e-10 s, error 4.17766e-15 s (+0.002 %), allowed 1.92491e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/rise_transition[6][1] (time): written 6.43151e-11 s, rerun 6.42892e-11 s, error 2.59213e-14 s (+0.040 %), allowed 6.42892e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/cell_fall[6][1] (time): written 3.27702e-10 s, rerun 3.27726e-10 s, error -2.38069e-14 s (-0.007 %), allowed 3.27726e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(A)/fall_transition[6][1] (time): written 4.26132e-11 s, rerun 4.26137e-11 s, error -4.66871e-16 s (-0.001 %), allowed 4.26137e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_fall[0][0] (time): written 1.90053e-11 s, rerun 1.9024e-11 s, error -1.87181e-14 s (-0.098 %), allowed 1.9024e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/fall_transition[0][0] (time): written 1.48648e-11 s, rerun 1.48667e-11 s, error -1.88579e-15 s (-0.013 %), allowed 1.48667e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/timing_sense (timing_sense): written negative_unate, rerun negative_unate
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_rise[0][0] (time): written 5.94957e-11 s, rerun 5.95105e-11 s, error -1.47651e-14 s (-0.025 %), allowed 5.95105e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/rise_transition[0][0] (time): written 4.66084e-11 s, rerun 4.66086e-11 s, error -1.63255e-16 s (-0.000 %), allowed 4.66086e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_fall[4][3] (time): written 8.1105e-11 s, rerun 8.11073e-11 s, error -2.33055e-15 s (-0.003 %), allowed 8.11073e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/fall_transition[4][3] (time): written 5.31488e-11 s, rerun 5.31444e-11 s, error 4.3714e-15 s (+0.008 %), allowed 5.31444e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_rise[4][3] (time): written 1.76563e-10 s, rerun 1.76562e-10 s, error 2.07096e-16 s (+0.000 %), allowed 1.76562e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/rise_transition[4][3] (time): written 1.49686e-10 s, rerun 1.49685e-10 s, error 6.74281e-16 s (+0.000 %), allowed 1.49685e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_fall[10][6] (time): written 7.83023e-10 s, rerun 7.83022e-10 s, error 6.7872e-16 s (+0.000 %), allowed 7.83022e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/fall_transition[10][6] (time): written 6.02359e-10 s, rerun 6.02361e-10 s, error -1.82662e-15 s (-0.000 %), allowed 6.02361e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_rise[10][6] (time): written 1.61633e-09 s, rerun 1.61633e-09 s, error 8.15027e-16 s (+0.000 %), allowed 1.61633e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/rise_transition[10][6] (time): written 1.48775e-09 s, rerun 1.48775e-09 s, error -6.34158e-16 s (-0.000 %), allowed 1.48775e-11 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_fall[1][5] (time): written 1.38501e-10 s, rerun 1.38505e-10 s, error -3.72086e-15 s (-0.003 %), allowed 1.38505e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/fall_transition[1][5] (time): written 1.61222e-10 s, rerun 1.61221e-10 s, error 1.4618e-15 s (+0.001 %), allowed 1.61221e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_rise[1][5] (time): written 5.03223e-10 s, rerun 5.03225e-10 s, error -1.62826e-15 s (-0.000 %), allowed 5.03225e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/rise_transition[1][5] (time): written 6.47713e-10 s, rerun 6.47713e-10 s, error 2.03116e-16 s (+0.000 %), allowed 6.47713e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_fall[8][1] (time): written 9.44136e-11 s, rerun 9.44163e-11 s, error -2.70433e-15 s (-0.003 %), allowed 9.44163e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/fall_transition[8][1] (time): written 9.53556e-11 s, rerun 9.53511e-11 s, error 4.4637e-15 s (+0.005 %), allowed 9.53511e-13 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/cell_rise[8][1] (time): written 2.13527e-10 s, rerun 2.13535e-10 s, error -7.6268e-15 s (-0.004 %), allowed 2.13535e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/timing(SLEEP)/rise_transition[8][1] (time): written 1.29994e-10 s, rerun 1.29981e-10 s, error 1.32071e-14 s (+0.010 %), allowed 1.29981e-12 s
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&!SLEEP)/VPB (power): written 1.41767e-12 W, rerun 1.41765e-12 W, error 2.02963e-17 W (+0.001 %), allowed 1.41765e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&!SLEEP)/VPWR (power): written 8.33773e-13 W, rerun 8.33789e-13 W, error -1.67834e-17 W (-0.002 %), allowed 8.33789e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&!SLEEP)/VGND (current): written -1.24846e-12 A, rerun -1.24846e-12 A, error -6.245e-21 A (-0.000 %), allowed 1.24846e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&!SLEEP)/VNB (current): written -2.27557e-15 A, rerun -2.27557e-15 A, error 1.2134e-23 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&!SLEEP)/VPB (current): written 7.87592e-13 A, rerun 7.87581e-13 A, error 1.12757e-17 A (+0.001 %), allowed 7.87581e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&!SLEEP)/VPWR (current): written 4.63207e-13 A, rerun 4.63216e-13 A, error -9.3241e-18 A (-0.002 %), allowed 4.63216e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&!SLEEP) (power): written 2.25144e-12 W, rerun 2.25143e-12 W, error 3.51282e-18 W (+0.000 %), allowed 2.25143e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&SLEEP)/VPB (power): written 1.41818e-12 W, rerun 1.41815e-12 W, error 2.498e-17 W (+0.002 %), allowed 1.41815e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&SLEEP)/VPWR (power): written 8.37742e-14 W, rerun 8.37783e-14 W, error -4.09828e-18 W (-0.005 %), allowed 8.37783e-16 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&SLEEP)/VGND (current): written -8.32097e-13 A, rerun -8.32098e-13 A, error 8.4495e-19 A (+0.000 %), allowed 8.32098e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&SLEEP)/VNB (current): written -2.27557e-15 A, rerun -2.27557e-15 A, error 4.435e-24 A (+0.000 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&SLEEP)/VPB (current): written 7.87877e-13 A, rerun 7.87863e-13 A, error 1.38778e-17 A (+0.002 %), allowed 7.87863e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(!A&SLEEP)/VPWR (current): written 4.65412e-14 A, rerun 4.65435e-14 A, error -2.27682e-18 A (-0.005 %), allowed 4.65435e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(!A&SLEEP) (power): written 1.50195e-12 W, rerun 1.50193e-12 W, error 2.08817e-17 W (+0.001 %), allowed 1.50193e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(A&SLEEP)/VPB (power): written 4.71134e-12 W, rerun 4.71137e-12 W, error -2.34181e-17 W (-0.000 %), allowed 4.71137e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(A&SLEEP)/VPWR (power): written 6.72311e-13 W, rerun 6.72323e-13 W, error -1.16915e-17 W (-0.002 %), allowed 6.72323e-15 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&SLEEP)/VGND (current): written -2.99086e-12 A, rerun -2.99086e-12 A, error 2.81286e-19 A (+0.000 %), allowed 2.99086e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&SLEEP)/VNB (current): written -8.18465e-23 A, rerun -1.05322e-22 A, error 2.34758e-23 A (+22.289 %), allowed 1e-16 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&SLEEP)/VPB (current): written 2.61741e-12 A, rerun 2.61743e-12 A, error -1.301e-17 A (-0.000 %), allowed 2.61743e-14 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage_current(A&SLEEP)/VPWR (current): written 3.73506e-13 A, rerun 3.73513e-13 A, error -6.49529e-18 A (-0.002 %), allowed 3.73513e-15 A
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/leakage(A&SLEEP) (power): written 5.38366e-12 W, rerun 5.38369e-12 W, error -3.51103e-17 W (-0.001 %), allowed 5.38369e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(A)/fall_capacitance (capacitance): written 1.45464e-15 F, rerun 1.45465e-15 F, error -1.4683e-20 F (-0.001 %), allowed 1.45465e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(A)/rise_capacitance (capacitance): written 1.63545e-15 F, rerun 1.63545e-15 F, error -4.90715e-21 F (-0.000 %), allowed 1.63545e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(SLEEP)/rise_capacitance (capacitance): written 2.47294e-15 F, rerun 2.47297e-15 F, error -3.15527e-20 F (-0.001 %), allowed 2.47297e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(SLEEP)/fall_capacitance (capacitance): written 2.32775e-15 F, rerun 2.32768e-15 F, error 7.03755e-20 F (+0.003 %), allowed 2.32768e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/pin(A)/capacitance (capacitance): written 2.26503e-15 F, rerun 2.26499e-15 F, error 4.61148e-20 F (+0.002 %), allowed 2.26499e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/pin(A)/capacitance (capacitance): written 3.1425e-15 F, rerun 3.1423e-15 F, error 2.03885e-19 F (+0.006 %), allowed 3.1423e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(A)/capacitance (capacitance): written 1.75213e-15 F, rerun 1.75217e-15 F, error -3.75923e-20 F (-0.002 %), allowed 1.75217e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(SLEEP)/capacitance (capacitance): written 1.73194e-15 F, rerun 1.73195e-15 F, error -1.04557e-20 F (-0.001 %), allowed 1.73195e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(A)/capacitance (capacitance): written 1.50633e-15 F, rerun 1.50633e-15 F, error -2.66711e-21 F (-0.000 %), allowed 1.50633e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_inputiso1p_1)/pin(SLEEP)/capacitance (capacitance): written 1.5021e-15 F, rerun 1.5021e-15 F, error 1.36574e-22 F (+0.000 %), allowed 1.5021e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(A)/capacitance (capacitance): written 1.54504e-15 F, rerun 1.54505e-15 F, error -9.79506e-21 F (-0.001 %), allowed 1.54505e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(SLEEP)/capacitance (capacitance): written 2.40034e-15 F, rerun 2.40032e-15 F, error 1.94114e-20 F (+0.001 %), allowed 2.40032e-17 F
PASS cell(sky130_fd_sc_hd__lpflow_clkbufkapwr_1)/cell_leakage_power (power): written 1.00808e-12 W, rerun 1.00818e-12 W, error -1.04729e-16 W (-0.010 %), allowed 1.00818e-14 W
PASS cell(sky130_fd_sc_hd__lpflow_clkinvkapwr_1)/cell_leakage_power (power): written 1.51662e-12 W, rerun 1.51659e-12 W, error 2.91575e-17 W (+0.002 %), allowed 1.51659e-14 W
tolerance: max(1.000 %, floor 1e-13 s | 1e-18 F | 2e-16 W | 1e-16 A); 12 numeric entries where the floor is half the rerun value or more
GATE self_check: PASS (279 of 279 entries within tolerance)
```

## Gate g: OpenSTA report_power leakage per state against Wulk's per-state total

```
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 !A: OpenSTA 1.008070e-12 W, Wulk 1.008070e-12 W, difference +0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A: OpenSTA 1.008083e-12 W, Wulk 1.008083e-12 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 !A: OpenSTA 2.983687e-14 W, Wulk 2.983688e-14 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A: OpenSTA 3.003403e-12 W, Wulk 3.003403e-12 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1 SLEEP&!A: OpenSTA 6.977921e-12 W, Wulk 6.977921e-12 W, difference +0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_inputiso0p_1 SLEEP&A: OpenSTA 7.001233e-12 W, Wulk 7.001234e-12 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1 !A&!SLEEP: OpenSTA 2.280304e-12 W, Wulk 2.280304e-12 W, difference +0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_inputiso1p_1 !A&SLEEP: OpenSTA 5.062015e-13 W, Wulk 5.062015e-13 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 !A&!SLEEP: OpenSTA 2.251438e-12 W, Wulk 2.251438e-12 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 !A&SLEEP: OpenSTA 1.501952e-12 W, Wulk 1.501952e-12 W, difference -0.0000 %, allowed 0.1000 %
PASS sky130_fd_sc_hd__lpflow_isobufsrc_1 A&SLEEP: OpenSTA 5.383655e-12 W, Wulk 5.383655e-12 W, difference +0.0000 %, allowed 0.1000 %
GATE sta_leakage: PASS (11 of 11 states within 0.1 %, none below zero beyond 2e-16 W)
```

## Gate e: timed paths

### timed_path

Chain: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1 (the specification's timed_path.cells).
Side inputs held by set_case_analysis (SPICE: DC sources): none. Run folder /tmp/ci2.HS8z/wulk/build/ci-run/timed_path.

| input edge | STA ns | ngspice ns | error % |
|---|---|---|---|
| rise | 0.9251 | 0.9811 | -5.71 |
| fall | 0.8565 | 0.9035 | -5.20 |

```
PASS timed_path in rise -> out: sta 0.9251, spice 0.98109, error -5.707 % (-55.990 ps), limit 10.000 %
PASS timed_path in fall -> out: sta 0.8565, spice 0.903453, error -5.197 % (-46.953 ps), limit 10.000 %
worst path: timed_path in rise -> out: sta 0.9251, spice 0.98109, error -5.707 % (-55.990 ps), limit 10.000 %
GATE timed_path: PASS (2 of 2 paths within limit)
```

### timed_path_isolation

Chain: sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_isobufsrc_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_1 (the specification's timed_path_isolation.cells).
Side inputs held by set_case_analysis (SPICE: DC sources): u2/SLEEP = 0, u4/SLEEP = 0. Run folder /tmp/ci2.HS8z/wulk/build/ci-run/timed_path/timed_path_isolation.

| input edge | STA ns | ngspice ns | error % |
|---|---|---|---|
| rise | 0.8662 | 0.9089 | -4.70 |
| fall | 0.8986 | 0.9206 | -2.39 |

```
PASS timed_path_isolation in rise -> out: sta 0.8662, spice 0.908937, error -4.702 % (-42.737 ps), limit 10.000 %
PASS timed_path_isolation in fall -> out: sta 0.8986, spice 0.920602, error -2.390 % (-22.002 ps), limit 10.000 %
worst path: timed_path_isolation in rise -> out: sta 0.8662, spice 0.908937, error -4.702 % (-42.737 ps), limit 10.000 %
GATE timed_path: PASS (2 of 2 paths within limit)
```


## Parse time of the kit's Liberty

```
file: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
tool    seconds  verdict  note
wulk      0.362  PASS     428 cells (parse and read, in-process)
sta       0.409  PASS     428 cells, 0.357 s inside sta (without start-up)
yosys     0.290  PASS     428 cells
wall time of sta and yosys includes their start-up; logs in /tmp/ci2.HS8z/wulk/build/ci-run/parse_time
```

## Unmet rows from this run

- figure leakage sky130_fd_sc_hd__lpflow_inputiso0p_1 when "!SLEEP&!A" total: left out (leakage state sky130_fd_sc_hd__lpflow_inputiso0p_1 when "!SLEEP&!A"), gate leakage: leakage gate: ours 0.00228041 nW, kit 0.0064238 nW, error -0.004143 nW, bound 0.003 nW
- figure leakage sky130_fd_sc_hd__lpflow_inputiso0p_1 when "!SLEEP&A" total: left out (leakage state sky130_fd_sc_hd__lpflow_inputiso0p_1 when "!SLEEP&A"), gate leakage: leakage gate: ours 0.00961209 nW, kit 0.0011725 nW, error +0.008440 nW, bound 0.003 nW
- figure leakage sky130_fd_sc_hd__lpflow_inputiso1p_1 when "A&!SLEEP" total: left out (leakage state sky130_fd_sc_hd__lpflow_inputiso1p_1 when "A&!SLEEP"), gate leakage: leakage gate: ours 0.00483344 nW, kit 0.0011452 nW, error +0.003688 nW, bound 0.003 nW
- figure leakage sky130_fd_sc_hd__lpflow_inputiso1p_1 when "A&SLEEP" total: left out (leakage state sky130_fd_sc_hd__lpflow_inputiso1p_1 when "A&SLEEP"), gate leakage: leakage gate: ours 0.00469309 nW, kit 0.0003472 nW, error +0.004346 nW, bound 0.003 nW
- figure leakage sky130_fd_sc_hd__lpflow_isobufsrc_1 when "A&!SLEEP" total: left out (leakage state sky130_fd_sc_hd__lpflow_isobufsrc_1 when "A&!SLEEP"), gate leakage: leakage gate: ours 0.00491528 nW, kit 0.0015386 nW, error +0.003377 nW, bound 0.003 nW
- figure sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X cell_fall (plain): compared, not written (no library is written from plain netlists): kit median gate: median |err| 36.385 % (96.527 ps), worst -62.625 % at (index_1 1.5, index_2 0.0005), worst -266.450 ps at (index_1 1.5, index_2 0.169383), 49 entries, limit 25.000 %
- figure sky130_fd_sc_hd__lpflow_inputiso0p_1/SLEEP->X fall_transition (plain): compared, not written (no library is written from plain netlists): kit median gate: median |err| 28.042 % (17.291 ps), worst -44.386 % at (index_1 0.0531329, index_2 0.0005), worst -142.722 ps at (index_1 0.0230506, index_2 0.169383), 49 entries, limit 25.000 %
- figure sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP->X fall_transition (plain): compared, not written (no library is written from plain netlists): kit median gate: median |err| 25.511 % (20.246 ps), worst -39.009 % at (index_1 0.0531329, index_2 0.0005), worst -137.494 ps at (index_1 0.122474, index_2 0.164805), 49 entries, limit 25.000 %
