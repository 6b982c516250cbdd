# 2. Latches and flip-flops

A fresh `op` settles a held loop the same way whatever was stored before, so each state of a latch or flip-flop is written inside the worker's session by a transient with Gear integration. The currents are read at the end of a hold that follows the last move of the writing sequence. The rest of the method (re-solve, rejected runs, units) is that of chapter 1.

## 2.1 States

The states are read from the kit's `latch` (enable, data_in) or `ff` (clocked_on, next_state) group. They are every combination of the inputs and the stored value, named by the output whose function is the group's variable (Q), in counting order over the kit's pin order. A transparent latch holds its data, so its states do not name Q, because OpenSTA weighs D and Q as independent. A flip-flop holds either value at either clock level.

The cells, their state counts, storage nodes and holds are given below.

| Kit             | Cell     | Group | States | Storage node, complement                                          | Hold   |
|-----------------|----------|-------|--------|-------------------------------------------------------------------|--------|
| sky130_fd_sc_hd | dlxtp_1  | latch | 6      | `a_560_47#`, `a_713_21#`                                          | 10 ms  |
| sky130_fd_sc_hd | sdfxtp_1 | ff    | 32     | `a_1349_413#`, `a_1520_315#` (master `a_1092_183#`, `a_933_413#`) | 100 ms |
| sg13g2_stdcell  | dlhq_1   | latch | 6      | `qint`, `qint_b`                                                  | 10 ms  |

sg13g2_stdcell has no scan flip-flop without a reset, and its nearest cell (sdfrbpq_1) has one. A group with any attribute besides those four and the clear and preset attributes of section 2.2 is refused.

The storage node and its complement are found in the kit's netlist. One net drives another inverting when it gates both a chain of PMOS from that net to the supply and a chain of NMOS from it to ground, so clocked stacks, NAND stages with a reset and stages fed through a transmission gate all count. The pair is the loop of two such stages that lies fewest stages from Q, and the node is its net an even number of stages from Q. A flip-flop's master is the other loop fewest stages from the node, and its net at Q is the one an even number of stages from the node. A cell listed in `cells.toml` must name the pair found there (and the master found, where it names one), or its run fails. A cell not listed is held for 100 ms, the longest hold that `cells.toml` gives, and is judged by the settle check of section 2.4.

## 2.2 Clear and preset

A group's `clear` and `preset` add their states in the same counting order. A state in which either is active holds only the value that it forces, low for a clear and high for a preset, and names Q at that value once. With both active the stored value is `clear_preset_var1`. Only L and H are taken, because N and T leave the value to what came before and X leaves it unknown, so no state can name it. Such a group is refused with the reason, and so is a `clear_preset_var2` that is not the complement of `clear_preset_var1`, or either of them without both clear and preset. A latch is transparent only while its enable is true and neither clear nor preset is active. In the latches with a clear of both kits (sky130 dlrtp_1, sg13g2 dlhr_1) the clear acts after the loop, so an open latch under clear keeps its storage node at the data while Q is forced. Such a state is read back at Q alone, by the worker and by the oracle, and the oracle sets the loop at the data.

The state counts below equal the number of `when` groups in each kit's own table of the same cell. Neither kit has a latch with both clear and preset.

| Kit             | Cell     | Group | Clear, preset        | States | Kit table |
|-----------------|----------|-------|----------------------|--------|-----------|
| sky130_fd_sc_hd | dfrtp_1  | ff    | `!RESET_B`, none     | 12     | 12        |
| sky130_fd_sc_hd | dfbbp_1  | ff    | `!RESET_B`, `!SET_B` | 20     | 20        |
| sky130_fd_sc_hd | dlrtp_1  | latch | `!RESET_B`, none     | 10     | 10        |
| sg13g2_stdcell  | dfrbp_1  | ff    | `!RESET_B`, none     | 12     | 12        |
| sg13g2_stdcell  | dfrbpq_1 | ff    | `!RESET_B`, none     | 12     | 12        |
| sg13g2_stdcell  | dlhr_1   | latch | `!RESET_B`, none     | 10     | 10        |

Every clear_preset_var1 in either kit is H, so sky130 dfbbp_1 holds Q high while both are active. The oracle enumerates these states with code of its own and sets them by `.nodeset` as before, and every kit state of the six cells matches exactly one of ours at each reference corner.

## 2.3 Writing sequence

Every source starts at 0 V and rises to its level in 100 ps, because the operating point of a held loop can need gmin stepping (sky130 sdfxtp_1 at ff_n40C_1v95) while the powered-up cell solves directly. The inputs then follow a sequence derived from the group. A latch is opened with the value at its data and closed, a flip-flop is clocked with the value at its next state, and the data inputs move to the state's levels last. Each step is held 5 ns and each move takes 100 ps. Clear and preset are held released while the value is written. A state that they hold is written the same way with the value that they force, then clear or preset is asserted, and the data inputs move last, so that a loop they do not reach, such as the master of a flip-flop with its clock high, holds the same value. A move changes either the enable or clock pins, clear and preset, or the others. The sequence is replayed on the group's logic before it is simulated, and every state's sequence is kept in `results.json`.

The transient starts with a 100 ps step, because at 10 ps the first steps of sky130 dlxtp_1's !D&!GATE&!Q shrank to 50 fs and stopped on a timestep too small. Its step is capped at 100 ms, because ngspice drops a breakpoint within 1e-10 times the largest step of the current time, and a step free to grow to a 10 s hold stepped over the moves.

## 2.4 Hold and settle

The hold of each cell is kept in `kits/KIT/cells.toml` with the cell's storage nodes. It is ten times the slowest settle measured by `make settle`, rounded up to a decade. `foldleak settle` holds every state for 10 s and finds the time after which the power stays within the re-solve bound (1% or 1 fA times the supply) of the oracle's `.nodeset` op.

The slowest settle of each cell over every corner is listed below, from `reports/settle_KIT.txt`.

| Kit             | Cell     | Slowest settle | Corner        | Slowest at -40 C              |
|-----------------|----------|----------------|---------------|-------------------------------|
| sky130_fd_sc_hd | dlxtp_1  | 0.27 ms        | tt_100C_1v80  | 0.16 ms (ss_n40C_1v60)        |
| sky130_fd_sc_hd | sdfxtp_1 | 8.3 ms         | ss_n40C_1v60  | 8.3 ms (ss_n40C_1v60)         |
| sg13g2_stdcell  | dlhq_1   | 0.16 ms        | typ_1p20V_25C | 16 us (typ_1p20V_m40C)        |

Note that -40 C is not the slowest corner of every cell. In those runs every state lay within 0.3% of the oracle's op at the cell's hold.

## 2.5 Checks of every run

The worker checks every run against the state's own end point, and fails a state that has not settled within a tenth of the hold. It also fails a state whose storage node or complement reads back more than 10% of the supply from the rail that the state names, and a transient that has no timepoint at the start or end of a move.

## 2.6 Pin ramps and the written group

The pin ramps of section 1.2 run after a written state in which the pin is low, and the storage node is read back before and after each ramp. Each pin ramps from the first state whose stored value, on the group's logic, holds through the pin's rise and fall. For the cells of section 2.1 and for dfrtp_1 and dfrbp_1 that is the first state, with every input low. A preset pin is high in the first state, and sky130 dfbbp_1 ramps SET_B from !CLK&!D&Q&RESET_B&!SET_B, because a rise from its both-active state would release the preset and clear Q. The re-solve writes every state again by its own sequence.

The `ff` or `latch` group is copied from the kit's Liberty as logic, with `clock : true` on the enable or clock pin and the output's function (`IQ`). No `when` string names the internal variable.
