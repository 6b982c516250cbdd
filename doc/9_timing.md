# 9. Timing

Every written cell gets NLDM tables of its delay arcs in the same library as its leakage: combinational and three-state arcs, and the data, enable, clock, clear and preset arcs of latches and flip-flops. Their constraints (setup, hold, pulse width, recovery and removal) are not built yet. `foldleak time --kit KIT --corner CORNER --cell CELL` characterises one cell at one corner in one libngspice session. It loads `kits/KIT/timing.sp` once and walks every arc, side state and grid point by `alter` of the input sources, the load and the three-state network, then `tran`, a read of the vectors and `destroy all`. The results go to `build/run/KIT/CORNER/CELL/timing.json`, cached under `build/cache/timing/` by a key of the deck and every file it includes, the simulator, the options, the thresholds, the kit's grids, the arcs and the build. The leakage deck and worker are unchanged.

Timing runs after the leakage verdict, because only the cells that it writes are timed. `foldleak timing-plan` lists the workers of a kit for make, and `foldleak timing-lib` merges their tables into the written libraries (section 9.7).

## 9.1 Session

The session sends `option abstol=1e-15` before the first `tran`, because sky130 transients stop on "timestep too small" at the input source's branch with the leakage abstol of 1e-18 A. The kit's other options are kept. Both signoff configurations carry the same abstol in `[spice] options`. The `tran` step argument is 100 ps.

The deck holds a PWL source on every input, an ideal capacitor on every output, and on a three-state output the hold switch and the middle source of section 9.6. Nothing else is attached to the output.

## 9.2 Arcs

The arcs are derived from the kit's `function` and `three_state` strings. For each output and input, every assignment of the other inputs is tried, and the input is an arc's related pin where it changes an enabled output (a combinational arc, positive or negative in that side state) or turns the driver on or off (three-state enable and disable). The kit's timing groups are then read for the same cell, and every kit arc is derived again under its own `when`. Its sense must equal the one that our side states give, and every derived side state must lie under some kit arc. A kit arc that the function does not give, a derived arc that the kit lacks, or a sense that differs fails the worker with the arc named.

The arcs are written as the kit splits them. sky130 mux4_1 writes S0 to X as a positive and a negative arc, and sg13g2 mux4_1 as four conditional arcs and a non-unate default. A conditional arc is written with the kit's `when` and an `sdf_cond` of the same text, and holds only the side states that its `when` allows.

## 9.3 Edges and measurement

The thresholds and `slew_derate_from_library` are read from the kit's header and written into ours. A header without one of them, a slew threshold pair that does not rise within 0 to 100 %, or a derate that is not positive fails the worker. Both kits use 50 % for delay, 20 % and 80 % for slew and a derate of 1.

An input edge is a straight ramp whose time between the slew thresholds equals the index value times the derate, so it runs from rail to rail in the index over 0.6. It starts at 50 ps. A delay runs from the input's threshold crossing to the output's, and a transition is the output's time between the slew thresholds over the derate. Crossings are found on the session's vectors by linear interpolation between timepoints.

The largest timestep is a fortieth of the smaller of the full input ramp and the output transition of the nearest point already simulated in the same side state with no larger load, and at most 20 ps. A neighbour with a larger load has a slower edge and would leave a fast edge with too coarse a step (review C2). A transient stops when the output passes 99 % of its swing (`stop when`), and fails when it has not done so by four times its expected end. The expected end is the nearest point's settle time, scaled up by the ratio of load and of slew where this point's are larger. An output that does not start within 2 % of the rail that the side state gives fails the point, because the arc was not sensitised.

The middle point of every table is solved again with half the largest timestep and `reltol` divided by ten. Its delay and transition must agree within 0.5 % or 0.2 ps, or the worker fails.

## 9.4 Side states

Every side state of an arc and output edge is simulated at the table's four corner points and its middle point. Where one is the slowest at all five, it is used for the whole table. A delay within the timestep check's resolution of the slowest (0.5 % or 0.2 ps) counts as a tie, because the simulation cannot order such side states (review C8), and of several side states that are slowest at all five in that sense the one with the largest sum over the five is taken, the earlier one of equal sums. Otherwise every side state is simulated at every point, and each point takes the slowest. The transition tables hold the transition of the side state that gives the delay.

## 9.5 Grids

Each table starts on the index values of the kit's table for the same cell, pin, arc and edge, from the kit's Liberty of the corner where the kit ships it and from its nominal Liberty elsewhere. Every grid cell's centre is simulated and set against the bilinear value of the table. A miss is more than 2.5 % or 1 ps, whichever is larger. A missing cell then simulates the midpoints of its two edges, and the axis whose edge misses is split at the cell's midpoint, both axes where neither edge misses. This is repeated up to four times (review C1). An arc whose table still misses, or whose point fails, is left out of the library, and `foldleak timing-lib` fails until `signoff/pending` holds exactly the left-out arcs as `foldleak:timing:CELL/CORNER/ARC` rows with their figures. A load index is the net's total capacitance, which OpenSTA sums over every pin on the net, the driver's own included. So an output that carries a written capacitance of its own, a three-state output, is loaded with the index less that capacitance: its `rise_capacitance` for a rising output and its `fall_capacitance` for a falling one, as the leakage worker measured them at the same corner and wrote them (the cell's `results.json`). An index that is not above it fails the point. Every other output is loaded with the index itself, and a disable arc has no load (section 9.6). The kits' own ebufn_2 tables follow the same reading: their load index starts at 1 fF plus Z's capacitance (review C6). Each table writes its own `index_1` and `index_2`, and each output gets `max_capacitance` and `max_transition` from the largest load and slew index of its tables. A table of the kit's shape is written under the kit's template name, and a refined one under a template of its own shape, named after the kit's with the shape added (`TIMING_DELAY_7x7ds1__18x15`), because ABC's Liberty reader stops on a table whose index has another count of values than its template's (review C9).

## 9.6 Three-state arcs

For `three_state_enable` the output is held at the rail opposite its enabled level by a switch (1 ohm on, 1e12 ohm off) that opens when the enable ramp starts. Delay and transition are measured as in section 9.3. The switch lives in the timing deck alone, because its off resistance would add V squared over 1e12 to every leakage state.

For `three_state_disable` the output is held by an ideal source at half the supply, through 1 mohm (1e12 ohm in every other transient). The delay runs from the enable pin's threshold crossing to the moment that the driver's current into that source falls to 10 % of its enabled value. It does not depend on the load, which the source shorts, so each slew is simulated once and its value repeated over the load index. A disable transient has no stop condition and runs to four times the nearest delay after the ramp, and at least 1 ns. The transition tables of a disable arc hold the current's fall time from 90 % to 10 %, because OpenSTA warns of a disable arc without them. `cell_rise` is the 0 to Z edge and `cell_fall` the 1 to Z edge, as OpenSTA reads them. signoff's arcs check does not simulate disable arcs, and the measure differs from the kits' (review C4).

## 9.7 Latches and flip-flops

The arcs of a latch or flip-flop are derived from its `latch` or `ff` group and the output's function of the stored variable. A latch's data pin drives the output through the open latch (`combinational`, with the enable active in every side state). The edge of the enable or clock pin that opens the latch or clocks the flip-flop is a `rising_edge` or `falling_edge` arc, with one side state for each stored value that the edge changes, and a clear or preset pin gives a `clear` or `preset` arc from a stored value of 1 or 0, with the clock idle or, where the data holds the stored value, active. The kit's constraint groups are passed over in the arc list.

An edge arc first writes its stored value. A latch is opened at 0 s with its data at the stored value, so that the operating point holds it, and closed at 0.1 ns. A flip-flop starts with its clock idle and its data at the stored value, and is clocked at 0.1 ns and back at 0.6 ns. Every input then takes the side state at 0.8 ns, each step 20 ps long, and the measured edge starts 2 ns later. A flip-flop's output settles to the written value after its writing edge, so its edge waits twice the nearest point's settle time, scaled by the load, after the write where that is longer, and starts no later than 30 ns. The stop condition holds off until the edge starts (`stop when v(q) > ... when time > ...`), and the output must lie within 2 % of its rail at that moment.

## 9.8 Libraries

`foldleak timing-plan --kit KIT --scope SCOPE` writes `build/lib/KIT/timing_SCOPE.mk`, the timing workers of every cell that the final verdict writes at every written corner (`all`), or of the cells of `kit.toml` `[timing]` at its corner (`sample`). A cell with a `statetable` is listed there as untimed. `foldleak timing-lib` rewrites every written library from the same header and fragments as `foldleak assemble`, adds the thresholds and the templates that the tables name, puts each timed cell's `max_capacitance`, `max_transition` and `timing()` groups at the end of its output pin group, and lists the timed cells in `build/lib/KIT/timed.txt`. A library is rewritten only when its text changes. The leakage groups and figures are unchanged.

`make` times every written cell at every written corner (`TIMING=all`), and CI the sample (`TIMING=sample`): nand4_1, ebufn_2 and a latch (sg13g2 dlhq_1, sky130 dlxtp_1) at each kit's timing corner, sg13g2 typ_1p20V_25C and sky130 tt_025C_1v80, where they are written. sky130 writes no library (chapter 5.4), so it has no timing.

## 9.9 Checks

signoff's liberty, arcs and reference checks judge every table: OpenSTA must read the library with no warning, each delay and slew table must lie within 5 % or 2 ps of ngspice at a grid point, between points and at sharp bends, and the median error against the kit's tables must be at most 25 % at each shipped corner. A cell that misses is to be left out of that corner and listed by name. The project's own checks are the arc list of section 9.2, the timestep check of section 9.3, the refinement of section 9.5, the tests of `src/timing/` (interpolation off the grid in both axes and in the last interval, crossings of a ramp and an exponential, side states in both orders, the timestep bound, a header without slew thresholds, a point that never settles), and `tests/timing_check.sh`. That script runs a hand-written deck of sg13g2 nand4_1 A rising at one written grid point and requires the written `cell_fall` within 2 % or 1 ps, and `cell_rise` outside that bound. A second deck of sg13g2 ebufn_2 A rising, with TE_B low, loads Z with the first load index less Z's written `rise_capacitance`, and requires the written `cell_rise` within 5 % or 2 ps. signoff's arcs check loads a three-state output with the load index alone, so it reads the ebufn_2 tables against the delay of a load larger by Z's own capacitance, and the items where that misses stand on `signoff/pending` as `tool:` rows. The planted fault `timing_rise_fall_swap` exchanges `cell_rise` and `cell_fall` in the writer and must fail signoff's arcs check.
