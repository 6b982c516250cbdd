# 1. Method

Each cell is characterised at one kit and corner by a worker process of its own. The worker loads the cell's deck into its libngspice session once, sets every input state with `alter`, solves it with `op`, and writes the cell's Liberty fragment and `results.json` into its run folder. This chapter covers combinational cells. Latches and flip-flops are described in chapter 2 and three-state cells in chapter 3.

## 1.1 States and leakage

The states of a combinational cell are every input combination, in counting order with the first Liberty pin as the most significant bit. A cell with more than 10 inputs is given a fixed-seed sample of 1024 states. Outputs are left open.

The leakage of a state is the sum of V times I over the supplies, the wells and the input sources. `cell_leakage_power` is the mean over the states, each weighted by its probability with every pin at 0.5.

Cells with a `statetable` group are refused with a message that names the missing method.

Every ngspice run, in a session or in batch, gets the kit's start-up file with `set num_threads=1` added. libngspice otherwise starts two OpenMP threads, and the idle one spins: a sky130 sdfxtp_1 worker at ff_n40C_1v95 used 4.28 s of CPU in 2.37 s before and 2.97 s of CPU after, with every state's power equal to the last digit (`foldleak characterise` in a scratch root).

## 1.2 Pin capacitance

Pin capacitance is charge over swing. The pin is ramped to the supply in 100 ps and back with the other inputs low, and the integrated source current less its DC part is divided by the swing. The ramps run at abstol 1e-15 A.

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
