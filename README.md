# foldleak

foldleak characterises the static power of standard cells state by state and writes it as Liberty, for sky130_fd_sc_hd and sg13g2_stdcell side by side, with NLDM timing tables of the delay arcs of the cells that it writes. It also draws a datasheet of each cell and fits a static power model to the results.

## 1. Design

A run starts with `foldleak corners`, which reads the cell and temperature lists, and `foldleak stamp`, which records every corner. Each worker process then owns one libngspice session, one run folder and one kit, corner and cell. It loads the cell's deck once, sets every input state with `alter`, solves it with `op`, and sums V times I over every source of the deck, inputs included. `foldleak compare` sets the states at the kit's reference corners against the kit's own tables and decides which cells and corners are written, and make merges the cells' fragments into one library per kit and corner. The datasheets are drawn from the written results. A second worker, `foldleak time`, then characterises the timing arcs of every written cell in a session and deck of its own, and `foldleak timing-lib` merges its tables into the written libraries.

The method is described in the chapters below.

1. [Method](doc/1_method.md)
2. [Latches and flip-flops](doc/2_storage.md)
3. [Three-state cells](doc/3_three_state.md)
4. [Corners and cells](doc/4_corners.md)
5. [Kit comparison](doc/5_kit_comparison.md)
6. [Oracle and design-level checks](doc/6_checks.md)
7. [Datasheets](doc/7_datasheets.md)
8. [Static power model fit](doc/8_fit.md)
9. [Timing](doc/9_timing.md)

The findings of the design reviews are kept in the [Design review](doc/design_review.rst).

## 2. Set-up

The project needs ngspice 45 with its shared library (libngspice), Yosys with ABC, OpenSTA, Rust with cargo, GNU make, the process kits sky130A and ihp-sg13g2 under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on `signoff/pending`, and is not signed off.

    make
    make test

`make` writes every library under `build/lib/KIT/` and a datasheet of every cell under `build/datasheets/KIT/`. `make test` runs the unit tests, a rebuild of one changed corner in a copy of the tree, a run with an added temperature and with malformed cell and temperature lists in another copy, the oracle, the mapping, the extrapolation marks, the OpenSTA power and design checks, the fit, the committed reports and datasheets, and both `signoff run`s. `make help` lists the other targets. `LAUNCH` prefixes each worker, for example `make LAUNCH='srun -n1 -c1'`.

`make` times every written cell at every written corner. `make TIMING=sample` times only the sample of `kit.toml` `[timing]` (nand4_1, ebufn_2 and a latch at each kit's timing corner), as CI does, and `make leakage` writes the libraries without timing.

`make CELLS='dfrtp_1 a21oi_1'` characterises any cells of the kits' Liberty, with the mapping candidates, at every corner, and `make CELLS=all` every cell of both kits. Such a run is judged and written like the default one, and is never signed off (chapter 4.2).

`.ci/run` installs what the project uses, builds foldleak and runs `make leakage`, `make TIMING=sample` and `make TIMING=sample test` on a clean clone. Its timing stage took 490 s of wall time and 781 s of CPU on 2 cores (`taskset -c 0,1`), and the whole run 3274 s, in the clean-clone run of commit 87b330c. The same run's cargo build took 143 s, against 76 s in the clean-clone run of commit e806f79 with the same dependencies, so part of that time is the machine's. It takes its job count from every core that the run may use (`nproc` without `OMP_NUM_THREADS`, which `nproc` honours, so the count still follows `taskset`), prints it, and prints the CPU and wall time of each stage.

### 2.1 Whole library

`make CELLS=all` was run once on this machine in a copy of the tree, from an empty `build/`, with foldleak 0.1.0 and ngspice-45 on 6 cores (`taskset -c 2-7 make -j6 all CELLS=all`). It took 504 s of wall time and 2710 s of CPU. sky130_fd_sc_hd characterises 410 cells of its 428 and refuses 18 (decap, diode and bleeder cells without a function, and the six clock gates with a `statetable`), and sg13g2_stdcell characterises 74 of its 84 and refuses 10 (fill, decap and antenna cells, sighold with its `inout` pin, and the two clock gates). The outcome at each reference corner is given below.

| Kit             | Reference corner | Written by the comparison | Left out by its bound | Worker failed | Written after the design check |
|-----------------|------------------|---------------------------|-----------------------|---------------|--------------------------------|
| sky130_fd_sc_hd | tt_025C_1v80     | 128                       | 242                   | 40            | 0                              |
| sky130_fd_sc_hd | tt_100C_1v80     | 0                         | 381                   | 29            | 0                              |
| sky130_fd_sc_hd | ss_n40C_1v60     | 217                       | 125                   | 68            | 0                              |
| sky130_fd_sc_hd | ff_n40C_1v95     | 0                         | 334                   | 76            | 0                              |
| sg13g2_stdcell  | typ_1p20V_25C    | 62                        | 9                     | 3             | 62                             |
| sg13g2_stdcell  | slow_1p08V_125C  | 62                        | 8                     | 4             | 62                             |
| sg13g2_stdcell  | fast_1p32V_m40C  | 60                        | 9                     | 5             | 60                             |

The comparison's per-kit median is 19.3% over 4536 written reference states on sky130 and 3.0% over 1420 on sg13g2. Both sky130 corners that the comparison writes then miss the design check (chapter 5.4), so the run writes no sky130 library, and every sg13g2 corner is written. A worker failed where an op still stepped after its started run or its re-solve missed the floor, where a stored value's move was stepped over or its settle took longer than a tenth of its hold, or where the method does not take the cell (an extra supply such as KAPWR, LOWLVPWR or VPWRIN, a flip-flop whose next state reads its own output, a tie cell with no input), and each reason is left in the cell's `failed.txt`. CI keeps the default list.

### 2.2 Timing cost

The cost of the timing worker was measured by running `foldleak time` once on every default combinational and three-state cell of both kits at its timing corner (sky130 tt_025C_1v80, sg13g2 typ_1p20V_25C), one process per cell, five at a time on cores 2 and 4 to 7, with the build of commit a9a2dc7 and an empty timing cache. The two ebufn_2 rows were measured again with the build of commit 2a859d3, in which a three-state output is loaded with the load index less its own capacitance (chapter 9.5), both cells at once on cores 6 and 7 of an otherwise idle machine. Their transients took two to three times as long as in the earlier rows, which loaded Z with the whole index, and where that time goes was not measured. Three runs of that build took 141.8 to 154.5 s of CPU for sg13g2 and 62.8 to 66.4 s for sky130, the other two alongside other jobs. sky130 cells are timed there although sky130 writes no library, because the worker does not need the verdict when it is run by hand. The figures are listed below. The kit's grid is the transients that choose the side states on the kit's index values, and the delay points are those of the written `cell_rise` and `cell_fall` tables after refinement.

| Kit             | Cell    | Arcs | Left out | Kit's grid | Transients | Delay points | CPU (s) | ms each |
|-----------------|---------|------|----------|------------|------------|--------------|---------|---------|
| sky130_fd_sc_hd | nand4_1 |    4 |        0 |        392 |       2101 |         1029 |    35.3 |   16.8 |
| sky130_fd_sc_hd | mux4_1  |    8 |        0 |       1344 |       2211 |           879 |   265.1 |  119.9 |
| sky130_fd_sc_hd | ebufn_2 |    2 |        1 |        245 |        598 |          284 |    64.9 |  108.5 |
| sky130_fd_sc_hd | buf_8   |    1 |        0 |         98 |        717 |          321 |    70.2 |   97.9 |
| sky130_fd_sc_hd | inv_1   |    1 |        0 |         98 |        904 |          436 |     5.6 |    6.2 |
| sky130_fd_sc_hd | nand2_1 |    2 |        0 |        196 |       1372 |          667 |    12.8 |    9.3 |
| sky130_fd_sc_hd | inv_2   |    1 |        0 |         98 |        855 |          413 |     8.5 |    9.9 |
| sky130_fd_sc_hd | inv_4   |    1 |        0 |         98 |        975 |          472 |    15.7 |   16.1 |
| sky130_fd_sc_hd | buf_1   |    1 |        0 |         98 |        253 |          127 |     4.0 |   16.0 |
| sky130_fd_sc_hd | buf_2   |    1 |        0 |         98 |        290 |          144 |     6.2 |   21.2 |
| sky130_fd_sc_hd | buf_4   |    1 |        0 |         98 |        294 |          144 |     9.6 |   32.6 |
| sky130_fd_sc_hd | nor2_1  |    2 |        0 |        196 |       1245 |          600 |    10.5 |    8.4 |
| sky130_fd_sc_hd | and2_1  |    2 |        0 |        196 |        544 |          270 |    12.6 |   23.1 |
| sky130_fd_sc_hd | or2_1   |    2 |        0 |        196 |        487 |          247 |    10.1 |   20.7 |
| sg13g2_stdcell  | nand4_1 |    4 |        0 |        392 |       2601 |         1183 |    87.9 |   33.8 |
| sg13g2_stdcell  | ebufn_2 |    2 |        1 |        196 |       1195 |          319 |   142.7 |  119.4 |
| sg13g2_stdcell  | buf_8   |    1 |        0 |         98 |        518 |          240 |    11.6 |   22.5 |
| sg13g2_stdcell  | inv_1   |    1 |        0 |         98 |       1118 |          483 |     9.4 |    8.4 |
| sg13g2_stdcell  | nand2_1 |    2 |        0 |        196 |       1617 |          716 |    25.9 |   16.0 |
| sg13g2_stdcell  | inv_2   |    1 |        0 |         98 |       1046 |          452 |     9.7 |    9.3 |
| sg13g2_stdcell  | inv_4   |    0 |        1 |          0 |        556 |            0 |     5.3 |    9.5 |
| sg13g2_stdcell  | buf_1   |    1 |        0 |         98 |        423 |          198 |     9.0 |   21.2 |
| sg13g2_stdcell  | buf_2   |    1 |        0 |         98 |        500 |          230 |    10.7 |   21.5 |
| sg13g2_stdcell  | buf_4   |    1 |        0 |         98 |        497 |          230 |    10.7 |   21.6 |
| sg13g2_stdcell  | nor2_1  |    2 |        0 |        196 |       1415 |          627 |    24.0 |   16.9 |
| sg13g2_stdcell  | and2_1  |    2 |        0 |        196 |        998 |          458 |    32.4 |   32.4 |
| sg13g2_stdcell  | or2_1   |    2 |        0 |        196 |        883 |          409 |    29.8 |   33.7 |
| sg13g2_stdcell  | dlhq_1  |    2 |        0 |        196 |        407 |          218 |   119.8 |  294.4 |
| sg13g2_stdcell  | dfrbpq_1 |    2 |        0 |        152 |        324 |          170 |   413.9 | 1277.5 |

Every combinational and three-state cell that sg13g2 writes was also timed at its three reference corners, in copies of the tree whose `kit.toml` `[timing]` listed them all at one corner each, with the builds of commits 488781e (typ_1p20V_25C) and c42fe5c (slow_1p08V_125C, fast_1p32V_m40C), and each library was judged by `signoff run signoff/sg13g2_stdcell.toml --only liberty,arcs,reference`. Liberty and reference passed at all three corners, with a median error against the kit's tables of 3.64 %, 3.15 % and 4.03 % over 10794, 9288 and 12216 entries. Arcs passed at typ_1p20V_25C (663 items) and fast_1p32V_m40C (663), and at slow_1p08V_125C missed one item of 663, an ebufn_2 enable transition. The errors of each cell are listed below as the median against the kit's tables of the corner (from signoff's `reference.CORNER.csv`) and the largest of signoff's arcs items against ngspice, both in percent. mux4_1 was not timed. These arcs are left out and listed: inv_4 A at all three corners, inv_2 A at slow_1p08V_125C (whose cell then has no arc), ebufn_2's enable at typ_1p20V_25C and its A arc at fast_1p32V_m40C, where a transient's operating point stepped gmin.

Those ebufn_2 figures loaded Z with the whole load index. ebufn_2 was timed again at each corner with the build of commit 2a859d3, alone in a copy of the tree, and judged the same way, and its row below is from those runs. Its reference medians are 1.76 % and 1.67 % at typ_1p20V_25C and slow_1p08V_125C. signoff's arcs check loads Z with the index alone, so it reads the A to Z tables against the delay of a load larger by Z's own capacitance. It passed the other ten ebufn_2 items, each reading the table fast by 0.8 % to 4.7 %, and missed two at each corner at light loads (-11.8 % and -12.9 % at 31.3 and 22.7 fF at typ_1p20V_25C, -11.6 % and -33.0 % at 8.4 fF at slow_1p08V_125C). `signoff/pending` lists them, as `tool:` rows at typ_1p20V_25C and in the row of slow_1p08V_125C. The enable arc is now left out by its own check at all three corners, and at fast_1p32V_m40C, with the A arc left out as before, the cell keeps only its disable arc, which signoff's reference check cannot compare, so it fails that corner.

| Cell    | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---------|---------------|-----------------|-----------------|
| nand4_1 | 3.71 / 1.63   | 3.41 / 0.62   | 3.82 / 0.97   |
| ebufn_2 | 1.76 / tool   | 1.67 / tool   | fails         |
| buf_8   | 6.08 / 0.51   | 5.89 / 0.55   | 5.85 / 0.67   |
| inv_1   | 5.63 / 1.31   | 5.08 / 0.72   | 6.16 / 1.28   |
| nand2_1 | 4.86 / 0.55   | 4.23 / 1.52   | 5.08 / 1.70   |
| inv_2   | 6.11 / 1.67   | left out      | 6.87 / 0.69   |
| buf_1   | 1.65 / 0.70   | 1.33 / 0.60   | 1.89 / 0.79   |
| buf_2   | 3.15 / 0.59   | 3.15 / 1.81   | 3.22 / 0.76   |
| buf_4   | 5.51 / 2.07   | 5.20 / 0.39   | 5.25 / 0.71   |
| nor2_1  | 4.75 / 1.50   | 4.28 / 0.95   | 4.84 / 1.59   |
| and2_1  | 1.68 / 0.59   | 1.26 / 2.89   | 1.89 / 0.73   |
| or2_1   | 1.54 / 0.76   | 1.19 / 0.60   | 1.77 / 1.91   |

`bench/time_nand4.sh` times the worker on nand4_1 against one `ngspice -b` process per final table point, with the models loaded each time (bench/README.md). On sg13g2 typ_1p20V_25C the worker was 2.0 times as fast, short of the target of 20, because sg13g2's models load in about 0.1 s a process. On sky130 tt_025C_1v80 it was 102 times as fast, where a process spends 3.5 s loading the models.

The latch and the flip-flop were timed later with the builds of their merge (commit 2aedd2b and the one before it), after the delay arcs of latches and flip-flops were added. Their transients are long because every edge follows the write of its stored value (chapter 9.7) at the step that the edge needs: 0.29 s for dlhq_1 and 1.28 s for dfrbpq_1. Both cells' arcs passed signoff's arcs check at typ_1p20V_25C in a copy of the tree whose sample held them, within 1.7 % of ngspice for dlhq_1 and 3.9 % for dfrbpq_1 (its clear arc against the slowest of signoff's side states), with the reference median of the corner at 2.90 %. CI times dlhq_1 and not dfrbpq_1. The clear and preset arcs have since taken side states with the clock active as well (review C11), and dfrbpq_1 was not judged by signoff again after that change.

sky130 mux4_1 was run the same way with the build of commit df9f9ae, in which a delay within the timestep check's resolution of the slowest counts as a tie (chapter 9.4), and its select arcs then took one side state a table. sg13g2 mux4_1 is left out of the table. Its select arcs have up to 16 side states a table edge (four conditional arcs and a non-unate default per select pin). In a run of that build at typ_1p20V_25C no side state of the non-unate S0 arc was the slowest at all five probe points, so each point took its own slowest, and the transition table, which follows the side state of each point's delay, jumped between neighbours (60.0 ps interpolated against 47.5 ps at 1.07 ns and 5.9 fF after four passes). The arc was left out, and the run was stopped after 62 minutes of CPU, before its S1 arcs. Refinement adds 4 to 11 times the kit's grid in transients. The sg13g2 inv_4 arc and the ebufn_2 enable (sg13g2) and disable (sky130) arcs miss their own bilinear check after four passes and are left out (doc/design_review.rst, section 16).

## 3. Repository

The source is laid out as listed below. No file under `src/worker/` imports `src/check/` or `src/study/`.

| Path             | Contents |
|------------------|----------|
| `src/spice/`     | FFI declarations and the libngspice session |
| `src/logic/`     | Liberty expressions, state enumeration and the sampling seed |
| `src/kit/`       | kit description, netlists, model sections, corners and stamps |
| `src/liberty/`   | reader, writer and library assembly |
| `src/worker/`    | characterisation, storage and three-state methods, results, worst and least states, weights, templates, cache |
| `src/timing/`    | timing worker: arcs, crossings, side states, grid refinement, timing groups and the merge into the libraries |
| `src/check/`     | oracle, kit comparison, OpenSTA power, design check |
| `src/study/`     | kit-table audit, extracted-netlist study, settle measurement, static power model fit |
| `src/datasheet/` | SVG and CSV datasheets |
| `kits/KIT/`      | `kit.toml`, `cells.toml` and the deck templates (`leakage.sp`, `timing.sp`, `oracle.sp`, `design.sp`, `device.sp`) |
| `bench/`         | the timing worker against one `ngspice -b` process per grid point |
| `designs/`, `synth/`, `sta/` | designs, Yosys scripts and OpenSTA Tcl of the mapping and design-level checks |
| `signoff/`       | sign-off configurations and the pending list |
| `tests/`         | integration tests, check scripts, cases and fault patches |

## 4. Outputs

The outputs of one run are listed below.

| Path | Contents |
|------|----------|
| `build/lib/KIT/foldleak_KIT__CORNER.lib` | the corner's library |
| `build/stamp/KIT/CORNER.stamp` | the corner's record and key |
| `build/run/KIT/CORNER/CELL/` | rendered deck, cell netlist, start-up file, `results.json` |
| `build/cache/worker/`, `build/cache/oracle/` | results keyed by SHA-256 of the deck and every file it includes, the simulator that runs it (the loaded libngspice or the `ngspice` program, ngspice's own start-up file and every code model or OSDI file that either start-up file loads), the kit's start-up file, options and commands, states, the qualified temperature range, the ngspice version and the build |
| `build/reports/oracle_KIT_CORNER.txt` | every written state against a batch op |
| `build/reports/settle_KIT_CORNER_CELL.txt`, `build/settle/` | settle time of every stored state against the oracle's `.nodeset` op, and its run folders |
| `build/compare/KIT.json` | the kit comparison's verdict: written cells per corner, pending rows with reasons |
| `build/reports/compare_KIT.txt` | the kit comparison's report: per-cell and pooled medians, histogram, left-out list |
| `build/reports/audit_KIT.txt` | the kit's slow and fast tables against its typical tables, and its inverters' input-high leakage against PMOS width |
| `build/reports/mapping_KIT_CORNER.txt` | Yosys `stat -liberty` of the mapped design, headed by the library comment's extrapolation sentence if it has one |
| `build/reports/fit_KIT.md`, `build/reports/fit_KIT.csv` | the static power model fit of chapter 8 |
| `build/fit/KIT/CORNER/` | the fit's decks, start-up files, logs and sweep outputs, one folder per reference device and one for the off stacks |
| `build/corners/KIT.toml`, `build/corners/corners.mk` | the cells of every corner, cells missing or refused, and corners added from `TEMPS`, written by `foldleak corners` for the worker and for make |
| `build/run/KIT/CORNER/CELL/timing.json`, `timing/` | the cell's timing tables, left-out arcs and cost, and the timing worker's rendered deck, netlist and start-up file |
| `build/cache/timing/` | timing results keyed like the worker's, with the timing option, thresholds, kit grids and arcs |
| `build/lib/KIT/timing_SCOPE.mk`, `timed.txt` | the timing workers of a scope for make, and the cells that `foldleak timing-lib` merged |
| `build/run/KIT/CORNER/CELL/failed.txt` | the reason of a worker that failed, in place of its results |
| `build/datasheets/KIT/CELL.svg`, `CELL.csv` | the cell's datasheet and its table |
| `build/design/KIT/CORNER/` | `designs/leakdemo.v` mapped onto the corner's library, Yosys log and `stat`, and the flattened deck, log and output of each vector under `op/` |
| `build/power/KIT/CORNER/` | the propagated probabilities of each set, and OpenSTA's `report_power` and log |
| `build/reports/power_KIT.txt` | OpenSTA's leakage against `foldleak power`, per instance and in total, at each set and written corner |
| `build/reports/design_KIT.txt` | the written state sum of the mapped design against its flattened op, at each vector and written corner, with every instance's state |
| `build/signoff/NAME/` | signoff's report and logs |
| `build/study/extracted/`, `build/study/extracted_sky130.json`, `build/reports/study_extracted_sky130.txt` | the extracted-netlist study of sky130: netlists, every state's power and source currents, and its text |
| `liberty/` | one committed sample library per kit, generated by `make` and copied by `make samples`, held to the rebuilt file by `[[rebuilt]]` |
| `datasheets/KIT/nand4_1.svg` | one committed sample datasheet per kit, generated by `make` and copied by `make samples`, held to the rebuilt sheet on its plotted values by `make test` |

## 5. Checks

Every check below runs in `make test` and fails the run when its bound is missed.

**Oracle.** `make oracle` solves every state of every written library again in a batch deck of the oracle's own, run by `ngspice -b`. Every written `leakage_power` value must lie within 5% or 0.1 fA times the supply, whichever is larger, and the written `cell_leakage_power` must lie within the same bound of the oracle's own mean. The storage node, its complement and the output of every stored state are read back and must lie within 10% of the supply from the rails that the state names (section 6.1). `tests/oracle_check.sh` runs the oracle on copies of a written library, and its one listed miss stands on `signoff/pending`.

**Kit comparison.** `foldleak compare` sets every state at the kit's reference corners against the kit's own table of that corner. The median error must be at most 50% for each cell at each reference corner, for each reference corner over its written cells and for the kit over its written reference states, and cells and corners that miss are left out by the rules of section 5.2. In the comparison run recorded in `reports/compare_KIT.txt` (foldleak 0.1.0 compare, ngspice-45), sg13g2 writes all six of its corners with every cell and sky130 writes no library.

**OpenSTA power.** `make power` sets OpenSTA's `report_power` leakage of `designs/leakdemo.v`, mapped onto each written library, against `foldleak power`, which reads each cell's `results.json` and never the library. They must agree within 1% per instance and in total, at three probability sets. The check cannot see `cell_leakage_power`, because the states of every default cell cover all of its probability, and the oracle judges the mean (section 6.3).

**Design check.** `foldleak assemble` holds every library to the design check before it is published, and leaves out a corner that misses it. The check sums the written state of every instance of the same design at three vectors and sets the sum against one `ngspice -b` op of the flattened netlist. The bound is 5% of the op, and 5% of the smallest instance's written state (section 6.4). `make design` repeats it on every written library and writes its report. `foldleak design --corner C --lib FILE` checks another library on the same mapped netlist, and `tests/design_check.sh` fails a copy with inv_1 written 1.5 times too high.

**Extrapolation marks.** Every output at a corner outside the models' qualified range of -40 to 125 C says that its values are an extrapolation of the models. `tests/extrapolation_check.sh` requires the mark on every sg13g2 output at typ_1p20V_150C and its absence at typ_1p20V_125C.

**Mapping.** Each written corner takes the smallest written drive of each mapping function of `kit.toml` (inverter, buffer, two-input gate and D flip-flop, chapter 5.2). `make mapping` maps `designs/mapdemo.v` onto every written library with Yosys and ABC (`synth/map.tcl`), using none of the candidates that the corner does not take, and `designs/mapflop.v` with `dfflibmap` where the corner writes a flip-flop. It fails when any cell of a design is left unmapped, and its report names the chosen cells and says where registers cannot be mapped. `tests/synth_check.sh` holds the script to its own cases.

**Fit.** `foldleak fit` fails unless the items with open figures are exactly the `foldleak:fit:KIT/ITEM` rows of `signoff/pending` (section 8.4).

**Committed reports and datasheets.** The `reports-check` stage fails while a report under `reports/` differs from its rebuilt copy. It reads every datasheet back against its records within 1.5 px of either axis and holds the two sample sheets under `datasheets/` to the rebuilt ones by the same bound (section 7.5).

**Timing.** signoff's liberty, arcs and reference checks judge every timing table (chapter 9.8). `tests/timing_check.sh` sets one written nand4_1 delay against a hand-written `ngspice -b` deck within 2 % or 1 ps, and one ebufn_2 A to Z delay, with Z loaded by the load index less its written capacitance, within 5 % or 2 ps, and `foldleak timing-lib` fails unless the left-out arcs are exactly the `foldleak:timing:` rows of `signoff/pending`.

**Sign-off.** `make signoff` runs `signoff run` on `signoff/sky130_fd_sc_hd.toml` and `signoff/sg13g2_stdcell.toml`. Its own checks (logic, liberty, arcs, rebuilt) judge the libraries against fresh ngspice runs of the same netlists and options, and each planted fault of the sg13g2 configuration must be caught, the leakage faults by the oracle and `timing_rise_fall_swap` by signoff's arcs check. With no sky130 library written, the sky130 run ends in SIGNOFF OPEN. The sg13g2 run ends in SIGNOFF OPEN as well, because its arcs check loads ebufn_2's Z with the load index alone and misses two light-load items (the `tool:` rows of `signoff/pending`).
