# Wulk

A C++17 Liberty toolkit for sign-off engineers: it parses, edits and writes Liberty, and re-measures
what it writes with its own ngspice runs on the sky130 kit, stating the measured error for every
cell, arc and corner. This first release characterises two KAPWR cells
(`sky130_fd_sc_hd__lpflow_clkbufkapwr_1`, `sky130_fd_sc_hd__lpflow_clkinvkapwr_1`) at `tt_025C_1v80`
from the kit's layout to a Liberty that OpenSTA and Yosys read; `docs/SPEC.md` is the specification.

## Two commands

On a fresh machine of this project's kind (Debian with ngspice, OpenSTA, Yosys, Magic, Netgen and the
sky130A kit in `$PDK_ROOT`, default `/opt/pdk`):

```sh
# Set-up and the main job: installs the build packages, builds, characterises the cells at tt and
# prints the report (run folder runs/main: Liberty, measurements.json, report.md, unmet.json).
bash .ci/setup && bash scripts/run.sh

# Set-up and the tests (what CI runs): unit tests, the main job as a fixture, every sign-off gate,
# the planted faults; then the report and the unmet list.
bash .ci/setup && bash scripts/test.sh
```

`.ci/run` is `.ci/setup` followed by `scripts/test.sh`, and prints its wall time. The test command
prints the ngspice run count and CPU time in the report, then the unmet list, then a closing line
`ctest: N passed, N failed`.

## Layout

| folder | what |
|---|---|
| `src/liberty/` | lexer, parser (syntax tree with file and line), typed model, reader, writer, compare |
| `src/spice/` | deck filling, ngspice runner, waveform reading, measurement |
| `src/char/` | kit header, leakage, NLDM, pin capacitance, direct and independent runs |
| `src/layout/` | Magic extraction, Netgen LVS and its verdict |
| `src/sta/` | OpenSTA and Yosys checks, SPEF writer, timed path, OpenSTA leakage |
| `src/check/` | the specification, gate verdicts, the unmet list |
| `src/flow/` | the main job: measuring, building the library, judging, the report |
| `templates/spice/`, `tcl/` | ngspice deck templates; Tcl for OpenSTA, Magic and Yosys |
| `spec/` | `spec.json` (limits every gate reads) and `unmet.json` (what is not built) |
| `samples/` | the committed sample Liberty, regenerated and compared by CI |
| `tests/unit/`, `tests/gates/`, `tests/cases/`, `tests/fixtures/`, `tests/faults/` | tests |

## Commands of `wulk`

`wulk run` (main job), `wulk check <gate>`, `wulk extract`, `wulk lvs`, `wulk char`, `wulk sta-check`,
`wulk yosys-check`, `wulk timed-path`, `wulk sta-leakage`, `wulk spef`, `wulk parse-time`,
`wulk liberty-roundtrip`, `wulk liberty-compare`, `wulk gate`, `wulk unmet`. `wulk` alone lists them.
