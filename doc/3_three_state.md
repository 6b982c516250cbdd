# 3. Three-state cells

A three-state cell is one with a `three_state` output (ebufn_2 of both kits). Its disabled states are solved with the output held at 0 and at 1 by an ideal source, and its enabled states with the output open, all in the worker's one loaded deck. Enabled and disabled are read from the output's `three_state` expression in the kit's Liberty.

## 3.1 States

A three-state cell has one state for each input combination that enables its driver and two for each that disables it. A held state names the output in its `when` string, in the kit's pin order (`A&TE_B&!Z` on sky130, `!Z&A&TE_B` on sg13g2), and its holding source counts in the sum like every other source. ebufn_2 therefore has 6 states, and `cell_leakage_power` weighs each held state half as much as an enabled one.

The disabled combinations are also solved with the output open. These floating values are kept in `results.json` under `floating` for the kit comparison and are never written.

## 3.2 Holding network

The output is connected to a holding network in the deck, and `alter` sets its elements for each state as listed below.

| Element    | Between              | Held state     | Enabled state                           | Floating state |
|------------|----------------------|----------------|-----------------------------------------|----------------|
| `v_z`      | `z_hold` and ground  | the held level | the output's logic level                | 0 V            |
| `r_z`      | `z_hold` and `z`     | 1 ohm          | 1e30 ohm                                | 1e30 ohm       |
| `r_z_low`  | `z_low` and `z`      | 1e30 ohm       | 1 ohm if the level is 0, else 1e30 ohm  | 1e30 ohm       |
| `r_z_high` | `z_high` and `z`     | 1e30 ohm       | 1 ohm if the level is 1, else 1e30 ohm  | 1e30 ohm       |

## 3.3 Start nodes

The start nodes `z_low` and `z_high` carry a `.nodeset` at 0 V and at the supply and nothing else. A connected start node therefore pulls the output to its logic level only while ngspice applies nodesets, in the first iterations of each `op`, and floats with it after that.

The start nodes are needed because sg13g2 ebufn_2 enabled with A low at fast_1p32V_m40C falls into gmin stepping from ngspice's default start, and an `op` in the session does not start from the solution before it (an `op` with the output held, then released, still stepped). A floating output has no logic level, so it starts with both start nodes open, and it converged directly at every corner of both kits.

## 3.4 Output capacitance

The capacitance of the output is measured with the driver off, by the ramp of section 1.2 on its holding source in the first state that holds it low, and written on the output pin.

## 3.5 Check of the open outputs

`tests/three_state.rs` holds every open-output figure of the worker (enabled and floating states) to a batch deck with no holding element, within the re-solve's bound, on sg13g2 at typ_1p20V_25C and sky130 at tt_025C_1v80. The largest shifts and their bounds are given below.

| Kit             | Corner        | Largest shift | Bound      |
|-----------------|---------------|---------------|------------|
| sg13g2_stdcell  | typ_1p20V_25C | 1.6e-16 W     | 1.2e-15 W  |
| sky130_fd_sc_hd | tt_025C_1v80  | 2.9e-16 W     | 1.8e-15 W  |
