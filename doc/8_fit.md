# 8. Static power model fit

`foldleak fit --kit KIT` applies the static power model of *A Static Power Model for Architects* (section 4) to every cell of `kit.toml` at every corner, and writes `build/reports/fit_KIT.md` and `build/reports/fit_KIT.csv`. Every figure comes from this project's ngspice runs. Table 2 of the reference document is quoted beside each k_design as a comparison only.

`make fit` runs it for both kits after the libraries, and `make test` runs it as a stage of its own. `make reports` copies both files to `reports/`, where `make test` holds them equal to the rebuilt ones.

## 8.1 Reference devices

The reference devices, the kit's missing threshold flavours and each cell's circuit type in Table 2 are kept in `kits/KIT/kit.toml`. The devices and flavours are listed below.

| Kit             | n-channel                      | p-channel                                    | W / L (um)  | Missing flavours             |
|-----------------|--------------------------------|----------------------------------------------|-------------|------------------------------|
| sky130_fd_sc_hd | nfet_01v8, nfet_01v8_lvt       | pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt      | 1.0 / 0.15  | n-channel hvt                |
| sky130_fd_sc_hd | special_nfet_01v8              |                                              | 0.39 / 0.15 |                              |
| sg13g2_stdcell  | sg13_lv_nmos                   | sg13_lv_pmos                                 | 1.0 / 0.13  | lvt and hvt of both channels |

## 8.2 Decks

Each device is solved at each corner in a deck of its own, rendered from `kits/KIT/device.sp` with the worker's written-out model section and the kit's solver options, and run by `ngspice -b` in its run folder with the kit's start-up file. The gate is swept from 0 to the supply in 5 mV steps with the drain at the supply and the source and body at ground. A p-channel device is swept below its source, so that one deck form serves both. The body has a 0 V source of its own, so the report also gives the part of the drain current at Vgs = 0 that leaves through the body.

The off stacks are one more deck per corner, with chains of 1 to 4 of nand4_1's n-channel devices (their type, w and l as the netlist gives them), every gate and body at ground and one `op`. The definitions of S_t, V_T, I_leak, N, k_design and the factors are given in section 1 of each report.

## 8.3 Cells

The device types of each cell are read from its subcircuit in the kit's netlist, and a type with no reference device fails the fit with the cell and the type named. N is the sum of `ng` (or `nf`) times `m` over the cell's transistors, so sg13g2 buf_8 counts 22 on 4 lines.

The mean cell current is the written `cell_leakage_power` (the same routine as the writer's) over the supply, read from `results.json`, and the written corners come from the kit comparison's verdict. sky130 cells are given every figure too, each row marked with the reason that its Liberty is not written. Table 2 names no type for inv_1 and nand2_1, which are given static logic.

## 8.4 Open figures

The session's line classifier judges every line of each run, so an error, a warning or any stepping fails it. A failed run gets no value, and its figures and every figure that needs them are open in the report. `foldleak fit` fails unless the items with open figures are exactly the `foldleak:fit:KIT/ITEM` rows of `signoff/pending`.

In this release the only one is sky130 pfet_01v8_lvt, whose models are binned from L = 0.35 um, so ngspice finds no model at 0.15 um.

A current read from a cell's results is given only from 1 fA up, the re-solve's floor. The sky130 ground-pin current of nand4_1 with every input low lies under it at every corner at or below 25 C.

## 8.5 Run time

The fit took 18.5 s for sky130's 49 decks and 1.3 s for sg13g2's 18, one process per kit and one ngspice thread per deck, in a run of `make fit` whose reports equal the committed ones (foldleak 0.1.0 fit, ngspice-45).
