# 1. Method

Each cell is characterised at one kit and corner by a worker process of its own. The worker loads the cell's deck into its libngspice session once, sets every input state with `alter`, solves it with `op`, and writes the cell's Liberty fragment and `results.json` into its run folder. This chapter covers combinational cells. Latches and flip-flops are described in chapter 2 and three-state cells in chapter 3.

## 1.1 States and leakage

The states of a combinational cell are every input combination, in counting order with the first Liberty pin as the most significant bit. A cell with more than 10 inputs is given a fixed-seed sample of 1024 states. Outputs are left open.

The leakage of a state is the sum of V times I over the supplies, the wells and the input sources. `cell_leakage_power` is the mean over the states, each weighted by its probability with every pin at 0.5.

Cells with a `statetable` group are refused with a message that names the missing method.

Every ngspice run, in a session or in batch, gets the kit's start-up file with `set num_threads=1` added. libngspice otherwise starts two OpenMP threads, and the idle one spins: a sky130 sdfxtp_1 worker at ff_n40C_1v95 used 4.28 s of CPU in 2.37 s before and 2.97 s of CPU after, with every state's power equal to the last digit (`foldleak characterise` in a scratch root).

## 1.2 Pin capacitance

Pin capacitance is charge over swing. The pin is ramped to the supply in 100 ps and back with the other inputs low, and the integrated source current less its DC part is divided by the swing. On NAND and AND inputs, and on multiplexer inputs other than A0, the output then does not switch, so the figure leaves out the charge that the pin carries while it switches the output, and a timed path through such loads reads fast in STA. The ramps run at abstol 1e-15 A and a largest step of 5 ps. The DC part is the mean current over the last 0.5 ns of each 1.2 ns window, because the trapezoidal rule leaves the held pin's current ringing from one timepoint to the next after an edge, by 0.2 uA either way on sg13g2 buf_4 A, and a single sample would carry that into the charge. buf_4 A's rise and fall figures then agree within 0.02 % at typ_1p20V_25C, and half the step moves them by at most 0.06 % (`tests/ramp_step.rs`).

## 1.3 Solver options

The solver options of each kit are given below.

| Kit             | Options                                        | Netlist                       |
|-----------------|------------------------------------------------|-------------------------------|
| sky130_fd_sc_hd | `gmin=1e-18 abstol=1e-18 vntol=1e-9 itl1=1000` | the kit's plain SPICE netlist |
| sg13g2_stdcell  | `gmin=1e-18 abstol=1e-16 vntol=1e-9 itl1=1000` | the kit's plain SPICE netlist |

abstol is 1e-16 A on sg13g2 because a cold `op` of nand2_1 and nand4_1 at 125 C does not converge at 1e-18 A and falls into gmin stepping.

## 1.4 Re-solve and rejected runs

After the pin-capacitance ramps, every state is solved again with the kit's abstol, gmin raised to 1e-17 S and a shunt of 1e17 ohm (`option rshunt`) from every node to ground. The two solutions must agree within 1% or 1 fA times the supply. The shunt is needed because sg13g2's PSP models, loaded through OSDI, ignore gmin. `results.json` records the commands of the re-solve and every state's `power_resolve_w`.

Any error, stepping or convergence message in ngspice's output fails the run, and so does the pseudo-transient operating point that ngspice 45 falls back on. A failed run writes nothing.

## 1.5 Model section

The worker's deck holds the kit's model section written out in place of `.lib FILE SECTION`, as the section's `.param` lines and its `.include` lines with absolute paths. A `.lib` line makes ngspice read the files of every section of the library, and a sky130 nand4_1 worker takes about 0.7 s with the written-out section against 8 s with `.lib`.

The oracle keeps the `.lib` form, so a fault in the written-out lines shows as a difference between the two. `tests/inline_section.rs` solves every cell of each kit with both forms and requires every source current to be equal at 15 printed digits.

## 1.6 Units and the Liberty reader

Every unit written in a library (time, voltage, current, leakage power, capacitance) is read from the kit's Liberty header, and a header without one fails the run.

The Liberty reader is a small hand parser. It reads every Liberty file of both kits, fails on a malformed value with its line, and counts an unknown attribute as a warning. The `liberty-db` crate (0.17.5) was tried first on both kits' typical files and on a hand-written library. It read the units and leakage values of both kits correctly, but it read `value : zz` as 0 without an error, dropped a `leakage_power_unit` of `"1fW"` without an error, rewrote `when` and `function` strings into its own form, and raised the release build of the crate from 43 s to 3 min 51 s.

## 1.7 Start levels of wide cells

A worker whose plain run fails on a stepping op (gmin or source stepping, the pseudo-transient op or convergence trouble) or on the re-solve's agreement is run again with `--start-nets`. That run finds the level of every internal net and output of a combinational or three-state cell in each state by a switch-level walk of its transistors: an NMOS conducts with its gate high and a PMOS with its gate low, and a net that conducting devices join to one level only, with no device of unknown gate able to join it to the other, takes that level. Each net that some state sets hangs on a low and a high start node as the three-state output does (chapter 3), and its internal nets become ports of the run's netlist. Every op is first taken from ngspice's own start with every start resistor open. An op that steps is taken again with the resistor at each net's level closed (1 ohm), and that op must be clean. `results.json` names the started solves. The oracle sets the same levels by `.nodeset` on every combinational and three-state instance.

The networks stay out of a run whose plain ops are clean. With them in every deck and every op started, sky130 nand4_1 at tt_025C_1v80 with every input low fell into gmin stepping. No default cell's plain run fails, so all 1524 written states of `make` are unchanged to the last digit. A closed start node adds its own 1e17 ohm shunt to its net in the re-solve, at most 2% of the 1 fA floor per net, and an open one carries under 1e-29 A.

The runs below are `foldleak characterise --kit sky130_fd_sc_hd --corner C --cell X` from a scratch root whose `kit.toml` adds the three cells. a2111oi_4 passes plainly at 25 to 150 C, o2111ai_4 at 100 to 150 C, and nand4_4 at 100 and 150 C. nand4_4 at tt_125C_1v80 stepped in state A&!B&C&!D and passes when started. The others fail, with the started run's first failure given.

| Cell      | tt_n40C_1v80                     | tt_025C_1v80 | ss_n40C_1v60                      | ff_n40C_1v95                     |
|-----------|----------------------------------|--------------|-----------------------------------|----------------------------------|
| a2111oi_4 | started op steps (!A1&!A2&B1&!C1&D1) | passes plainly | started op steps (!A1&A2&B1&C1&!D1) | started op steps (!A1&!A2&B1&!C1&D1) |
| o2111ai_4 | re-solve 1.19 times the floor    | 1.11 times   | 1.05 times                        | 1.27 times                       |
| nand4_4   | 1.004 times                      | 1.002 times  | 1.04 times                        | 1.007 times                      |

In each miss of o2111ai_4 and nand4_4 both ops are clean and the re-solve reads higher than the solve, 1.0 to 1.4 fA apart on states of 75 to 230 fW. Those cells stay out at those corners, and the bound is not raised.
