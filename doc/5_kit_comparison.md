# 5. Kit comparison

`foldleak compare --kit KIT` sets the characterised states at each of the kit's reference corners against the kit's own Liberty of the same corner, and its verdict decides which cells and corners are written. `foldleak assemble` then writes the libraries from the verdict. The kit's Liberty (`tables` in `kit.toml`) is read at run time and never copied.

## 5.1 Matching

The comparison reads `results.json` of every cell of `kit.toml` at each reference corner. Both `when` strings are parsed into values of the inputs and the stored value (Q), so pin order and `&` or `*` play no part. Any other output term in the kit's string must agree with the output's function and is then dropped. Every kit state must match exactly one of our states, and groups of one state on different `related_pg_pin` are summed.

The kits' tables leave a three-state output open, so such a cell is matched on its enabled states as written and on its floating states (section 3.1), and its held states are not compared.

## 5.2 Bounds and leave-out rules

The error of a state is |ours - kit| / kit. Its median must be at most 50% for each cell at each reference corner, for each reference corner over its written cells and for the kit over its written reference states.

The leave-out rules are listed below in the order they are applied.

1. A cell that misses at a reference corner is left out of that corner.
2. A reference corner whose remaining cells miss, or that has none left, is left out whole.
3. An unshipped corner is written for a cell only when the cell passes at every reference corner that shares its process or its temperature, and at the reference corners of the nearest reference temperature on each side of its own (one side only beyond the range), so that a corner between 25 C and 125 C is never written from its 25 C figure alone. On sg13g2 an added 85 C corner therefore needs typ_1p20V_25C and slow_1p08V_125C. A corner that shares neither its process nor its temperature with any reference corner fails the comparison.
4. Each corner takes the smallest drive that it writes of each function of `[mapping]`, equal drives in the order given. A corner without an inverter, a buffer or a two-input gate is left out whole, because ABC cannot map a design onto it. A corner without a flip-flop is written, and its mapping report says that registers cannot be mapped.
5. `foldleak assemble` writes each remaining corner's library and holds it to the design check of section 6.4 before it is published. A library that misses it is removed and the corner is left out whole with the check's figures.

The mapping candidates are characterised at every corner with the cells of `kit.toml`, and are listed below.

| Function       | sky130_fd_sc_hd                    | sg13g2_stdcell                     |
|----------------|------------------------------------|------------------------------------|
| inverter       | inv_1, inv_2, inv_4                | inv_1, inv_2, inv_4                |
| buffer         | buf_1, buf_2, buf_4, buf_8         | buf_1, buf_2, buf_4, buf_8         |
| two-input gate | nand2_1, nor2_1, and2_1, or2_1     | nand2_1, nor2_1, and2_1, or2_1     |
| flip-flop      | dfxtp_1                            | dfrbpq_1 (with reset)              |

The chosen cells of each written corner are given in the comparison's report and in `build/lib/KIT/mapping_CORNER.txt`, which the mapping and design checks read. Every candidate that the corner does not take is passed to `abc` and `dfflibmap` as `-dont_use`.

## 5.3 Pending rows and reports

Each left-out cell or corner is given as a pending row (`KIT:liberty:FULLCELL/CORNER/present` or `KIT:liberty:CORNER/present`) with its measured median error and the run that measured it. `signoff/pending` lists each corner left out with its measured median error, and each part of the specification not built yet. A kit with no written reference state has no per-kit figure, and its report says so.

The command fails on any reading or matching error and on a per-kit median that misses. It prints a histogram of log10(ours / kit) in tenth-decade bins over every compared state. The last reports of both kits are kept under `reports/`.

## 5.4 Written corners of this release

The written corners of this release are listed below, from the comparison run recorded in `reports/compare_KIT.txt` (foldleak 0.1.0 compare, ngspice-45) and the design check of `foldleak assemble` in the same `make`.

| Kit             | Written                                                                                                          | Left out     |
|-----------------|------------------------------------------------------------------------------------------------------------------|--------------|
| sg13g2_stdcell  | typ_1p20V_m40C, typ_1p20V_25C, typ_1p20V_125C, typ_1p20V_150C, slow_1p08V_125C, fast_1p32V_m40C (every cell)     | none         |
| sky130_fd_sc_hd | none                                                                                                             | every corner |

In that run every sg13g2 cell lies within 0.8 to 6.5% (median) of the kit's tables at all three reference corners, dlhq_1 within 1.1 to 5.9%, and the kit's median is 3.7% over 396 written reference states. Every sg13g2 corner maps onto inv_1, buf_1, nand2_1 and dfrbpq_1.

On sky130 nand4_1 and buf_8 miss at every reference corner, and every cell misses at tt_100C_1v80 (97.2% over all its cells), so no corner that needs tt_100C_1v80 is written. The mapping candidates let two corners pass the comparison: tt_025C_1v80 takes inv_1, buf_2 and nand2_1, and ss_n40C_1v60 inv_1, buf_2 and nor2_1, with 20.2% as the kit's median over their 56 states. ff_n40C_1v95 keeps no two-input gate (nor2_1 50.8%, and2_1 51.8%). Both written libraries then miss the design check's bound on the smallest instance, while they lie within 0.13% of the flattened op: at tt_025C_1v80 the difference is 20.9%, 5.4% and 23.9% of the smallest instance (nand2_1 with both inputs low, 58.6 fW), and at ss_n40C_1v60 81.1%, 17.5% and 17.8% (inv_1 with A low, 16.1 fW). So no sky130 library is written, and both corners stand on `signoff/pending` with these figures. The sky130 latch meets the tables at tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95 (29.4, 29.6 and 34.8%) and misses at tt_100C_1v80 (97.6%). The scan flip-flop misses at all four (71.0, 96.7, 60.2 and 86.4%).

The audit in `reports/audit_sky130_fd_sc_hd.txt` shows that the kit's own tables are inconsistent. ss_100C_1v60 leaks more than tt_100C_1v80 in every state of the cells of `kit.toml`, at a lower supply, and the inverters' input-high leakage barely grows with width at 100 C and falls with it at 25 C.

## 5.5 Audit of the kit's tables

`foldleak audit --kit KIT` reads only the kit's own files (its Liberty files, its cell netlist and the files of its tt model section), so that a miss in the kit comparison can be traced to the table.

Every `.lib` file in the folder of the kit's Liberty header is named by its operating conditions and `nom_*` attributes, and a file whose name does not end in its conditions fails. A CCS noise copy beside its plain twin is skipped. Each slow or fast table is set against every typical table at the same temperature for the cells of `kit.toml`, state by state on logic values, with output literals dropped. A kit with no such pair, such as sg13g2, whose typical tables are at 25 C only, is reported as such, and no tables are compared across temperatures.

For every inverter (`inv_N`) of each typical table the report gives the leakage with the input high, the drawn PMOS width and the least-squares slope of log leakage against log width. The width is w times m over the p-channel devices. w is taken as the total over the fingers, as sg13g2's model wrapper uses it, and the netlist's lengths are scaled by any `.option scale` in the files of the kit's tt model section.

The audit passes no judgement. It fails only when it cannot run, for example on an unreadable file, a state that matches no state or two, or a netlist line it cannot read.

## 5.6 Study of extracted netlists

`foldleak study-extracted --jobs N` repeats the oracle's runs of the combinational sky130 cells on Magic-extracted netlists beside the kit's plain ones, at tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60 and ff_n40C_1v95. It first runs `signoff extract signoff/sky130_fd_sc_hd.toml CELLS -j 1 --out build/study/extract --to build/study/extracted` from the project root, then renders and runs one oracle deck per cell, corner and netlist with the kit's options.

Its text gives the median ratio of extracted to plain power per cell and corner, and for the states that differ most, the change in every source's current and the source that carries it. Both netlists are also set against the kit's table of each reference corner through the kit comparison's own matching. For each cell and corner the text gives the median error and the median ratio to the kit of the plain netlist, of the written flow as `foldleak compare` finds it and of the extracted netlist, with the pooled medians of each corner. A state that the matching turns down, such as one at or below zero power, is listed with the reason and gives no figure.

Every plain median ratio is held against the written flow's, and a difference of more than 5% is listed. The figures of the shared study *sky130 shipped leakage against the open models* (section 2) are set beside ours, and each counts as reproduced within 5%.

The kit's tables and the written flow's records are read before the first run, and a missing one fails the study. A run with any line that the session rejects, stepping and the pseudo-transient operating point included, is listed as failed with its log and the kinds of trouble it printed. It has no value, and a corner that holds it is not pooled.

`make study` makes the sky130 comparison first, then runs the study and copies its text to `reports/study_extracted_sky130.txt`. The libraries are written from the plain netlists. Latches, flip-flops and three-state cells are not studied, because the study's decks set no stored value and hold no output. The committed text was made when the kit's cells were nand4_1, buf_8, inv_1 and nand2_1, and it has not been run again since mux4_1 joined them.
