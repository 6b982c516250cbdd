# 6. Oracle and design-level checks

The written libraries are judged three ways. The oracle solves every state again in a deck of its own. The OpenSTA power check and the design check judge the libraries as a mapped design uses them. signoff's own checks (logic, liberty, arcs, rebuilt) judge the libraries against fresh ngspice runs of the same netlists and options.

## 6.1 Oracle

`foldleak oracle` renders its own deck from `kits/KIT/oracle.sp`, with one instance of the cell per state and its own sources, and runs it with `ngspice -b`. Every written `leakage_power` value, read back through the reader, must lie within 5% or 0.1 fA times the supply, whichever is larger. The written `cell_leakage_power` is held to the same bound against the mean of the oracle's own states with every pin at 0.5.

The oracle keeps its own code for what the worker also computes. Its input pins come from the subcircuit's ports and the pin directions of the kit's Liberty, its power sum is its own, and its deck keeps the model library's `.lib` line (section 1.5). Both decks fail on a subcircuit port that is neither a supply, a driven input nor an output.

A three-state output is held by an ideal source at the state's level in each disabled state and left open in each enabled state, with a `.nodeset` of the output to its logic level. Without the nodeset, sg13g2 ebufn_2 at fast_1p32V_m40C falls into gmin stepping in the oracle's deck too.

The states of a latch or flip-flop are enumerated from the kit's group in code of the oracle's own. Each stored state is set with `.nodeset` on the storage node and its complement in that state's instance. The master latch of sky130 sdfxtp_1 holds Q while the clock is high, so it is set as well in those states and only in those, because a nodeset against a master that follows its data sent the op into gmin stepping. Every stored instance's storage node, complement and output are printed and must lie within 10% of the supply from the rails that its state names, or the state fails. The output is read too, because a storage pair named the wrong way round sets the other value and still reads back at the rails of its nodesets (`tests/oracle_readback.rs`).

Two stored states that differ by less than the bound cannot be told apart by it. Exchanging the `when` strings of sg13g2 dlhq_1's states with D and GATE low, which differ by 3.9% at typ_1p20V_125C, passes with errors of 3.760% and 3.907% in `tests/oracle_check.sh`, and stands on `signoff/pending` as a listed miss.

`oracle --lib FILE` checks another library and writes `build/reports/oracle_KIT_CORNER__FILE.txt`, so that the corner's own report is never overwritten.

## 6.2 Design under check

`designs/leakdemo.v` holds a nand4 that drives an inverter and a buffer, a 4:1 multiplexer, a latch whose output feeds a two-input NAND, and two three-state drivers that share one bus with complementary enables, so that exactly one drives it. `foldleak map-design --kit KIT` maps it onto every written library with `synth/leakdemo.tcl` (`synth -flatten`, `dfflibmap`, `abc -liberty`) and names instances `uN` and internal nets `nN`.

The latch is mapped by `dfflibmap`, which finds sg13g2 dlhq_1 a direct match for a positive latch. The buffer and the three-state drivers are kit-neutral modules (`leak_buf`, `leak_tribuf`) that `kits/KIT/leakdemo_map.v` binds to buf_8 and ebufn_2, because ABC leaves a plain connection unbuffered and does not map three-state drivers. The latch and the three-state bus are compiled in by a define (`kits/KIT/design.toml`) only where the corner's library holds the cell, and the reports name a function that is left out.

The design has no scan flip-flop, because no library of this release writes one (sg13g2 has none without reset, and sky130 writes no library). On sg13g2 the mapped design has nine instances: nand4_1, mux4_1, dlhq_1, nand2_1, buf_8, two inv_1 and two ebufn_2.

The two checks are listed below.

| Check         | Command                        | Compared                                                                                          | Bound                                                                | Runs per written corner |
|---------------|--------------------------------|---------------------------------------------------------------------------------------------------|----------------------------------------------------------------------|-------------------------|
| OpenSTA power | `foldleak power-check --kit KIT` | OpenSTA `report_power` leakage on the written library against `foldleak power` from `results.json` | 1% per instance and in total                                         | three probability sets  |
| Design        | `foldleak design --kit KIT`    | the sum of the written states of every instance against one `ngspice -b` op of the flattened netlist | 5% of the op, and 5% of the smallest instance's written state       | three vectors           |

## 6.3 OpenSTA power

`foldleak probabilities` gives every net of the mapped netlist its probability of being high. The inputs and the latch's stored value (`q`) are independent at the probabilities of one set in `designs/leakdemo.probabilities`. Every assignment of nonzero weight is evaluated with the functions of the kit's own Liberty, and the other nets follow exactly. At most 16 inputs and stored values are enumerated. The sets are every input at 0.5 (`half`), every input at 1 (`ones`) and a fixed set of unequal values (`mixed`).

`sta/leakage.tcl` sets each input port and every pin of every instance from that file with `set_power_activity` at density 0, and writes `report_power` in JSON, in total and per instance. `foldleak power` reads the same file and each cell's `results.json`, never the library. Each state weighs the product of its pins' probabilities, taken as independent as OpenSTA takes them. Probability that no state covers is charged at the oracle's own mean, never the writer's. Any line that OpenSTA prints fails the run, and so do a report that does not parse and an instance on one side only.

The check shares its state values with the writer, because both come from `results.json`, so a wrong simulation passes it. It catches what the library adds to them: a wrong `when`, pg pin or unit. It cannot see `cell_leakage_power`, because the states of every default cell cover all of its probability. The oracle judges the mean.

Note that OpenSTA 3.1.0 carries static probabilities along timing arcs, and only the timed cells of the typ_1p20V_25C library have them, where OpenSTA takes Z's probability from A. A user of `report_power` on them must set the probability of every instance pin that a `when` names (inputs, Q and Z) with `set_power_activity -pins`, or annotate every net from SAIF or VCD. Otherwise a net driven by a cell is taken at 0.5, and a latch's Q follows its D through the `latch` group. With nand4_1 driving inv_1 and buf_8 at sg13g2 typ_1p20V_125C and the inputs at 0.3, 0.8, 0.6 and 0.1, OpenSTA charged inv_1 at its 0.5 mean (2.43 nW) where the propagated probability of 0.9856 gives 3.48 nW.

## 6.4 Design check

The design check re-simulates. For each vector of `designs/leakdemo.vectors` (all low, all high and one mixed) `foldleak design` sets the inputs and the latch's stored value, propagates the logic levels through the mapped netlist with the functions of the written library, and sums the one written `leakage_power` group of each instance whose `when` agrees with its pins. A stored value must equal the latch's data where the latch is open.

The netlist is then flattened in `kits/KIT/design.sp` to the kit's subcircuits, with the kit's supplies and options, an ideal source on each input at its level and the outputs open. The disabled three-state driver's output is held by the enabled one, so its written state names Z. A latch that holds is set by `.nodeset` on its storage node and complement, as in the oracle. Every net that a cell drives starts at its logic level by `.nodeset`, because with every input high at typ_1p20V_m40C the design fell into gmin stepping from ngspice's default start. One op per vector sums V times I over every source, and any line that the oracle's classifier rejects fails the run.

The written state sum must match the flattened op within 5%, and the difference must also lie within 5% of the smallest instance's written state. `foldleak assemble` runs this check on every library that the kit comparison writes, before it is published, and leaves out a corner whose library misses it, with the check's figures as its pending reason. The report prints each vector's difference as a share of the smallest instance. The second bound is there because inv_1 written 1.5 times too high at typ_1p20V_125C is only 3.8%, 2.4% and 4.5% of the sum on the three vectors. `foldleak design --kit KIT --corner C --lib FILE` runs the check of one corner on another library and prints its report without writing it.

## 6.5 Results of this release

In the run of this release every sg13g2 corner passed both checks. The largest OpenSTA difference was 4.8e-5% (an instance) and 2.4e-5% (a total), which is the rounding of the written values to seven digits. The largest design error was 0.014% of the op and 1.13% of the smallest instance (typ_1p20V_150C, all high, in `build/reports/design_sg13g2_stdcell.txt` of `make design`). sky130 writes no library, so both of its reports say that nothing was judged.

The checks are themselves tested as listed below.

| Script                  | Run by        | Cases                                                                                                                                                                                   |
|-------------------------|---------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| `tests/power_check.sh`  | `make power`  | a copy of a written library fails when inv_1's state A is scaled by 1.011, 1.02 or 0.989, when its state !A is moved to VSS, or when its leakage unit reads 1nW, and passes at a scale of 1.009. A latch with D and GATE at unequal probabilities is run in both orders. |
| `tests/design_check.sh` | `make design` | the design is mapped onto a library without dlhq_1 and ebufn_2, and a copy of the typ_1p20V_125C library with inv_1 scaled by 1.5 fails while the written one passes |
| `tests/oracle_check.sh` | `make oracle` | the written typ_1p20V_125C library passes with its 12 read-back levels of dlhq_1, and the exchange of dlhq_1's two stored states with D and GATE low is recorded as a listed miss |
