# Wulk specification, release one: the KAPWR cells, the isolation cells and the VDD fit

This is the one specification document. Its machine-readable twin is `spec/spec.json`; every gate
reads its limits from there, and the unit tests `SpecConsistency.*` compare the values in use with
the values written here. Figures below name the run that made them.

## 1. Scope

| item | value |
|---|---|
| cells | `sky130_fd_sc_hd__lpflow_clkbufkapwr_1` (X = A), `sky130_fd_sc_hd__lpflow_clkinvkapwr_1` (Y = !A), `sky130_fd_sc_hd__lpflow_inputiso0p_1` (X = !SLEEP&A), `sky130_fd_sc_hd__lpflow_inputiso1p_1` (X = A\|SLEEP), `sky130_fd_sc_hd__lpflow_isobufsrc_1` (X = A&!SLEEP) |
| corner | `tt_025C_1v80`: model section `tt`, 25 degC, 1.8 V |
| kit | `$PDK_ROOT/sky130A`, read in place; nothing of it is copied into the repository |
| kit Liberty (structure and reference values only) | `libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| schematic netlist ("plain") | `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` |
| layout | `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag`, extracted by Magic with parasitic resistance and capacitance, every device with the CDL's stress parameters ("extracted", section 2) |
| model sets compared | `libs.tech/combined/sky130.lib.spice` and `libs.tech/ngspice/sky130.lib.spice`, section `tt` |
| library written | `wulk_sky130_fd_sc_hd__tt_025C_1v80`, from the extracted netlists and one model set (section 4) |
| VDD sweep (section 10) | `ss_n40C` at 1.28, 1.44, 1.60 and 1.76 V (model section `ss`, -40 degC), each against its kit Liberty; library `wulk_sky130_fd_sc_hd__ss_n40C_1v50` at 1.50 V from the fit |

The two KAPWR cells draw their output stage from KAPWR (pg_type backup_power); VPWR is a port with no
device on it. The three isolation cells have no KAPWR: their supply is VPWR. No code names a cell or
a pin: each is read from the kit (the next cell of a family works by adding its name to `cells`). Every number in the written library comes from this project's ngspice runs, except the
structure read from the kit Liberty: units, thresholds, operating conditions, voltage_map, the
normalized_driver_waveform, table templates and breakpoints, pin directions, functions,
power_down_function, pg_pin types, related_power_pin / related_ground_pin and the attributes that say
what a cell or pin is (`is_isolation_cell`, `isolation_cell_data_pin`, `isolation_cell_enable_pin`
and their like for level shifters, switches and retention, copied as the kit writes them). The area is the abutment box of the kit's layout, read by Magic.

## 2. Thresholds, units and stimulus (read from the kit Liberty at run time)

- Extracted netlist (`src/layout/`): Magic extracts each cell three times from a copy of its layout
  in the run folder: devices only (`<cell>.lvs.spice`, for Netgen's LVS against the kit's schematic
  netlist), devices and capacitance (`<cell>.conly.spice`), and, once Netgen has matched the
  device-only netlist with the cell of the kit's CDL, devices, resistance and capacitance with
  `extresist` (`<cell>.rc-magic.spice`). The netlist characterised (`<cell>.pex.spice`) is the last
  one with three changes: the capacitance between each pair of nets scaled to the C-only
  extraction's and the couplings extresist drops put back (extresist spreads each net's whole
  capacitance, couplings included, onto its resistor nodes and keeps the couplings too: clkinvkapwr_1
  net Y 0.952 fF against 0.509 fF C-only); resistors below 10 ohm shorted (extresist writes some of
  0.02 ohm, and with them the leakage operating point's supply currents did not sum to zero, off by
  1.6e-14 A; shorted, they close within 2.6e-17 A, and no table entry moves by more than 0.038 %);
  and every device given the sa, sb and sd of the CDL device Netgen matched it with (in these cells
  0.265, 0.265, 0.28 um; without them BSIM4 leaves out its stress term: nfet w=0.42 Idsat 197.1 ->
  187.5 uA, pfet_01v8_hvt w=0.84 124.6 -> 143.0 uA). The written netlist is read back: a net or net
  pair whose capacitance differs from the C-only one by more than 1e-6 relative, a device without
  sa, sb or sd, one whose value differs from its CDL device's, or a device with no match is an
  error, never a default. A capacitance of the R+C netlist between two nets that the C-only one has
  none between is an error too, with one exception: a net with no substrate capacitance in the C-only
  extraction (a diffusion node between two series devices, whose junction belongs to the devices:
  inputiso1p_1's a_150_297# between its series pfets, inputiso0p_1's a_297_47# between its series
  nfets), where extresist put the net's whole capacitance on the substrate net that Magic's .ext
  file names. That capacitance must equal the sum of the net's couplings in the C-only netlist within
  1e-3 of the sum plus 1 aF for each coupling the C-only netlist writes as 0 (Magic's ext2spice
  writes a capacitance below 1 aF as 0: `cap "a_150_297#" "X" 0.496242` aF in the .ext file is
  `C24 X a_150_297# 0`); it is then removed, as the C-only extraction's zero. Measured: 7.76 aF
  against couplings of 6.80 aF written (7.75 aF in the .ext file) for a_150_297#, 13.02 against
  12.07 aF for a_297_47#, each with two couplings written as 0.
- input_threshold_pct_rise/fall 50, output_threshold_pct_rise/fall 50, slew_lower_threshold_pct
  20, slew_upper_threshold_pct 80, slew_derate_from_library 1.0.
- time_unit 1ns, capacitive_load_unit 1 pf, leakage_power_unit 1nW, current_unit 1mA.
- Input stimulus: the header's normalized_driver_waveform `ramp`, interpolated at each
  input_net_transition; load: a capacitor equal to total_output_net_capacitance.
- NLDM grid: each cell's own 7x7 breakpoints of the kit's tables, and in the tables the library
  writes (model set `model_set`, extracted netlists) the breakpoints that interpolation needs
  besides them, each table carrying its own index_1 and index_2.
- Breakpoints added (`refinement`, `src/char/BreakpointRefiner.*`): after the kit grid, each
  index_1 interval is run at its midpoint at every index_2 breakpoint, all in one ngspice session,
  and the midpoint becomes a breakpoint where the linear interpolation of any of cell_rise,
  cell_fall, rise_transition and fall_transition misses the run by more than half the
  unseen-points limit, max(2.5 %, 1 ps) (`refinement.miss_share_of_unseen_limit` 0.5: an unseen
  point lies off the grid in both axes, where the two axes' interpolation errors add); the halves
  of the intervals split are checked the same way in the next round; then index_2 likewise, at
  every index_1 breakpoint then held. The added rows and columns hold the runs' values.
  At most 6 breakpoints per axis (`refinement.max_added_per_axis`), counted, never timed. Why 6:
  with the count at 12 (run `/tmp/bk0`, the working tree of commit 2e96d5b with this change not
  yet committed; ngspice set, extracted netlists) the refinement stopped by itself after adding 2
  breakpoints to clkbufkapwr_1 (index_1) and 3 (index_1) and 4 (index_2) to clkinvkapwr_1, all
  in the first round; the greatest miss was 1.74 times the threshold and no half of a split
  interval missed. 6 lets each of an axis's six kit intervals be split once; the report says
  where the count stopped a refinement. The other model set and netlist kind are not refined:
  they are only compared with the kit's tables, and the kit-median gate compares every table at
  the kit's breakpoints only (picked by value); gate g's independent runs at kit grid points are
  found in the written tables by value.
- Unseen points (gate d, `unseen.intervals`, `unseen.fraction`): in each named kit interval, the
  point at 1/3 of the interval from its lower breakpoint in both axes, the last interval of each
  axis included. The
  refinement runs the points at k/2^n of an interval, never 1/3; and at every depth of splitting
  1/3 lies at 1/3 or 2/3 of its sub-interval, where a parabola's interpolation error is 8/9 of its
  greatest. With the count at 0 (the kit's grid alone, run `/tmp/bk1n`) one such point misses the
  limit: clkinvkapwr_1 cell_fall at (0.934 ns, 0.0153 pF), 5.65 % (17.9 ps).
- ngspice: `.temp 25`, gmin 1e-15 S (the default 1e-12 S adds pA of phantom current, more than these
  cells leak), abstol 1e-18 A for the leakage operating point, one thread per run, many points per
  session.
- Models: per run and model set, one deck trimmed from the kit's section (`spice::ModelDeck`): it
  follows the section's `.include` and `.lib` lines and keeps only the files that define the devices
  the cells' netlists instantiate (here `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`),
  the parameters those need and the section's options. The CTest cases `ModelDeckKit.*` run the same
  transient of each cell on the whole section and on the trimmed deck, for both model sets, and
  require equal results within 1e-6 relative (the difference was 0 in every vector). ngspice's own
  load time (its `rusage netloadtime`, an elapsed time): ngspice set 22.8-34.1 s whole, 0.13-0.22 s trimmed; combined set 7.0-9.6 s whole,
  0.11-0.15 s trimmed (those cases, run twice on a shared machine). A device with no definition in
  the section is an error naming the device, the netlist, the kit file and the section. The report
  splits each run's CPU into model loading (the CPU the ngspice process had used when its circuit
  and models were loaded, read from /proc by `scripts/ngspice_cpu.sh`, which every control deck runs
  with `shell sh` right after `source`) and simulation (the rest), in total and per kind of deck.
- Time of one arc-sweep point: two runs, one per input edge, each from the DC operating point with
  the input at the edge's starting value, the ramp from 0.1 ns, then settle_s = max(1 ns, 40 ns/pF x
  load) for the edge's measurement and its settling check (the output within 2 % of its rail). A
  point whose output has not switched or settled by then runs again in a session of its own with
  settle_s doubled, at most twice (counted; the report gives the count per arc). Each edge starts
  from its DC state and not from the end of the other edge: a node between series transistors that
  the other edge left cut off keeps its charge far longer than any settle time. isobufsrc_1's
  a_265_297#, between its two pull-up pfets, discharges through the upper one only to about its
  threshold after X falls; with the falling edge run 8 ns after the rising one (the arc sweep before
  this change) SLEEP->X cell_rise came out 2.4 % below the independent run from DC at the kit's
  smallest point (58.06 against 59.51 ps) and gate g missed there; run from DC it gives 59.50 ps
  (`wulk char`, run `/tmp/dc1`, extracted netlist).
  The largest step is min(1 ps, ramp / 20), lowered by steps of 0.1 % only where ngspice's fixed
  steps would end within 1 % of a step of a ramp corner: there ngspice-45 once took a step of 1e-22 s
  and aborted with "Timestep too small" (the kit's slowest ramp made 1.25 times slower).
- Arcs of multi-input cells (`src/char/BoolFunction.*`, `src/char/Nldm.*`): each input to the output
  is an arc. The other inputs are held at every set of values for which the output follows the
  related pin (the function's Boolean difference in it); each such side state is run on the kit's
  grid in a session of its own, the state with the greatest sum of cell_rise and cell_fall is written
  as the arc (and refined), and the report gives each other state's largest difference per table
  against it. The isolation cells have one side state per arc (A->X with SLEEP at the value that
  passes A; SLEEP->X with A at the value that lets SLEEP decide). The timing_sense follows from the
  function and is confirmed by the measured edges of every point and side state; a disagreement,
  or side states of one arc that give different senses, is an error.
- Leakage: every input state in one session; the `when` strings name the inputs in the order of
  their first appearance in the output's function (`!SLEEP&A` for `(!SLEEP&A)`, as the kit writes
  them), and a `when` of the kit is matched to ours by value, not by text.
- Table templates: a table with added breakpoints has another size than its kit template; each such
  size gets a template of its own, named after the kit's with the size appended (`del_1_7_7_8x7`),
  with the kit template's variables and that size's first table's breakpoints (ABC's Liberty reader
  stops on a table whose size is not its template's; gate b).
- Pin capacitance, per input edge, at the grid point `pin_capacitance.index_1`/`index_2` of the
  input's first arc, from the arc-sweep point's own waveforms: the charge the input source delivers
  into the pin between the input's crossings of that edge's slew thresholds (rise: slew_lower then
  slew_upper; fall: slew_upper then slew_lower), divided by the input's voltage change between them
  (here 60 % of 1.8 V): rise_capacitance from the rising input, fall_capacitance from the falling
  one. Over a whole edge and its settling the charge is the gate charge of the end state less that
  of the start state, the same on both edges, so it cannot tell them apart (it gave 3.381 / 3.382 fF
  on clkinvkapwr_1 and 2.330 / 2.330 fF on clkbufkapwr_1, rise / fall, run `/tmp/pc0` of commit
  2e96d5b). `capacitance` is the mean of the two, the convention of the kit's Liberty: in its
  tt_025C_1v80 file capacitance equals (rise_capacitance + fall_capacitance) / 2 within 1e-6 pF (one
  unit of the last written digit) on every input pin of the file (1311 pins in 416 cells), e.g.
  0.003017 against (0.003191 + 0.002842) / 2 pF on clkinvkapwr_1; none follows the larger of the two.
  Gate g judges all three against the independent runs (their own linear ramp and thresholds,
  ngspice's `meas ... when` for the window's ends and `meas ... integ` between them; `capacitance`
  against the mean of the two independent edges). Run `/tmp/r7` of section 4 (ngspice set,
  extracted netlists): 3.251 / 3.034 / 3.143 fF (rise / fall / capacitance) on clkinvkapwr_1 against
  the kit's 3.191 / 2.842 / 3.017, and 2.441 / 2.089 / 2.265 fF on clkbufkapwr_1 against 2.185 /
  2.010 / 2.097. No gate compares pin capacitance with the kit; the report prints the errors.

## 3. Sign-off gates and their limits

| gate | CTest case(s) | limit (spec key) |
|---|---|---|
| a. OpenSTA reads every written Liberty, SPEF, SDF with no Warning/Error | `sta_*`, `gate_a_*` | none may appear |
| b. Yosys maps a design with the library (ABC); the mapped netlist is proved equivalent to the design; OpenSTA reads it | `yosys_*`, `gate_b_*` | at least 3 cell classes; every class whose function an output bit of the design has is instantiated; only the library's cells, no assign; proof ends in SUCCESS; no warning |
| c. kit median per table | `gate_kit-median` | extracted 10 % (`limits.kit_median_extracted_pct`), the verdict; plain 25 % (`limits.kit_median_plain_pct`), each table beyond it listed (section 5); no wider bound |
| d. unseen points | `gate_unseen` | worst error <= max(5 %, 2 ps) (`limits.unseen_worst_pct`, `limits.unseen_worst_ps`) at every point, no wider bound |
| e. timed paths | `gate_e_timed_path*`, `timed_path_*`, `gate_e_spec_check*`, `gate_e_planted_stage_*` | 10 % (`limits.timed_path_pct`) on each path and input edge |
| f. leakage per state and pg_pin | `gate_leakage` | 0.003 nW absolute (`limits.leakage_abs_nW`, section 6) |
| g. entries against independent runs | `gate_self-check`, `gate_sta-leakage` | 1 % with floors 0.1 ps, 1e-18 F, 2e-16 W, 1e-16 A (section 6); OpenSTA leakage within 0.1 % |
| h. planted faults | `fault_*` | each must be caught by a value outside its tolerance |
| LVS | `lvs_*` | unique match, no property errors, port list equal to the schematic's |
| deck temperature | `gate_deck_temperature`, `deck_temperature_*` | every characterisation, unseen-point, independent and timed-path deck carries exactly one temperature, equal to the kit Liberty's nom_temperature (read by the check itself) |
| model deck | `ModelDeckKit.*` | the trimmed deck gives the whole section's transient within 1e-6 relative |
| sample library | `gate_sample_library` | the committed sample equals the regenerated library within 2 % per value (`limits.sample_rel`) |
| VDD fit (section 10) | `vdd_run`, `gate_vdd_*`, `vdd_*`, `fault_vdd_fit_inverted` | gate c at each sample voltage (10 %); the fit's constraints; unseen voltages max(5 %, 2 ps); gate g at 1.50 V; the timed path at 1.50 V (10 %); gates a and b and the sample on the 1.50 V library |

Gate b (`wulk yosys-check --liberty LIB --run DIR`; the design is `tests/cases/yosys/isolated_bus.v`,
a bus isolated from a switchable power domain, unless `--design` and `--top` name another). Before
Yosys runs, Wulk groups the Liberty's single-output combinational cells into cell classes as ABC's
`read_lib` does (the same truth table of the output's `function` over the input pins in the
Liberty's order; a cell with an ff, latch or statetable group, dont_use, three_state, an inout pin
or a second output is in none) and stops with an error (exit 1) naming the classes when there are
fewer than three, ABC's own minimum; it also fails the gate, naming file, line and table, on a
timing table whose index_1 or index_2 has another number of entries than that of the
lu_table_template it names, since ABC's Liberty reader stops on an assertion there
(`yosys_map_fail_table_shape`). Yosys then maps the design with `synth`, `abc -liberty` and
`stat -liberty` (`tcl/yosys/map_abc.ys.tpl`), and proves the mapped netlist, each cell's function
read from the same Liberty by `read_liberty` without `-lib`, equivalent to the design
(`tcl/yosys/prove_equiv.ys.tpl`: `miter -equiv`, `sat -verify -prove-asserts`; the gate needs
Yosys's SUCCESS line). The gate fails on a warning or error line of Yosys or ABC (but ABC's "The
network is combinational"), on an assign or a cell not in the Liberty left in the mapped netlist,
on a proof that finds differing outputs or ends without SUCCESS, on a cell class whose function (in some
order of its pins) is that of an output bit of the design, over the inputs the bit depends on, and
none of whose cells is instantiated, and on gate a failing on the Liberty and the mapped netlist. A
class that no output bit's function matches is not required: the buffer, since ABC puts no cell on
a plain wire and the design has no output that only passes an input on. A function of the design
that no class has is built by ABC from other classes and is no failure: the test Liberty without
an A&!SLEEP cell passes, with each such bit made of an inverter and the OR-type cell. ABC needs
more of a library than three classes: without a buffer it stops (`yosys_map_fail_no_buffer`), and
with none of AND2, NAND2, OR2 and NOR2 it warns, which fails the gate (`yosys_map_fail_no_or`, the
five cells without the OR-type one). `--mapped FILE` judges a netlist mapped elsewhere in place of
ABC's; each planted netlist of `tests/cases/yosys/` fails it (one cell's pins swapped: the proof;
OR built from other cells: the class check; an assign; a cell of another library).

The main job judges gates c, d, e, f and g (self-check and OpenSTA leakage) on the library before
it writes it, first with every arc and cell. An arc or cell that misses any of them is left out of
the written library and stands on the run's unmet list with the gate and its measured error; the
rest is built and judged again until every gate is met by what remains; a cell whose layout fails
LVS is left out likewise. A table or timing_sense miss leaves out its arc, a leakage miss (a state's
total against the kit, a pg_pin's share against its independent run, or a state's entry in gate g)
that state's `leakage_power` and `leakage_current` groups and the cell's `cell_leakage_power` (the
mean over every state), a pin capacitance miss the whole cell; a timed-path miss leaves out the cells
of its chain that no passing path times (section 7). `wulk run` then prints one
`MISS gate <gate>: ...` line per miss (a timed-path miss names its path) and ends with
`wulk run: FAIL: ...` and exit status 3 (exit 0: every gate met; exit 1: an error, and no Liberty of
an earlier run is left in the run folder). The CTest case `main_run` (`tests/gates/main_run.sh`)
passes on exit 0, and on exit 3 only when every miss is a leakage state's total against the kit's
value that the run's unmet.json lists (section 6): that comparison is not an accuracy gate, the
state stands on the unmet list with its error. Any other miss fails CI; the cases
`main_run_verdict_*` plant each kind.

A state's leakage below zero by more than the floor of gate g (2e-16 W, section 6) is never a
measurement: the characterisation stops with an error naming cell, state and value; gate f fails a
written total, or a sum of the written or independent split over pg_pins, below it; the OpenSTA
leakage gate fails such a value on either side.

## 4. Model set

Chosen again on the netlists of section 2 (R and C extracted, capacitance corrected to the C-only
totals, every device with the CDL's sa, sb and sd): both model sets were run on both netlists of
both cells in one run (`wulk run --run /tmp/r7 --jobs 8` from commit 1338e96). Median |relative
error| per table against the kit's tables, at the kit's breakpoints (%):

| table | combined, extracted | ngspice, extracted | combined, plain | ngspice, plain |
|---|---|---|---|---|
| clkbufkapwr_1 cell_rise | 12.41 | 3.99 | 14.20 | 18.86 |
| clkbufkapwr_1 cell_fall | 9.53 | 1.85 | 8.28 | 14.06 |
| clkbufkapwr_1 rise_transition | 11.39 | 2.65 | 14.31 | 4.19 |
| clkbufkapwr_1 fall_transition | 13.62 | 1.41 | 11.17 | 21.48 |
| clkinvkapwr_1 cell_rise | 4.78 | 1.33 | 10.60 | 4.71 |
| clkinvkapwr_1 cell_fall | 1.42 | 2.39 | 15.87 | 18.18 |
| clkinvkapwr_1 rise_transition | 11.48 | 1.72 | 10.44 | 5.45 |
| clkinvkapwr_1 fall_transition | 1.59 | 3.64 | 12.39 | 17.48 |

Leakage per state (pW), extracted netlists, against the kit's value (ours / kit in brackets):

| cell, state | combined | ngspice | kit |
|---|---|---|---|
| clkbufkapwr_1 !A | 2.788 (2.36) | 1.008 (0.85) | 1.181 |
| clkbufkapwr_1 A | 2.788 (2.36) | 1.008 (0.85) | 1.181 |
| clkinvkapwr_1 !A | 0.029 (0.12) | 0.030 (0.13) | 0.236 |
| clkinvkapwr_1 A | 5.494 (1.90) | 3.003 (1.04) | 2.899 |

On the extracted netlists, which the library uses, the ngspice set has every one of the 8 tables
within the 10 % limit (largest median 3.99 %), the combined set 4 of 8 (its hvt pfet drives less
than the kit's tables show: the rise tables and the buffer's fall_transition 11-14 %), and the ngspice
set's leakage is nearer the kit's in every state but the inverter's !A, where both sets stand at an
eighth of the kit's value. **The library uses the ngspice set** (`model_set`), for every cell and
table, as before. The plain netlists (the kit's .spice netlist, without sa, sb and sd and without
parasitics) stay within the plain limit of 25 % with both sets; reading the CDL there instead was
tried (run `/tmp/rc-cdl`, on the branch that built the extraction) and brought the ngspice set's
plain medians further from the kit (mean 15.6 % against 13.1 %), so the plain kind keeps the .spice
netlist. The models load in 22-34 s per ngspice session from the whole section against 7-10 s for
the combined set, and in 0.13-0.22 s against 0.11-0.15 s from the trimmed decks the main job writes
(section 2); the main job still runs both sets every time and prints both sets of figures in its
report.

## 5. Wider bounds

None. Every accuracy gate judges by the limits of section 3: kit median <= 10 % (extracted) and
<= 25 % (plain) per table, unseen points <= max(5 %, 2 ps) at every point. A table or point that
misses leaves its arc out of the library and stands on the run's unmet list with its error.

The library is written from the extracted netlists only; the plain netlists are characterised and
compared with the kit's tables beside them. Gate c's verdict is the extracted tables'; a plain table
beyond 25 % leaves nothing out (no plain table is written) and stands on the run's unmet list as a
figure with its error, and `wulk check kit-median` fails when such a table is not listed. Three
plain tables of the isolation cells lie beyond 25 % (figures of docs/REPORT.md; in the run
`/tmp/lib7c` of the working tree after commit b1edeee, ngspice set: inputiso0p_1 SLEEP->X
cell_fall 36.4 % and fall_transition 28.0 %, inputiso1p_1 SLEEP->X fall_transition 25.5 %), all
on SLEEP->X, which passes through three stages (an inverter, a NAND-type stage and the output
inverter). Cause, measured with `wulk char` on inputiso0p_1 (run `/tmp/lvsk`): Magic's device-only
extraction, which adds the diffusion areas and perimeters that the kit's .spice netlist leaves out,
still gives cell_fall 30.0 % and fall_transition 23.7 %; the full R+C extraction of the same
layout gives 3.6 % and 3.7 %. The wiring capacitance of the internal nodes, which no schematic
netlist carries, makes the difference. The plain limit is not changed. A wider
bound, if one is ever needed, is written in `wider_bounds` with its class in machine form
(`applies_to`: the cells and the netlist kind) and its measured reason before the run that it
judges; the gates enforce it on that class only (`check::ClassBound`).

Release one's first CI runs judged under two wider bounds, both set after the runs that showed the
misses: kit median 20 % for the extracted tables of both cells (three fall tables at 10.9-13.7 %
with the ngspice set) and unseen points max(6 %, 2 ps) (one point at 5.49 %). Both causes are now
removed: the fall tables missed because the extracted netlists lacked the kit's device stress
parameters and the wire resistance (section 2; the largest median is now 3.99 %), and the point
missed because the kit's 7x7 grid is too coarse in its last input_net_transition interval for
bilinear interpolation (Wulk now adds breakpoints there, section 2). That wider bound is gone for
both.

## 6. Leakage bound and the floors of gate g

One absolute bound for the class (both cells, every state): 0.003 nW (3 pW). Measured reason (run
`/tmp/r7` of section 4, on the netlists with stress parameters and R and C): the kit's two model sets
differ by up to 2.49 pW per state on the same extracted netlist (clkinvkapwr_1, state A: 5.494
against 3.003 pW; clkbufkapwr_1 1.78 pW); the bound is that spread rounded up to one significant
figure, as the 5 pW before it was (4.02 pW on the C-only netlists without stress parameters, run
`/tmp/r2`). Written here before the CI run that judges it. The report prints ours / kit per state
beside the absolute error: the inverter's !A state stands at 0.13 of the kit's value (0.030 against
0.236 pW), inside the bound by its absolute error (0.21 pW).

Floors of gate g for leakage: 1e-16 A for a pg_pin current and 2e-16 W for a pg_pin power (1e-16 A
at 1.8 V, rounded up). Measured reason: in the leakage operating points the sum of the source
currents of one cell copy closes to within 0.075 fA (KCL closure, gmin/abstol study of the
characterisation, runs/spice/gmin), so currents below about 0.1 fA are within the solver's
tolerance. Set after run `/tmp/r3` showed a 0.028 fA difference (1.2 %) on a 2.3 fA VPB current
between the multi-state and the single-state decks.

Isolation cells against the kit's per-state totals. With the bound kept at 3 pW, five states of the
isolation cells lie beyond it (figures of docs/REPORT.md; in the run `/tmp/lib5c` of the working
tree before commit d68ba0b, ngspice set, extracted netlists: inputiso0p_1 A&!SLEEP 9.61 against
1.17 pW and !A&!SLEEP 2.28 against 6.42 pW, inputiso1p_1 A&!SLEEP 4.83 against 1.15 and A&SLEEP 4.69
against 0.35, isobufsrc_1 A&!SLEEP 4.92 against 1.54 pW). They are left out and listed. Cause,
measured (ngspice `show m : igidl igisl` at the operating point of each state, plain netlists,
`/tmp/leak`): in every state about 90 % of our total is gate-induced drain (or source) leakage of
pfet_01v8_hvt devices held off with 1.8 V across gate and drain (inputiso0p_1 A&!SLEEP: 9.16 of
9.54 pW, 2.54 pA in each of two 0.42 um pfets into VPB); the kit's per-state values do not follow
those states (its lowest state is where ours is highest), and the rest of our total (0.1-0.4 pW)
does not reach the kit's either. Neither model set of `libs.tech` comes near the kit there (the
combined set gives 8.45 pW in that state); what the kit's tables were made with is not known here.
The bound is not changed after the run that showed these misses.

Wires in the leakage operating point. The leakage deck shorts every resistor between two pieces of
one net (Magic's extresist names them `net`, `net.tK`, `net.nK`; `shortNetResistors` in
`src/char/Leakage.cc`) and keeps resistors between nets. At ss, -40 degC the operating point of the
extracted isobufsrc_1 did not converge with them (gmin stepping, source stepping and ngspice's
transient op all failed at gmin 1e-15 S, run `/tmp/ss128`): its node a_265_297#, between two series
pfets, is split in two by a 41 ohm resistor (0.024 S) while its only other path is about 1e-15 S of
off-device leakage and gmin, which a double holds to two or three digits next to 0.024. Shorted
(at DC a wire carries pA, at most 2677 ohm here: below 1e-8 V), the five cells' decks converged at
1.28, 1.50 and 1.76 V and gmin 1e-15 to 1e-18 S on extracted and plain netlists with no stepping;
the tt values moved by at most 1.2e-16 W per state, inside gate g's floors. At ss, -40 degC the
source currents of one copy close within 1.6e-16 A (plain netlists, which keep their deck, 1.3e-16 A),
a little above the 1e-16 A seen at tt. The independent leakage deck keeps the wires.

Leakage encoding. Per state, one `leakage_power` group without `related_pg_pin` holds the state's
total (sum over pg_pins of -V*I), and one `leakage_current` group holds the split, one
`pg_current(<pin>)` per pg_pin in current_unit (positive into the cell). OpenSTA 3.1 drops a
`leakage_power` group whose `related_pg_pin` is not a primary_power pin (KAPWR is backup_power, VPB
nwell), so per-pin `leakage_power` groups would lose those shares in `report_power`; with this
encoding `report_power` gives the state's total (gate `gate_sta-leakage`). `cell_leakage_power` is the
mean over the states, each state taken as equally likely ("A Comparative Analysis of Gate Leakage and
Performance of High-K Nanoscale CMOS Logic Gates", Section 4.1, the average over input states).

## 7. Timed paths, SDC, derates and corner-RC pair

Gate e times each path that `timed_paths` lists (`timed_path`, `timed_path_isolation`), each from
its own keys; the limit is the same for both.

| item | value (`timed_path.*`) |
|---|---|
| chain | buf, inv, buf, inv, buf, inv (six stages) |
| chain of a run of other cells | when the cells above are not all in the library, the main job builds a chain of six stages from the library's cells with one input, one output and a unate arc, in the library's order; the report and timed_path_used.json name it |
| input | `set_input_transition 0.1` ns, input delay 0 against a virtual clock of period 10 ns |
| output | `set_load 0.01` pF, output delay 0 |
| wire between stages | 1000 ohm and 0.01 pF, as a 3-segment RC ladder, written by Wulk as SPEF |
| derates | 1.0 early and late (`set_timing_derate`) |
| corner-RC pair | timing corner tt_025C_1v80 with the nominal wire RC above (one pair) |

The second path runs through isolation cells:

| item | value (`timed_path_isolation.*`) |
|---|---|
| chain | buf, inputiso0p, inv, isobufsrc, buf (five stages: clkbufkapwr_1, inputiso0p_1, clkinvkapwr_1, isobufsrc_1, clkbufkapwr_1) |
| path pins | A of every stage (`pins`); a path without `pins` takes a stage's only input pin, else its input with `isolation_cell_data_pin : true` |
| side inputs | SLEEP of inputiso0p and of isobufsrc held at 0 (`case_analysis`) |
| input, output, wire, derates, corner-RC pair | as the first path: 0.1 ns, 0.01 pF, 1000 ohm and 0.01 pF in 3 segments, 1.0, tt_025C_1v80 |
| when its cells are not all in the library | not timed: the report and the run's unmet list (a `gate` row `timed path timed_path_isolation`) name each stage whose cell or arc is missing; the main job prints `NOT JUDGED gate timed-path: ...`; no chain of other cells stands in for it |

A stage's side inputs (its input pins off the path) are held at the values that make its output
follow the path pin: the first values, counting up in binary in the cell's pin order, at which the
Boolean difference of the output's `function` in the path pin is 1 (A&!SLEEP and !SLEEP&A: SLEEP
= 0; A|SLEEP: SLEEP = 0; A&B: B = 1). Wulk derives them from the written Liberty's function, never
from these keys: in the Verilog each side input gets a port of its own held by `set_case_analysis`
in the SDC, in ngspice a DC source at the voltage of the pin's related_ground_pin (0) or
related_power_pin (1). Each cell keeps the supplies of its own pg_pins (a KAPWR cell on KAPWR and
VPWR, an isolation cell on VPWR). The `case_analysis` values above are what the run must have used:
check 6 compares them with the SDC.

OpenSTA's path delay with the written Liberty and SPEF is compared with ngspice on the same chain at
transistor level (extracted netlists, same RC, same ramp and load, same side-input values), for a
rising and a falling input; OpenSTA's path must run through the chain's path pins in order (a side
input left untied, or a path through one, fails the run). The first path of `timed_paths` is
timed on every run with a library (when its cells are not all in it, on a chain built as above); a
path that misses leaves out the cells of its chain that no passing path times, so an isolation
cell's miss does not take out the buffer and inverter that the first path times within the limit.
The tests `gate_e_spec_check` and `gate_e_spec_check_isolation` compare the SDC (derates, case
analysis), the cells and path pins, and the RC each run used with these values (and must fail
against a keys file with one value changed: `gate_e_spec_check_other_rc`,
`gate_e_spec_check_isolation_other_case`); `gate_e_planted_stage_slow` and `_fast` scale the delays
of one isolation cell in the written library so that the second path misses by just over 10 %
(+10.5 %, -10.5 %) while the first passes; `SpecConsistency.TimedPathSdcDeratesAndRcEqualTheDocument`
and `SpecConsistency.IsolationTimedPathEqualsTheDocument` compare the specification file with these
tables.

## 8. Planted faults (run on every CI run)

Each is a patch under `tests/faults/` applied to a copy (its first lines say it is a deliberate test
bug); each must be caught by a value outside its tolerance on the arc it touches:

1. `leakage_power_unit` off by 1000 (the header says 1pW while the values stay in nW): gate g.
2. cell_rise and cell_fall swapped on clkinvkapwr_1 A->Y (they differ there by more than the
   tolerance): gate g.
3. timing_sense written opposite: gate g.
4. One transistor's length doubled in a copy of the schematic netlist that the characterisation
   reads: caught against direct runs on the kit's own netlist (gate d), not against the kit's tables.
5. The `when` strings of two leakage states swapped on clkinvkapwr_1: gate g. (Gate f does not see
   it: by the figures of docs/REPORT.md the swapped values stay within its 3 pW bound of the kit's.)
6. The characterisation decks without `.temp` (ngspice's default 27 degC): gate g, through the
   independent leakage runs, which read the temperature from the kit Liberty themselves
   (`fault_char_decks_without_temp`); the deck temperature gate flags the decks too.
7. The output threshold read as 40 % instead of 50 % by the characterisation: gates d and g, whose
   runs read the thresholds themselves and measure with ngspice's `meas`
   (`fault_output_threshold_40_pct`).
8. One supply's term of the leakage sum with the wrong sign: the characterisation stops with the
   negative-leakage error (`fault_leakage_sign_flipped`).
9. The R+C netlist written without the capacitance correction (`capacitance_uncorrected.patch`,
   case `extract_rc_uncorrected`): the extraction's own per-net check refuses it.
10. The R+C netlist written without the CDL's stress parameters (`stress_unannotated.patch`, case
    `extract_rc_unannotated`): the extraction's own per-device check refuses it.
11. The `when` strings of two states of the four-state inputiso1p_1 swapped, `!A&!SLEEP` and
    `!A&SLEEP`, whose totals differ far beyond gate g's tolerance (`when_swapped_four_state.patch`,
    case `fault_when_swapped_four_state`): gate g.

12. The VDD fit read with the voltage axis reversed (`vdd_fit_inverted.patch`, case
    `fault_vdd_fit_inverted`; the copy rebuilds the 1.50 V library from the CI sweep's
    measurements): the unseen-voltage gate at 1.36 and 1.68 V.

Cases 1-4, 6-7 and 11 pass only when the patched copy's `wulk run` ends with exit 3 and a `MISS gate`
line of the named gate on the arc or cell the fault touches; case 8 when it ends with exit 1 and the
error; cases 9 and 10 when the patched copy's extraction stops with the check's error.

## 9. The independent path and what it shares with the main path

Gates d and g judge the written library against runs of their own (`src/char/IndependentSetup.*`,
`src/char/IndependentCheck.*`, `templates/spice/indep_*.sp`): a setup that reads temperature
(default operating_conditions and nom_temperature, which must agree), thresholds, slew_derate and
the pg_pin voltages from the kit Liberty with its own code; a linear full-swing ramp of its own;
its own decks, number formatting, stop times and step limits; and ngspice's `meas` instead of
Wulk's edge measurement. Gate e's ngspice side measures each pin's arrival with `meas` too. What
they share with the main path: the simulator, the model deck, the section, gmin and abstol (by
design, the same simulator); the Liberty parser; the cell netlists (CellNetlist); BoolFunction for
side inputs and unateness (the independent runs take the first side state that sensitises an arc,
which is the written one for every arc built here, each having one; an arc with several would be
judged against that first state only); DeckTemplate and NgspiceRunner; and the grid points, which come from the
kit's breakpoints. At the VDD sweep's unseen voltages the independent runs read their setup from the
1.44 V kit file and are given, by the sweep, the voltage (every supply above 0 V) and the settle
scale; the unseen points and the pin-capacitance point come from that file's grid, as on tt.

## 10. The VDD fit and the library at 1.50 V (`vdd_fit`, `wulk vdd`)

`wulk vdd` (`src/flow/VddSweep.*`, `src/flow/VddBuild.*`, `src/fit/VddFit.*`,
`src/cli/VddCommand.cc`) characterises the cells of `cells` at the sample voltages of one corner
family of the kit, fits each table point's delay and transition against VDD, and writes the library
at a VDD the kit does not ship. Its keys:

| item | value |
|---|---|
| corner family | `ss_n40C`: model section `ss`, -40 degC |
| sample voltages (`samples`) | 1.28, 1.44, 1.60, 1.76 V, each read from its kit Liberty `libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib` (and `_1v44`, `_1v60`, `_1v76`) |
| settle scale and largest step (`settle_scale`, `max_step_s`) | 1.28 V: 3, 4 ps; 1.44 V: 2, 3 ps; 1.60 V: 2, 2 ps; 1.76 V: 1.5, 2 ps; target 1.50 V: 2, 3 ps |
| common grid (`grid_sample_V`, `refine_at_V`) | per cell and arc, the kit grid at 1.44 V with every breakpoint that its refinement at 1.76 V adds |
| forms compared (`forms`) | exponential, inverse_overdrive, alpha_power |
| target (`target`, `library_name`) | 1.50 V, corner `ss_n40C_1v50`, library `wulk_sky130_fd_sc_hd__ss_n40C_1v50` |
| unseen voltages (`unseen_voltages`) | 1.36, 1.50, 1.68 V (no kit corner); settle scale of the independent runs 5, 4, 3 |
| unseen intervals (`unseen_intervals`) | (0, 0), (2, 2), (5, 5), (0, 5), (5, 0) of the 1.44 V kit grid, at `unseen.fraction` (1/3) of each in both axes |
| timed path at the target (`timed_path`) | the first path of section 7, `timed_path`, with the SDC, derates and wire RC of section 7 |

The model set is `model_set` (ngspice), the netlists the extracted ones (section 2), every limit
that of section 3. Each sample corner's header (units, thresholds, temperature, operating
conditions, voltage_map, driver waveform, the cells' pins, functions and arcs) is read from its kit
Liberty; the four must agree in everything but the voltages and grids, or the run stops naming the
two files. The target's header is the 1.44 V kit file's structure with the operating conditions
renamed `ss_n40C_1v50`, `nom_voltage` and every voltage_map entry above 0 V at 1.50 V.

Steps, one ngspice session per voltage, cell and arc (jobs run side by side):

1. Gate c at each sample voltage: every arc on that voltage's own kit grid, against that voltage's
   kit tables, extracted limit 10 %. A (voltage, arc) that misses is left out of that arc's fit and
   stands on the run's unmet list as a figure row with its error; an arc left with fewer sample
   voltages than the form's parameters, or with voltages the form cannot fit, is not fitted, not
   written, and stands on the list as a miss of gate `vdd-fit`.
2. The common grid: at 1.76 V the 1.44 V kit grid is run and refined as on tt (section 2,
   `refinement`); the 1.44 V kit grid with the breakpoints added there is each arc's common grid,
   and every sample voltage runs the points of it that it does not hold yet. Why 1.76 V: with the
   1.44 V grid refined alone (run `/tmp/vdd2`), one unseen point missed at 1.68 V, inputiso1p_1
   A->X fall_transition at (1.01 ns, 2.08 fF), 74.64 against 70.82 ps (+5.39 %): above 1.6 V that
   transition bends between the slews 0.63 and 1.77 ns (direct runs at 2.08 fF, 0.63 / 1.01 /
   1.77 ns: 69.8 / 70.8 / 85.8 ps at 1.68 V against 116.5 / 116.6 / 117.0 ps at 1.44 V), where the
   1.44 V refinement saw no need for a breakpoint; the 1.76 V refinement adds 1.20 ns there. The
   CI run of commit 2d6e268 refined at 1.28 V too: 1.28 V added three breakpoints that 1.76 V did
   not (clkinvkapwr_1: 0.325 ns and 8.05 fF; inputiso0p_1 A->X: 4.19 ns), at some 600 s of ngspice
   CPU of 2900. With those three rows and columns taken out of that run's common grids and the fit
   made again (`wulk vdd --measurements`), every unseen point still passed and the worst stayed at
   0.54 of the limit; the 1.28 V refinement is left out so that CI ends within its hour on 2 cores.
3. Settle times and steps: the settle rule of section 2 (max(1 ns, 40 ns/pF x load) after the ramp)
   is multiplied by `settle_scale`; a point not settled within 2 % of its rail runs again with it
   doubled, at most twice, as on tt. The scales are set so that few points need the retry: in the
   run `/tmp/vdd3` (scales 6, 4, 3, 2, waveforms kept) the time each point's output took to come
   within 2 % of its rail, over the rule's time, was above 3 at 96 of 1568 point edges of its nldm sessions at 1.28 V
   (at most 5.3), above 2 at 36 of 784 at 1.44 V (at most 3.1) and at 32 of 2022 at 1.60 V (at most
   2.1), and above 1.5 at 34 of 1568 at 1.76 V (at most 1.6): those run again, the rest run for a
   shorter time than with the scales of that run (half as long at 1.28 and 1.44 V). The largest
   step is min(`max_step_s`, ramp / 20). Measured effect (clkinvkapwr_1, extracted, 0.5 fF, the kit's
   three smallest slews above 20 ps): at 1.28 V 4 ps against 1 ps moves the delay by at most 0.12 %
   (0.08 ps) and the transition by 0.19 % (0.08 ps); at 1.76 V 2 ps against 1 ps by 0.02 % and 0.27 %
   (0.05 ps). The independent runs keep their own window rule (section 9) with their own scale.
4. Leakage per state and pg_pin and the pin capacitances of the target library are measured directly
   at 1.50 V (operating points, and the slew-window charge of section 2 at the pin-capacitance grid
   point of the 1.44 V kit grid), not fitted; the library's header comment says so. The leakage
   operating point shorts the resistors inside each net (`shortNetResistors`, section 6).
5. The fit: for every arc, table and point of the common grid, T(V) over the sample voltages kept by
   step 1 is fitted by each form with Eigen (variable projection: the nonlinear parameter by a fixed
   scan of 400 points and 100 golden-section steps, the two linear ones by QR least squares, the
   residual relative; `src/fit/VddFit.*`). Forms: exponential T = A exp(-V/beta) + T0 ("A
   Comparative Analysis of Gate Leakage and Performance of High-K Nanoscale CMOS Logic Gates",
   Section 6, Table 1), inverse_overdrive T = c0 + c1/(V - Vt), alpha_power T = a V/(V - Vt)^alpha.
   Leave-one-voltage-out on the interior samples (1.44 and 1.60 V; an end sample would need
   extrapolation) chooses the form, for all cells and tables alike: the most left-out points within
   max(5 %, 2 ps), then the fewest fits the form could not make, then the smallest worst point.
   Constraints, per point, an error with its location (the arc is not written) and never clamped:
   a delay's samples fall strictly as V rises, and its fit meets the form's signs (A > 0 and
   beta > 0; c1 > 0 and Vt below the lowest sample; a > 0, alpha > 0, Vt below the lowest sample and
   alpha V > V - Vt over the range); a transition's samples may level off or turn up slightly (a
   small load driven from a slow input ramp follows the ramp: clkinvkapwr_1 A->Y rise_transition at
   0.22 ns, 0.5 fF was 30.19 ps at 1.60 V and 30.64 ps at 1.76 V in `/tmp/vdd2`), so its fit needs
   only what keeps the form defined and positive (T > 0 at both ends; inverse_overdrive's pole
   outside the range; alpha_power's Vt below it and a > 0); every fit must meet its own samples
   within max(5 %, 2 ps). The report lists the transition points whose samples do not fall.
6. No extrapolation: a target or unseen voltage outside the samples' range, or fewer samples than a
   form's parameters, stops `wulk vdd` before anything runs, naming the range; nothing is written
   (`vdd_target_outside_range_refused`, `vdd_unseen_outside_range_refused`,
   `vdd_two_samples_refused`). A fit evaluated outside its own range (an arc whose end sample gate c
   left out) refuses likewise; at an unseen voltage outside an arc's range the arc is not judged
   there and stands on the list as a `gate` row, judged at the other unseen voltages.
7. Unseen voltages (gate `unseen-voltage`): the independent path (section 9; its setup read from the
   1.44 V kit file, every supply above 0 V moved to the voltage) runs each arc at 1.36, 1.50 and
   1.68 V at the unseen points of `unseen_intervals` on the 1.44 V kit grid (at `unseen.fraction`:
   off the grid in both axes, the last interval of each included; 5 of the 9 intervals of tt, for
   CI's hour on 2 cores: with all 9, the CI run of 2d6e268, every point passed, worst 0.54 of the
   limit) and at the pin-capacitance grid point (the fit alone, without interpolation). The fitted tables at that
   voltage, interpolated as a Liberty reader does, must lie within max(5 %, 2 ps) of every run
   (`limits.unseen_worst_pct`, `limits.unseen_worst_ps`, the judge of gate d); an arc that misses
   is left out. Gate g at 1.50 V: the written leakage (per state, per pg_pin, currents) and pin
   capacitances against the independent runs at 1.50 V, with section 6's tolerances.
8. The timed path at 1.50 V: gate e's first path on the written library and its SPEF against
   ngspice on the extracted netlists at 1.50 V, ss, -40 degC, 10 %.
9. Gates a and b, the round trip and the committed sample on the written library:
   `gate_vdd_a_sta_reads_library`, `gate_vdd_b_yosys_maps_with_library`, `vdd_library_roundtrip`,
   `gate_vdd_sample_library` (`samples/wulk_sky130_fd_sc_hd__ss_n40C_1v50.lib`).

The CTest fixture `vdd_run` (`tests/gates/vdd_run.sh`) passes on exit 0, and on exit 3 only when
every miss is the fit (gate `vdd-fit`) of an arc that lost sample voltages to gate c (too few left,
or ones the form cannot fit), listed in the run's unmet.json with its gate c rows; any other miss
fails CI (cases `vdd_run_verdict_*`).

Figures of the run `/tmp/vdd5` (`wulk vdd --run /tmp/vdd5 --jobs 8` with the keys above, from the
working tree of the commit that sets them; 449 ngspice runs, 2670 s of ngspice CPU, 6.6 min wall on
8 cores; the committed report docs/REPORT_VDD.md is a CI run's):

- Gate c at the sample voltages: 1.28 V 22 of 32 tables within 10 %, 1.44 V 31 of 32, 1.60 V and
  1.76 V 32 of 32. Every miss is of an isolation cell, and every one is ours faster than the kit's,
  by more the lower the voltage (median |error| at 1.28 / 1.44 / 1.60 / 1.76 V): inputiso0p_1 A->X
  cell_fall 19.9 / 10.4 / 8.2 / 6.6 %, inputiso0p_1 SLEEP->X cell_fall 16.5 / 8.3 / 5.0 / 4.7 %,
  inputiso1p_1 SLEEP->X cell_fall 10.7 / 5.2 / 2.5 / 1.1 %, isobufsrc_1 SLEEP->X rise_transition
  13.1 / 6.6 / 3.3 / 2.4 %. The combined model set is further off at 1.28 V (inputiso0p_1 A->X
  cell_fall 31.3 % against the ngspice set's 19.9 %, `wulk char --models combined`, run
  `/tmp/c128_combined`). A gap that grows as VDD approaches the thresholds points at the devices'
  threshold or body effect in the kit's characterisation differing from both model sets of
  `libs.tech`; what the kit's ss tables were made with is not known here, and this is not verified.
  The limit is not changed; the (voltage, table) rows stand on the run's unmet list.
- Leave-one-voltage-out (the 1.44 and 1.60 V samples left out one at a time; median / worst |error|,
  and the points within max(5 %, 2 ps) of all judged, the fits the form could not make counted as
  misses):

  | form | delays (cell_rise, cell_fall) | transitions (rise, fall) | within |
  |---|---|---|---|
  | exponential | 2.27 / 3.22 %, 1.51 / 3.21 % | 2.65 / 9.41 %, 1.69 / 4.30 % | 1458 of 1462 (99.7 %), 2 fits not made |
  | inverse_overdrive | 0.48 / 2.46 %, 0.24 / 2.33 % | 0.88 / 14.27 %, 0.45 / 9.90 % | 1426 of 1457 (97.9 %), 7 fits not made |
  | alpha_power | 0.23 / 2.51 %, 0.23 / 2.42 % | 0.37 / 13.43 %, 0.36 / 7.98 % | 1320 of 1400 (94.3 %), 64 fits not made |

  **The exponential form is used** for every cell and table: it keeps the most left-out points
  within the limit. inverse_overdrive and alpha_power follow the delays closer (medians 0.2-0.5 %
  against 1.5-2.3 %) but miss more transitions, and alpha_power cannot make 64 of the fits (its
  curve has no floor: a scan optimum on the bracket end, or alpha V > V - Vt broken), so they lose
  by the rule. An earlier study on the kit's own ss_n40C tables ranked inverse_overdrive first
  (99.6 % of left-out points within the limit against 97.7 %); on Wulk's runs the exponential ranks
  first (99.7 % against 97.9 %).
- Fit constraints: every delay point fell strictly; two transition points turn up slightly from
  1.60 to 1.76 V (clkinvkapwr_1 rise_transition 74.66 to 74.68 ps, isobufsrc_1 SLEEP->X 213.5 to
  213.7 ps). Two arcs are not fitted and not written: inputiso0p_1 A->X (gate c left it 1.60 and
  1.76 V only) and isobufsrc_1 SLEEP->X (1.44, 1.60, 1.76 V: at rise_transition[9][0] the three
  samples fall then turn up, 227.6, 213.5, 213.7 ps, which no exponential through three points
  makes).
- Unseen voltages: 48 points at 1.36 V (four arcs whose fit lost 1.28 V are not judged there), 144 at
  1.50 V, 144 at 1.68 V; worst clkinvkapwr_1 A->Y fall_transition at 1.68 V, (0.127 ns, 6.75 fF),
  +2.14 % (1.68 ps), 0.43 of the limit. Gate g at 1.50 V: 149 of 149 entries within tolerance.
- Timed path at 1.50 V: -8.35 % (rise), -8.53 % (fall), within 10 % (at tt -4.70 % and -2.39 %).
- The library: 5 cells, 6 of 8 arcs.

## 11. What is not built

The unmet list (`spec/unmet.json` plus the rows each run adds; printed by CI at the end) names every
cell, arc, corner, format and fault of the specification not built yet, and every figure not met.
