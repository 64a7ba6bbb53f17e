# Wulk

A C++17 Liberty toolkit for sign-off engineers: it parses, edits and writes Liberty, and re-measures
what it writes with its own ngspice runs on the sky130 kit, stating the measured error for every
cell, arc and corner. This first release characterises two KAPWR cells
(`sky130_fd_sc_hd__lpflow_clkbufkapwr_1`, `sky130_fd_sc_hd__lpflow_clkinvkapwr_1`) and three
isolation cells (`sky130_fd_sc_hd__lpflow_inputiso0p_1`, `sky130_fd_sc_hd__lpflow_inputiso1p_1`,
`sky130_fd_sc_hd__lpflow_isobufsrc_1`) at `tt_025C_1v80` from the kit's layout to a Liberty that
OpenSTA and Yosys read (Yosys maps with it through ABC); `docs/SPEC.md` is the specification.

## Two commands

On a fresh machine of this project's kind (Debian with ngspice, OpenSTA, Yosys, Magic, Netgen and the
sky130A kit in `$PDK_ROOT`, default `/opt/pdk`), from the top of the repository:

```sh
# Set-up and the main job: installs the build packages, builds the wulk command (not the tests),
# characterises the cells at tt (run folder runs/main: the Liberty, measurements.json, report.md,
# unmet.json), then runs the VDD sweep and writes the library at 1.50 V, ss, -40 degC (run folder
# runs/vdd: wulk_sky130_fd_sc_hd__ss_n40C_1v50.lib, vdd_measurements.json, vdd_report.md,
# vdd_plot.svg, unmet.json), and prints both reports and the unmet list.
bash .ci/setup && bash scripts/run.sh

# Set-up and the tests (what CI runs): builds everything, runs every CTest case (unit tests, the
# main job as a fixture, every sign-off gate, the planted faults), then prints the report and the
# unmet list.
bash .ci/setup && bash scripts/test.sh
```

`.ci/setup` runs `apt-get update` and `apt-get install` and so needs root. `.ci/run` is `.ci/setup`
followed by `scripts/test.sh`, and prints its wall time. The test command ends with a line
`ctest: N passed, N failed`.

### How long, and on how many cores

Both commands use every core unless `WULK_JOBS=N` says otherwise (`WULK_JOBS=2 bash scripts/run.sh`);
`wulk run --jobs N` does the same for one run. Each ngspice, Magic or Netgen process uses one thread.

- The main job (`scripts/run.sh`): building the wulk command takes about 6 CPU-minutes (about 3
  minutes on 2 cores). `wulk run` spends about 1000 s of ngspice CPU for the five cells and both
  model sets (run `/tmp/lib7d` of commit b1edeee's tree: 1012 s, 236 s wall on 8 cores; the CI run
  of docs/REPORT.md: 788 s on 2 cores), so expect 9 to 10 minutes on 2 cores and about 4 on 8.
  `wulk vdd` spends about 1700 s more on 2 cores (next section): about 25 minutes on 2 cores and 7
  on 8.
- The tests (`scripts/test.sh`): the CI run of docs/REPORT.md and docs/REPORT_VDD.md (commit
  686465b) took 2140 s on 2 cores with nothing else running, 777 CTest cases passed.

### Exit status of the main job

`wulk run` judges every gate (c, d, e, f, g) on the library before it writes it. An arc, leakage
state or cell that misses is left out of the written Liberty, printed as `MISS gate <gate>: ...` and
kept in `unmet.json` with its measured error; the run then ends with a line `wulk run: FAIL: ...`
and exit status 3. Exit 0 means every gate was met; exit 1 an error (nothing of an earlier run is
left in the run folder to pass for this one's result). On the default inputs the run ends with exit
3: five leakage states of the isolation cells lie beyond the 3 pW bound from the kit's per-state
values (docs/SPEC.md section 6 gives the measured cause); they are left out and listed. CI accepts
that kind of miss only (`tests/gates/main_run.sh`).

### The VDD fit and the library at 1.50 V (`wulk vdd`)

`build/wulk vdd --run DIR` characterises the cells at the kit's ss_n40C sample voltages (1.28, 1.44,
1.60 and 1.76 V, each against that corner's kit Liberty), fits every table point's delay and
transition against VDD (three forms compared by leave-one-voltage-out, the best used), and writes
`wulk_sky130_fd_sc_hd__ss_n40C_1v50.lib` with leakage and pin capacitance measured directly at
1.50 V. It checks the fit with direct runs at 1.36, 1.50 and 1.68 V off the grid and times a path at
1.50 V; docs/SPEC.md section 10 gives every rule. It refuses a voltage outside the samples' range.
It runs 449 ngspice runs: 1730 s of ngspice CPU on 2 cores with nothing else running (the CI run of commit 686465b, where it took 26 minutes beside the tt run; docs/REPORT_VDD.md is its report), and 2670 s of CPU, 6.6 minutes wall, with 8 running at once on 8 cores (run `/tmp/vdd5`). `--measurements DIR/vdd_measurements.json` rebuilds and judges without ngspice.
Exit status as `wulk run`: on the default inputs it ends with exit 3 when an arc lost sample
voltages to gate c and is left out (listed in unmet.json; `tests/gates/vdd_run.sh` accepts that
kind of miss only).

### Other cells, model sets and runs

- `build/wulk run --run DIR --cells C1,C2 --model-sets ngspice` characterises other cells of the
  kit's hd library or one model set only (defaults: the specification's `cells` and
  `model_sets_compared`; the library always uses the specification's `model_set`, which must be
  among those measured). A cell needs a layout and a schematic in the kit and a function and timing
  in the kit's Liberty. Gate e times every path of the specification's `timed_paths`: the first
  (buffers and inverters) uses its chain when all its cells are in the library and otherwise
  builds one from the library's one-input cells; the second (through the isolation cells, their
  SLEEP inputs held by case analysis) runs only when its cells and arcs are in the library, and
  otherwise stands on the unmet list as not judged. The report says which.
- `build/wulk run --measurements DIR/measurements.json --run DIR2` builds and judges again from an
  earlier run's measurements without characterising again.
- `build/wulk run --help` lists every option.

## Checking a run

`build/wulk check <gate> --run DIR` judges one gate on a run folder: `kit-median`, `unseen`,
`leakage`, `self-check`, `sta-leakage`, and `sample`. `wulk check sample` needs the run's Liberty
and measurements (`DIR/wulk_sky130_fd_sc_hd__tt_025C_1v80.lib`, `DIR/measurements.json`) and a
committed sample to compare with: `--sample samples/wulk_sky130_fd_sc_hd__tt_025C_1v80.lib`.
`build/wulk unmet --run DIR` prints the unmet list (spec/unmet.json and the run's rows).

## Layout

| folder | what |
|---|---|
| `src/liberty/` | lexer, parser (syntax tree with file and line), typed model, reader, writer, compare |
| `src/spice/` | deck filling, the trimmed model deck, ngspice runner, waveform reading, measurement |
| `src/char/` | kit header, leakage, NLDM, pin capacitance, the independent runs of gates d and g |
| `src/layout/` | Magic extraction, Netgen LVS and its verdict |
| `src/sta/` | OpenSTA and Yosys checks, SPEF writer, timed path, OpenSTA leakage |
| `src/check/` | the specification, gate verdicts, class bounds, the unmet list |
| `src/flow/` | the main job: measuring, building the library, judging it before writing, the report; the VDD sweep and its fit |
| `src/fit/` | the fit of delay and transition against VDD (Eigen) |
| `templates/spice/`, `tcl/` | ngspice deck templates; Tcl for OpenSTA, Magic and Yosys |
| `spec/` | `spec.json` (limits every gate reads) and `unmet.json` (what is not built) |
| `samples/` | the committed sample Liberty, regenerated and compared by CI |
| `tests/unit/`, `tests/models/`, `tests/gates/`, `tests/cases/`, `tests/fixtures/`, `tests/faults/` | tests |

## Commands of `wulk`

`wulk run` (main job), `wulk vdd` (VDD fit), `wulk check <gate>`, `wulk extract`, `wulk lvs`, `wulk char`, `wulk sta-check`,
`wulk yosys-check`, `wulk timed-path`, `wulk sta-leakage`, `wulk spef`, `wulk parse-time`,
`wulk liberty-roundtrip`, `wulk liberty-compare`, `wulk gate`, `wulk unmet`. `wulk` alone lists them.
`sta-check`, `yosys-check`, `timed-path` and `parse-time` write into the folder given with `--run`,
which they require.
