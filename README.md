# foldleak

foldleak characterises the static power of standard cells state by state and writes it as Liberty, for sky130_fd_sc_hd and sg13g2_stdcell side by side. Each worker process owns one libngspice session, one run folder and one kit, corner and cell. It loads the cell's deck once, sets every input state with `alter`, solves it with `op`, and sums V times I over every source of the deck, inputs included. Make merges the cells' fragments into one library per kit and corner.

## 1. Set-up

The project needs ngspice 45 with its shared library (libngspice), Yosys with ABC, OpenSTA, Rust with cargo, GNU make, the process kits sky130A and ihp-sg13g2 under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on `signoff/pending`, and is not signed off.

    make
    make test

`make` writes every library under `build/lib/KIT/` and a datasheet of every cell under `build/datasheets/KIT/`. `make test` runs the unit tests, a rebuild of one changed corner in a copy of the tree, a run with an added temperature and with malformed cell and temperature lists in another copy (section 5.1), the direct-op check of every written library, the Yosys mapping of `designs/mapdemo.v` onto every library, the extrapolation check of the sg13g2 outputs, the OpenSTA power check and the design check of every written library (section 4.1), the static power model fit of section 7, the check that every committed report equals its rebuilt copy, the check of every datasheet against its records and of the committed samples (section 6), and both `signoff run`s. `make help` lists the other targets. `LAUNCH` prefixes each worker, for example `make LAUNCH='srun -n1 -c1'`.

A corner's fragments depend on the corner's stamp, on `kits/KIT/kit.toml`, on `kits/KIT/cells.toml`, on `kits/KIT/leakage.sp` and on the foldleak binary. The stamp holds the corner's record from the locked limits and a SHA-256 key over that record, every file the corner's model section reads, the kit's start-up file and the OSDI files it loads. Make runs `foldleak stamp` for every corner on every run, and the stamp is rewritten only when its text changes, so a changed temperature of one corner rebuilds that corner alone. For the same reason `make -q` exits 1 and `make -n` lists every worker even on an up-to-date tree.

## 2. Outputs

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
| `build/reports/fit_KIT.md`, `build/reports/fit_KIT.csv` | the static power model fit of section 7 |
| `build/fit/KIT/CORNER/` | the fit's decks, start-up files, logs and sweep outputs, one folder per reference device and one for the off stacks |
| `build/corners/KIT.toml`, `build/corners/corners.mk` | corners and cells added from `TEMPS` and `CELLS`, written by `foldleak corners` for the worker and for make |
| `build/datasheets/KIT/CELL.svg`, `CELL.csv` | the cell's datasheet and its table |
| `build/design/KIT/CORNER/` | `designs/leakdemo.v` mapped onto the corner's library, Yosys log and `stat`, and the flattened deck, log and output of each vector under `op/` |
| `build/power/KIT/CORNER/` | the propagated probabilities of each set, and OpenSTA's `report_power` and log |
| `build/reports/power_KIT.txt` | OpenSTA's leakage against `foldleak power`, per instance and in total, at each set and written corner |
| `build/reports/design_KIT.txt` | the written state sum of the mapped design against its flattened op, at each vector and written corner, with every instance's state |
| `build/signoff/NAME/` | signoff's report and logs |
| `build/study/extracted/`, `build/study/extracted_sky130.json`, `build/reports/study_extracted_sky130.txt` | the extracted-netlist study of sky130: netlists, every state's power and source currents, and its text |
| `liberty/` | one committed sample library per kit, generated by `make` and copied by `make samples`, held to the rebuilt file by `[[rebuilt]]` |
| `datasheets/KIT/nand4_1.svg` | one committed sample datasheet per kit, generated by `make` and copied by `make samples`, held to the rebuilt sheet on its plotted values by `make test` |

## 3. Method

The states of a combinational cell are every input combination, in counting order with the first Liberty pin as the most significant bit, and a fixed-seed sample of 1024 for a cell with more than 10 inputs. Outputs are left open. The leakage of a state is the sum of V times I over the supplies, the wells and the input sources. `cell_leakage_power` is the mean over the states weighted by their probability with every pin at 0.5. Pin capacitance is charge over swing: the pin is ramped to the supply in 100 ps and back, with the other inputs low, and the integrated source current less its DC part is divided by the swing.

The solver options of each kit are given below.

| Kit | Options | Netlist |
|-----|---------|---------|
| sky130_fd_sc_hd | `gmin=1e-18 abstol=1e-18 vntol=1e-9 itl1=1000` | the kit's plain SPICE netlist |
| sg13g2_stdcell | `gmin=1e-18 abstol=1e-16 vntol=1e-9 itl1=1000` | the kit's plain SPICE netlist |

abstol is 1e-16 A on sg13g2 because a cold `op` of nand2_1 and nand4_1 at 125 C does not converge at 1e-18 A and falls into gmin stepping. After the pin-capacitance ramps, which run at abstol 1e-15 A, every state is solved again with the kit's abstol, gmin raised to 1e-17 S and a shunt of 1e17 ohm (`option rshunt`) from every node to ground, and must agree within 1% or 1 fA times the supply. The shunt is there because sg13g2's PSP models, loaded through OSDI, ignore gmin. `results.json` records the commands of the re-solve and every state's `power_resolve_w`. Any error, stepping or convergence message in ngspice's output fails the run, and so does the pseudo-transient operating point that ngspice 45 falls back on. A failed run writes nothing.

A three-state cell (one with a `three_state` output, ebufn_2 of both kits) has one state for each input combination that enables its driver and two for each that disables it, with the output held at 0 and at 1 by an ideal source. Enabled and disabled are read from the output's `three_state` expression in the kit's Liberty. A held state names the output in its `when` string, in the kit's pin order (`A&TE_B&!Z` on sky130, `!Z&A&TE_B` on sg13g2), and its holding source counts in the sum like every other source. ebufn_2 therefore has 6 states, and `cell_leakage_power` weighs each held state half as much as an enabled one. The disabled combinations are also solved with the output open. These floating values are kept in `results.json` under `floating` for the kit comparison and are never written. The capacitance of the output is measured with the driver off, by the same ramp on its holding source in the first state that holds it low, and written on the output pin.

The output is connected to a holding network in the one loaded deck, and `alter` sets its resistors for each state as listed below.

| Element | Between | Held state | Enabled state | Floating state |
|---------|---------|------------|---------------|----------------|
| `v_z` | `z_hold` and ground | the held level | the output's logic level | 0 V |
| `r_z` | `z_hold` and `z` | 1 ohm | 1e30 ohm | 1e30 ohm |
| `r_z_low` | `z_low` and `z` | 1e30 ohm | 1 ohm if the level is 0, else 1e30 ohm | 1e30 ohm |
| `r_z_high` | `z_high` and `z` | 1e30 ohm | 1 ohm if the level is 1, else 1e30 ohm | 1e30 ohm |

The start nodes `z_low` and `z_high` carry a `.nodeset` at 0 V and at the supply and nothing else. A connected start node therefore pulls the output to its logic level only while ngspice applies nodesets, in the first iterations of each `op`, and floats with it after that. This is needed because sg13g2 ebufn_2 enabled with A low at fast_1p32V_m40C falls into gmin stepping from ngspice's default start, and an `op` in the session does not start from the solution before it (an `op` with the output held, then released, still stepped). A floating output has no logic level, so it starts with both start nodes open, and it converged directly at every corner of both kits. `tests/three_state.rs` holds every open-output figure of the worker (enabled and floating states) to a batch deck with no holding element within the re-solve's bound, on sg13g2 at typ_1p20V_25C and sky130 at tt_025C_1v80. The largest shifts were 1.6e-16 W and 2.9e-16 W, against bounds of 1.2e-15 W and 1.8e-15 W.

Cells with a `statetable` group are refused with a message that names the missing method. Latches and flip-flops are described in section 3.1. Every unit written in a library (time, voltage, current, leakage power, capacitance) is read from the kit's Liberty header, and a header without one fails the run.

### 3.1 Latches and flip-flops

The states of a latch or flip-flop are read from the kit's `latch` (enable, data_in) or `ff` (clocked_on, next_state) group. They are every combination of the inputs and the stored value, named by the output whose function is the group's variable (Q), in counting order over the kit's pin order. A transparent latch holds its data, so its states do not name Q, because OpenSTA weighs D and Q as independent. A flip-flop holds either value at either clock level. The state counts are given below.

| Kit | Cell | Group | States | Storage node, complement | Hold |
|-----|------|-------|--------|--------------------------|------|
| sky130_fd_sc_hd | dlxtp_1 | latch | 6 | `a_560_47#`, `a_713_21#` | 10 ms |
| sky130_fd_sc_hd | sdfxtp_1 | ff | 32 | `a_1349_413#`, `a_1520_315#` (master `a_1092_183#`, `a_933_413#`) | 100 ms |
| sg13g2_stdcell | dlhq_1 | latch | 6 | `qint`, `qint_b` | 10 ms |

sg13g2_stdcell has no scan flip-flop without a reset, and its nearest cell (sdfrbpq_1) has one. A group with any attribute besides those four, such as clear or preset, is refused.

A fresh `op` settles a held loop the same way whatever was stored before, so each state is written inside the session by a transient with Gear integration. Every source starts at 0 V and rises to its level in 100 ps, because the operating point of a held loop can need gmin stepping (sky130 sdfxtp_1 at ff_n40C_1v95) while the powered-up cell solves directly. The inputs then follow a sequence derived from the group: a latch is opened with the value at its data and closed, a flip-flop is clocked with the value at its next state, and the data inputs move to the state's levels last. Each step is held 5 ns and each move takes 100 ps, and a move changes either the enable or clock pins or the others. The sequence is replayed on the group's logic before it is simulated, and every state's sequence is kept in `results.json`.

The currents are read at the end of the hold that follows the last move. The hold of each cell is kept in `kits/KIT/cells.toml` with the cell's storage nodes. It is ten times the slowest settle measured by `make settle`, rounded up to a decade. `foldleak settle` holds every state for 10 s and finds the time after which the power stays within the re-solve bound (1% or 1 fA times the supply) of the oracle's `.nodeset` op. The slowest settle of each cell over every corner is listed below, from `reports/settle_KIT.txt`.

| Kit | Cell | Slowest settle | Corner | Slowest at -40 C |
|-----|------|----------------|--------|------------------|
| sky130_fd_sc_hd | dlxtp_1 | 0.27 ms | tt_100C_1v80 | 0.16 ms (ss_n40C_1v60) |
| sky130_fd_sc_hd | sdfxtp_1 | 8.3 ms | ss_n40C_1v60 | 8.3 ms (ss_n40C_1v60) |
| sg13g2_stdcell | dlhq_1 | 0.16 ms | typ_1p20V_25C | 16 us (typ_1p20V_m40C) |

Note that -40 C is not the slowest corner of every cell. In those runs every state lay within 0.3% of the oracle's op at the cell's hold. The worker checks every run in the same way against the state's own end point, and fails a state that has not settled within a tenth of the hold. It also fails a state whose storage node or complement reads back more than 10% of the supply from the rail that the state names, and a transient that has no timepoint at the start or end of a move. The transient starts with a 100 ps step, because at 10 ps the first steps of sky130 dlxtp_1's !D&!GATE&!Q shrank to 50 fs and stopped on a timestep too small. Its step is capped at 100 ms, because ngspice drops a breakpoint within 1e-10 times the largest step of the current time, and a step free to grow to a 10 s hold stepped over the moves.

The pin ramps of section 3 run after the first state (every input low, Q low) has been written, and the storage node is read back before and after each ramp. The re-solve writes every state again by its own sequence. The `ff` or `latch` group is copied from the kit's Liberty as logic, with `clock : true` on the enable or clock pin and the output's function (`IQ`). No `when` string names the internal variable.

The worker's deck holds the kit's model section written out in place of `.lib FILE SECTION`, as the section's `.param` lines and its `.include` lines with absolute paths. A `.lib` line makes ngspice read the files of every section of the library, and a sky130 nand4_1 worker takes about 0.7 s with the written-out section against 8 s with `.lib`. The oracle keeps the `.lib` form, so a fault in the written-out lines shows as a difference between the two. `tests/inline_section.rs` solves every cell of each kit with both forms and requires every source current to be equal at 15 printed digits.

## 4. Checks

`foldleak oracle` renders its own deck from `kits/KIT/oracle.sp`, with one instance of the cell per state and its own sources, runs it with `ngspice -b`, and holds every written `leakage_power` value, read back through the reader, within 5% or 0.1 fA times the supply, whichever is larger. The written `cell_leakage_power` is held to the same bound against the mean of the oracle's own states with every pin at 0.5. The oracle keeps its own code for what the worker also computes: its input pins come from the subcircuit's ports and the pin directions of the kit's Liberty, its power sum is its own, and its deck keeps the model library's `.lib` line. Both decks fail on a subcircuit port that is neither a supply, a driven input nor an output. The oracle holds a three-state output with an ideal source at the state's level in each disabled state and leaves it open in each enabled state, with a `.nodeset` of the output to its logic level. Without the nodeset, sg13g2 ebufn_2 at fast_1p32V_m40C falls into gmin stepping in the oracle's deck too. The oracle enumerates the states of a latch or flip-flop from the kit's group in code of its own, and sets each stored state with `.nodeset` on the storage node and its complement in that state's instance. The master latch of sky130 sdfxtp_1 holds Q while the clock is high, so it is set as well in those states and only in those, because a nodeset against a master that follows its data sent the op into gmin stepping. `oracle --lib FILE` checks another library and writes `build/reports/oracle_KIT_CORNER__FILE.txt`, so that the corner's own report is never overwritten. signoff's own checks (logic, liberty, arcs, rebuilt) judge the libraries against fresh ngspice runs of the same netlists and options.

`foldleak compare --kit KIT` reads `results.json` of every cell of `kit.toml` at each of the kit's reference corners and the kit's own Liberty of the same corner (`tables` in `kit.toml`), which is read at run time and never copied. Both `when` strings are parsed into values of the inputs and the stored value (Q), so pin order and `&` or `*` play no part. Any other output term in the kit's string must agree with the output's function and is then dropped. Every kit state must match exactly one of our states, and groups of one state on different `related_pg_pin` are summed. The kits' tables leave a three-state output open, so such a cell is matched on its enabled states as written and on its floating states, and its held states are not compared. The error of a state is |ours - kit| / kit, and its median must be at most 50% for each cell at each reference corner, for each reference corner over its written cells and for the kit over its written reference states. The leave-out rules are listed below in the order they are applied.

1. A cell that misses at a reference corner is left out of that corner.
2. A reference corner whose remaining cells miss, or that has none left, is left out whole.
3. An unshipped corner writes a cell only when the cell is written at every reference corner that shares its process or its temperature. A corner that shares neither with any reference corner fails the comparison.
4. A corner whose written cells lack the inverter, the buffer or the two-input gate of `[mapping]` is left out whole, because ABC cannot map a design onto it.

Each left-out cell or corner is given as a pending row (`KIT:liberty:FULLCELL/CORNER/present` or `KIT:liberty:CORNER/present`) with its measured median error and the run that measured it. A kit with no written reference state has no per-kit figure, and its report says so. The command fails on any reading or matching error and on a per-kit median that misses, and it prints a histogram of log10(ours / kit) in tenth-decade bins over every compared state. The last reports of both kits are kept under `reports/`.

`foldleak audit --kit KIT` reads only the kit's own files (its Liberty files, its cell netlist and the files of its tt model section), so that a miss in the kit comparison can be traced to the table. Every `.lib` file in the folder of the kit's Liberty header is named by its operating conditions and `nom_*` attributes, and a file whose name does not end in its conditions fails. A CCS noise copy beside its plain twin is skipped. Each slow or fast table is set against every typical table at the same temperature for the cells of `kit.toml`, state by state on logic values, with output literals dropped. A kit with no such pair, such as sg13g2, whose typical tables are at 25 C only, is reported as such, and no tables are compared across temperatures. For every inverter (`inv_N`) of each typical table the report gives the leakage with the input high, the drawn PMOS width and the least-squares slope of log leakage against log width. The width is w times m over the p-channel devices. w is taken as the total over the fingers, as sg13g2's model wrapper uses it, and the netlist's lengths are scaled by any `.option scale` in the files of the kit's tt model section. The audit passes no judgement and fails only when it cannot run, for example on an unreadable file, a state that matches no state or two, or a netlist line it cannot read.

`foldleak study-extracted --jobs N` repeats the oracle's runs of the combinational sky130 cells on Magic-extracted netlists beside the kit's plain ones, at tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60 and ff_n40C_1v95. It first runs `signoff extract signoff/sky130_fd_sc_hd.toml CELLS -j 1 --out build/study/extract --to build/study/extracted` from the project root, then renders and runs one oracle deck per cell, corner and netlist with the kit's options. Its text gives the median ratio of extracted to plain power per cell and corner, and for the states that differ most, the change in every source's current and the source that carries it. Both netlists are also set against the kit's table of each reference corner through the kit comparison's own matching. For each cell and corner the text gives the median error and the median ratio to the kit of the plain netlist, of the written flow as `foldleak compare` finds it and of the extracted netlist, with the pooled medians of each corner. A state that the matching turns down, such as one at or below zero power, is listed with the reason and gives no figure. Every plain median ratio is held against the written flow's, and a difference of more than 5% is listed. The figures of the shared study *sky130 shipped leakage against the open models* (section 2) are set beside ours, and each counts as reproduced within 5%. The kit's tables and the written flow's records are read before the first run, and a missing one fails the study. A run with any line that the session rejects, stepping and the pseudo-transient operating point included, is listed as failed with its log and the kinds of trouble it printed. It has no value, and a corner that holds it is not pooled. `make study` makes the sky130 comparison first, then runs the study and copies its text to `reports/study_extracted_sky130.txt`. The libraries are written from the plain netlists. Latches, flip-flops and three-state cells are not studied, because the study's decks set no stored value and hold no output. The committed text was made when the kit's cells were nand4_1, buf_8, inv_1 and nand2_1, and it has not been run again since mux4_1 joined them.

The Liberty reader is a small hand parser, not the `liberty-db` crate (0.17.5), which was tried first on both kits' typical files and on a hand-written library. `liberty-db` read the units and leakage values of both kits correctly, but it read `value : zz` as 0 without an error, dropped a `leakage_power_unit` of `"1fW"` without an error, rewrote `when` and `function` strings into its own form, and raised the release build of the crate from 43 s to 3 min 51 s. The hand parser reads every Liberty file of both kits, fails on a malformed value with its line, and counts an unknown attribute as a warning.

### 4.1 Design-level checks

Two checks judge the written libraries as a design uses them. `designs/leakdemo.v` holds a nand4 that drives an inverter and a buffer, a 4:1 multiplexer, a latch whose output feeds a two-input NAND, and two three-state drivers that share one bus with complementary enables, so that exactly one drives it. `foldleak map-design --kit KIT` maps it onto every written library with `synth/leakdemo.tcl` (`synth -flatten`, `dfflibmap`, `abc -liberty`) and names instances `uN` and internal nets `nN`. The latch is mapped by `dfflibmap`, which finds sg13g2 dlhq_1 a direct match for a positive latch. The buffer and the three-state drivers are kit-neutral modules (`leak_buf`, `leak_tribuf`) that `kits/KIT/leakdemo_map.v` binds to buf_8 and ebufn_2, because ABC leaves a plain connection unbuffered and does not map three-state drivers. The latch and the three-state bus are compiled in by a define (`kits/KIT/design.toml`) only where the corner's library holds the cell, and the reports name a function that is left out. The design has no scan flip-flop, because no library of this release writes one (sg13g2 has none without reset, and sky130 writes no library). On sg13g2 the mapped design has nine instances: nand4_1, mux4_1, dlhq_1, nand2_1, buf_8, two inv_1 and two ebufn_2.

The two checks are listed below.

| Check | Command | Compared | Bound | Runs per written corner |
|-------|---------|----------|-------|-------------------------|
| OpenSTA power | `foldleak power-check --kit KIT` | OpenSTA `report_power` leakage on the written library against `foldleak power` from `results.json` | 1% per instance and in total | three probability sets |
| Design | `foldleak design --kit KIT` | the sum of the written states of every instance against one `ngspice -b` op of the flattened netlist | 5% | three vectors |

`foldleak probabilities` gives every net of the mapped netlist its probability of being high. The inputs and the latch's stored value (`q`) are independent at the probabilities of one set in `designs/leakdemo.probabilities`, every assignment of nonzero weight is evaluated with the functions of the kit's own Liberty, and the other nets follow exactly. At most 16 inputs and stored values are enumerated. The sets are every input at 0.5 (`half`), every input at 1 (`ones`) and a fixed set of unequal values (`mixed`). `sta/leakage.tcl` sets each input port and every pin of every instance from that file with `set_power_activity` at density 0, and writes `report_power` in JSON, in total and per instance. `foldleak power` reads the same file and each cell's `results.json`, never the library. Each state weighs the product of its pins' probabilities, taken as independent as OpenSTA takes them, and the probability that no state covers is charged at the cell's `cell_leakage_power`. Any line that OpenSTA prints fails the run, and so do a report that does not parse and an instance on one side only.

Note that OpenSTA 3.1.0 carries static probabilities along timing arcs, and these libraries have none. A user of `report_power` on them must set the probability of every instance pin that a `when` names (inputs, Q and Z) with `set_power_activity -pins`, or annotate every net from SAIF or VCD. Otherwise a net driven by a cell is taken at 0.5, and a latch's Q follows its D through the `latch` group. With nand4_1 driving inv_1 and buf_8 at sg13g2 typ_1p20V_125C and the inputs at 0.3, 0.8, 0.6 and 0.1, OpenSTA charged inv_1 at its 0.5 mean (2.43 nW) where the propagated probability of 0.9856 gives 3.48 nW.

The OpenSTA check shares its state values with the writer, because both come from `results.json`, so a wrong simulation passes it. It catches what the library adds to them: a wrong `when`, pg pin, unit or mean. The design check re-simulates. For each vector of `designs/leakdemo.vectors` (all low, all high and one mixed) `foldleak design` sets the inputs and the latch's stored value, propagates the logic levels through the mapped netlist with the functions of the written library, and sums the one written `leakage_power` group of each instance whose `when` agrees with its pins. A stored value must equal the latch's data where the latch is open. The netlist is then flattened in `kits/KIT/design.sp` to the kit's subcircuits, with the kit's supplies and options, an ideal source on each input at its level and the outputs open. The disabled three-state driver's output is held by the enabled one, so its written state names Z. A latch that holds is set by `.nodeset` on its storage node and complement, as in the oracle. Every net that a cell drives starts at its logic level by `.nodeset`, because with every input high at typ_1p20V_m40C the design fell into gmin stepping from ngspice's default start. One op per vector sums V times I over every source, and any line that the oracle's classifier rejects fails the run.

In the run of this release every sg13g2 corner passed both checks. The largest OpenSTA difference was 4.8e-5% (an instance) and 2.4e-5% (a total), which is the rounding of the written values to seven digits. The largest design error was 0.014% (typ_1p20V_150C, all high). sky130 writes no library, so both of its reports say that nothing was judged. `make power` also runs `tests/power_check.sh`, in which a copy of a written library fails the check when inv_1's state A is scaled by 1.011, 1.02 or 0.989, when its state !A is moved to VSS, or when its leakage unit reads 1nW, and passes at a scale of 1.009. The same script runs a latch with D and GATE at unequal probabilities in both orders. `make design` also runs `tests/design_check.sh`, which maps the design onto a library without dlhq_1 and ebufn_2.

## 5. Corners and cells

Every cell of `kit.toml` (nand4_1, mux4_1, ebufn_2, buf_8, inv_1 and nand2_1 of both kits, dlxtp_1 and sdfxtp_1 of sky130 and dlhq_1 of sg13g2) is characterised at every corner of the locked limits, and the kit comparison decides which libraries are written. The written corners of this release are listed below, from the comparison run recorded in `reports/compare_KIT.txt` (foldleak 0.1.0 compare, ngspice-45).

| Kit | Written | Left out |
|-----|---------|----------|
| sg13g2_stdcell | typ_1p20V_m40C, typ_1p20V_25C, typ_1p20V_125C, typ_1p20V_150C, slow_1p08V_125C, fast_1p32V_m40C (every cell) | none |
| sky130_fd_sc_hd | none | every corner |

On sg13g2 every cell lies within 0.8 to 6.5% (median) of the kit's tables at all three reference corners, dlhq_1 within 1.1 to 5.9%, and the kit's median is 3.7%. On sky130 nand4_1 and buf_8 miss at every reference corner, and inv_1 and nand2_1 miss at tt_100C_1v80 (53%), so no corner keeps an inverter, a buffer and a two-input gate, and no sky130 library is written. The sky130 latch meets the tables at tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95 (29.4, 29.6 and 34.8%) and misses at tt_100C_1v80 (97.6%), and the scan flip-flop misses at all four (71.0, 96.7, 60.2 and 86.4%). The audit in `reports/audit_sky130_fd_sc_hd.txt` shows that the kit's own tables are inconsistent: ss_100C_1v60 leaks more than tt_100C_1v80 in every state of the cells of `kit.toml`, at a lower supply, and the inverters' input-high leakage barely grows with width at 100 C and falls with it at 25 C. `signoff/pending` lists each corner left out with its measured median error, and each part of the specification not built yet.

150 C lies outside the models' qualified range of -40 to 125 C, and every output at that temperature says that its values are an extrapolation of the models.

### 5.1 Added corners

The specification takes a cell list and a temperature list, which make reads as `CELLS` and `TEMPS`.

    make CELLS='nand4_1 buf_8' TEMPS='-40 25 85 125 150'

Each temperature is characterised at the kit's typical process and nominal supply (tt at 1.80 V on sky130, tt at 1.20 V on sg13g2). A temperature equal to that of a locked corner at the typical process is that corner. Any other temperature is added as a corner named in the kit's own style from `[typical]` in `kit.toml`, for example `tt_085C_1v80` and `tt_n05C_1v80` on sky130, `typ_1p20V_85C` and `typ_1p20V_m5C` on sg13g2. The locked corners are always characterised with every cell of `kit.toml`, because the sign-off needs them, so `CELLS` chooses the cells at the added corners and the cells that get a datasheet. A name of `CELLS` that one kit lacks is skipped on that kit. Both lists are empty by default, which means every cell of `kit.toml` and the locked corners alone (-40, 25, 125 and 150 C at the typical process).

`make` first runs `foldleak corners`, which checks both lists against both kits and rewrites `build/corners/KIT.toml` and `build/corners/corners.mk` only when they change. It then makes the libraries and datasheets in a make of its own that includes `corners.mk`. Every foldleak command that loads a kit adds the corners of `build/corners/KIT.toml` to those of the locked limits, which are never edited. A malformed list fails with a message that names it, before any worker starts, in the cases listed below.

| List | Fails on |
|------|----------|
| `TEMPS` | a word that is not a number (`hot`, `85C`), a temperature given twice, one below -273 C, one that is not a whole number of degrees (corner names carry whole degrees), a name that a locked corner at another temperature already has |
| `CELLS` | a name that no `kit.toml` lists (short names only), a name given twice |

An added corner is handled as listed below.

| Step | Added corner |
|------|--------------|
| Worker | characterised like any corner, with a stamp of its own, and marked as an extrapolation of the models outside -40 to 125 C |
| Kit comparison | judged by rules 3 and 4 of section 4 like any corner that the kit does not ship, and never a reference corner. A mapping cell that `CELLS` leaves out leaves the corner out whole. The report lists the added corners. |
| Assemble | its library written or left out by the verdict, and listed in `written.txt` when written |
| Oracle and mapping | run on it when written (`make oracle`, `make mapping`) |
| Datasheet | drawn with the kit's other typical corners |
| Sign-off | none. `signoff/KIT.toml` and `signoff/pending` name the locked corners alone, and `foldleak assemble` holds only the locked corners to them. |

A corner added this way is therefore oracle-checked but not signed off. With `TEMPS=85`, sg13g2 writes `typ_1p20V_85C` with every cell, as at `typ_1p20V_25C`, the one reference corner that it needs, and sky130 leaves `tt_085C_1v80` out, because `tt_025C_1v80` and `tt_100C_1v80` write nothing. `tests/temps_check.sh` makes this run in a copy of the tree, runs the oracle on `typ_1p20V_85C`, checks both datasheets at 85 C, repeats the run with `CELLS=nand4_1`, which leaves `typ_1p20V_85C` out for want of an inverter, and returns to the defaults. It also runs each malformed list once and requires that no worker starts. Returning to the defaults drops an added corner from the verdict and `written.txt`, but its files under `build/` stay in place.

## 6. Datasheets

`foldleak datasheet --kit KIT --cell CELL` draws `build/datasheets/KIT/CELL.svg` with the plotters crate and writes its table to `CELL.csv`. It reads the cell's `results.json` at every corner of the kit's typical process at which the kit comparison writes the cell. `make` draws one for every cell of `CELLS` on each kit, after the kit's libraries are assembled. A kit that writes the cell at no typical corner, which is sky130 in this release, gets a sheet of its characterised typical corners instead. That sheet says in red under its title that it is not a written library, gives each corner's reason from the verdict (the text of its pending row), and marks every CSV column as not written. On a kit that writes the cell at some typical corners, the others are not drawn and each is named in the notes with its reason. A sheet with one corner is drawn with a note and has no ratio.

The SVG holds the items below.

| Item | Contents |
|------|----------|
| Title | full cell name, kit, typical process, supply and the run of the records (for example foldleak 0.1.0 characterise, ngspice-45) |
| Chart | temperature in C on a linear axis, leakage in W on a log10 axis, a thin grey line with markers for every state in enumeration order (64 on mux4_1, 32 on sdfxtp_1), then heavier lines for the mean with every pin at 0.5 (`cell_leakage_power`), the least state and the worst state |
| Shading | the range outside -40 to 125 C on each side where a corner lies, labelled as an extrapolation of the models |
| Legend | the worst and least `when` strings with their value at the hottest corner and the states tied with each, the mean, and the rule by which they are named |
| Notes | corners not drawn, or drawn but not written, each with its reason, and a one-corner sheet |
| Table | every state with its role, its leakage at each corner and the ratio of the hottest to the coolest corner, then the mean. Both corners of the ratio are named under the table, and a column outside -40 to 125 C is starred as an extrapolation of the models. |

The worst and least states are the `extremes` of `results.json` at the hottest corner drawn. States within the re-solve bound (1% or 1 fA times the supply) of the worst or least are tied with it, and the first in enumeration order is named (`src/extremes.rs`). The CSV holds the table with one column per corner, headed by the corner, its temperature, the unit and its marks (`"typ_1p20V_150C (150 C) W, extrapolation of the models"`, `"tt_025C_1v80 (25 C) W, not written"`), and a last column headed by both corners of the ratio.

plotters 0.3 is built with its default features off and only `svg_backend` and `line_series` on, so `cargo tree` lists plotters-backend, plotters-svg and num-traits and nothing else. Without the `ttf` feature plotters sizes text by a fixed estimate, and the SVG backend writes each label as a `<text>` element, so no font file, fontconfig or FreeType is read. The sheet holds no date, so it is rebuilt to the same bytes from the same records. The generator and the records drawn are named in an XML comment after the opening tag.

`foldleak datasheet --check` reads the rebuilt sheet back: it fits each axis to its tick labels (the y axis in log10), maps every point of every coloured line back to temperature and leakage, and holds each to its record within 1.5 px of either axis. The points and tick labels are placed to whole pixels, so 1.5 px allows half a pixel for the point and one for the labels. On the nand4_1 sheets 1.5 px is 2.9% (sg13g2, four decades) and 4.4% (sky130, six decades) of the leakage, and the largest miss over every sheet of both kits was 0.91 px (sky130 mux4_1). `--committed FILE` also holds FILE to the rebuilt sheet by the same bound. The `reports-check` stage of `make test` checks every sheet and holds the two samples under `datasheets/` to the rebuilt ones. Drawing the 15 sheets takes 0.18 s, and `make datasheets` on a tree whose libraries are up to date took 2.7 s at `-j3`, most of it in the corner stamps that every make runs.

The worst and least states of nand4_1 at the hottest corner of each kit are given below, from the sheets drawn by `make` on this release.

| Kit | Corner | Worst | Least |
|-----|--------|-------|-------|
| sg13g2_stdcell | typ_1p20V_150C (written, extrapolated) | A&B&C&D, 3.3635e-8 W | !A&!B&!C&!D, 4.4251e-10 W |
| sky130_fd_sc_hd | tt_150C_1v80 (characterised, not written, extrapolated) | A&B&C&D, 1.1347e-9 W | !A&!B&!C&!D, 5.4614e-12 W |

## 7. Static power model fit

`foldleak fit --kit KIT` applies the static power model of *A Static Power Model for Architects* (section 4) to every cell of `kit.toml` at every corner, and writes `build/reports/fit_KIT.md` and `build/reports/fit_KIT.csv`. `make fit` runs it for both kits after the libraries, and `make test` runs it as a stage of its own. `make reports` copies both files to `reports/`, where `make test` holds them equal to the rebuilt ones. Every figure comes from this project's ngspice runs. Table 2 of the reference document is quoted beside each k_design as a comparison only.

The reference devices, the kit's missing threshold flavours and each cell's circuit type in Table 2 are kept in `kits/KIT/kit.toml`. They are listed below.

| Kit | n-channel | p-channel | W / L (um) | Missing flavours |
|-----|-----------|-----------|------------|------------------|
| sky130_fd_sc_hd | nfet_01v8, nfet_01v8_lvt | pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt | 1.0 / 0.15 | n-channel hvt |
| sky130_fd_sc_hd | special_nfet_01v8 | | 0.39 / 0.15 | |
| sg13g2_stdcell | sg13_lv_nmos | sg13_lv_pmos | 1.0 / 0.13 | lvt and hvt of both channels |

Each device is solved at each corner in a deck of its own, rendered from `kits/KIT/device.sp` with the worker's written-out model section and the kit's solver options, and run by `ngspice -b` in its run folder with the kit's start-up file. The gate is swept from 0 to the supply in 5 mV steps with the drain at the supply and the source and body at ground. A p-channel device is swept below its source, so that one deck form serves both. The body has a 0 V source of its own, so the report also gives the part of the drain current at Vgs = 0 that leaves through the body. The off stacks are one more deck per corner, with chains of 1 to 4 of nand4_1's n-channel devices (their type, w and l as the netlist gives them), every gate and body at ground and one `op`. The definitions of S_t, V_T, I_leak, N, k_design and the factors are given in section 1 of each report.

The device types of each cell are read from its subcircuit in the kit's netlist, and a type with no reference device fails the fit with the cell and the type named. N is the sum of `ng` (or `nf`) times `m` over the cell's transistors, so sg13g2 buf_8 counts 22 on 4 lines. The mean cell current is the written `cell_leakage_power` (the same routine as the writer's) over the supply, read from `results.json`, and the written corners come from the kit comparison's verdict. sky130 cells are given every figure too, each row marked with the reason that its Liberty is not written. Table 2 names no type for inv_1 and nand2_1, which are given static logic.

The session's line classifier judges every line of each run, so an error, a warning or any stepping fails it. A failed run gets no value, and its figures and every figure that needs them are open in the report. `foldleak fit` fails unless the items with open figures are exactly the `foldleak:fit:KIT/ITEM` rows of `signoff/pending`. In this release the only one is sky130 pfet_01v8_lvt, whose models are binned from L = 0.35 um, so ngspice finds no model at 0.15 um. A current read from a cell's results is given only from 1 fA up, the re-solve's floor. The sky130 ground-pin current of nand4_1 with every input low lies under it at every corner at or below 25 C.

The fit took 18.5 s for sky130's 49 decks and 1.3 s for sg13g2's 18, one process per kit and one ngspice thread per deck, in a run of `make fit` whose reports equal the committed ones (foldleak 0.1.0 fit, ngspice-45).

