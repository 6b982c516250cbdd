.. ---------------------------------------------------------------------------
.. design_review.rst : findings against the plan and what covers each
.. ---------------------------------------------------------------------------

=============
Design review
=============

The plan, and each later change to the architecture, is reviewed by reviewers who had no part in the work and are given only the requirements and the plan. They work concrete cases through it and report only faults that they can show, and each finding is kept below as one row with its label, which is unique within its section.

1. Findings
===========

The first review of the plan, made before any design work, gave the findings below. Findings 2, 5 and 7 are kept with their fixes as built in sections 8 and 13.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Bottom NMOS of sky130 nand4_1 (gate D) at twice its length moves state A&B&C&!D by at most 5.5 pA (48.8 to 43.4 pA at 150 C), under the oracle's 10 pA floor, so the fault is never caught there. Editing a file in a run folder does not plant it, because make does not rerun the worker.
     - high
     - The fault is a patch to the step that prepares the worker's netlist, planted in the sg13g2 configuration and judged at typ_1p20V_25C (31.5 to 83.7 pA). The sky130 case stays listed as a miss.
     - The ``long_bottom_nmos`` fault of section 7, a patch to ``prepare_netlist`` in ``src/worker/``. The sky130 case is ``foldleak:part:fault_long_bottom_nmos_sky130``.
   * - 3
     - Four fault copies each rerunning the whole oracle put one CI run near 100 CPU minutes. The nand4_1 ``when`` swap is invisible on sky130 at 25 C.
     - high
     - Oracle results are cached like worker results. Each fault's command checks only the kit, corner and cells that its patch touches, at the corner where the fault shows.
     - The oracle cache (``src/check/``). Each fault's command is given in section 7. CI prints the wall time of every stage.
   * - 4
     - The cache key hashed only the top model file, and a killed worker left a partial entry that later runs hit.
     - medium
     - The key covers the rendered deck, every file it includes through ``.include`` and ``.lib`` sections, the OSDI files of the start-up file, the start-up file, the option commands, the state list, the ngspice version and the characteriser's build. Entries are written under a temporary name and renamed, and a hit is checked for its state count and completeness.
     - ``worker::cache::tests::changed_include_misses`` (a file two includes deep), ``changed_option_misses``, ``truncated_or_incomplete_entry_misses`` and ``missing_include_fails``.
   * - 6
     - sky130 storage cells use ``special_nfet_01v8``, which had no reference device.
     - medium
     - Device types are read from the netlists, and the fitter fails on a type with no reference device. ``special_nfet_01v8`` is a reference device at 0.39/0.15 um.
     - ``study::fit::netlist::tests::device_type_without_reference_device_fails``, ``study::fit::tests::cell_with_a_device_type_without_reference_device_fails`` (sky130 dlxtp_1 with the device taken out) and ``sky130_storage_cells_use_special_nfet``. The fit of both kits (``reports/fit_sky130_fd_sc_hd.md``) gives dlxtp_1 and sdfxtp_1 their k_design at every corner.
   * - 8
     - N counted netlist lines, so sg13g2 buf_8 (4 lines, 22 fingers) gave k_design 5.5 times too high.
     - medium
     - N is the sum of ng times m.
     - ``study::fit::netlist::tests::sg13g2_buf_8_counts_22_fingers_on_4_lines`` and ``study::fit::tests::sg13g2_buf_8_gives_n_of_22``, both on the kit's netlist.
   * - 9
     - ``cell_leakage_power`` as an equal-weight mean overstates the disabled ebufn_2 states.
     - low
     - The probability-weighted mean over reachable states, from one routine shared with ``foldleak power``.
     - ``worker::weight::tests::three_state_disabled_states_weigh_half`` and ``unequal_probabilities_in_both_orders``. The writer calls the same routine (``liberty::write::cell_leakage_w``). Made-up unequal values (8.75 pW where equal weights give 6.667 pW), in both orders: ``liberty::write::tests::disabled_three_state_states_weigh_half_in_cell_leakage_power`` and ``check::oracle::tests::disabled_three_state_states_weigh_half_at_half``.

2. Findings while building the first slice
==========================================

The cases below were met while the first slice was built, and each was shown by the short ngspice run that the table names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - A cold ``op`` of sg13g2 nand2_1 and nand4_1 at typ 125 C with abstol 1e-18 A fails Newton and falls into gmin and source stepping, whatever itl1 (1000 and 10000 tried). At -40, 25 and 150 C it converged.
     - high
     - abstol is set per kit in ``kit.toml``. It is 1e-16 A on sg13g2, where every cell and corner tried converged directly and gave the same six digits as the states that converged at 1e-18. signoff's ``[spice] options`` follow each kit.
     - ``make`` at typ_1p20V_125C. Any stepping line fails the worker (``spice::session::trouble``).
   * - 11
     - The PSP103 models of sg13g2, loaded as OSDI, ignore ngspice's gmin. The supply current of an inverter was identical to every digit at 1e-18, 1e-17 and 1e-12 S, so the re-solve at ten times gmin can never fail there.
     - low
     - None needed for the leakage, because gmin adds no shunt to those devices. The re-solve could not fail there, which repair case 1 of section 5 fixes.
     - Session probe of the first slice (inverter, three gmin values).
   * - 12
     - Input sources written with both ``dc`` and ``pwl`` make ngspice print ``dc value used for op instead of transient time=0 value`` on stderr once a state raises the input, which fails the run.
     - medium
     - Inputs are DC sources. The capacitance ramp is set by ``alter @SRC[pwl]`` after every state has been solved. Since the re-solve now follows the ramps, each later state holds the waveform at its DC level, which ngspice takes without the note.
     - ``make``. The note fails the worker through the stderr rule.
   * - 13
     - The first timestep of a sky130 capacitance ramp stalls (``Timestep too small ... trouble with node v_d#branch``) at abstol 1e-18 A.
     - medium
     - The ramps run after ``option abstol=1e-15``, which changes a pin's charge by under 1e-24 C against about 3e-15 C, and is part of the cache key.
     - ``second_simulation`` tests (inv_1 capacitance against Cox W L by hand).
   * - 14
     - The gmin agreement as first written took 1% of the first figure only, so 100 against 101.01 pA failed in one order and passed in the other.
     - low
     - 1% of the smaller figure, or 1 fA.
     - ``worker::results::tests::resolve_agreement_bounds`` (both orders).
   * - 15
     - The DC part came from one sample carrying trapezoidal ringing: sg13g2 buf_4 A's fall_capacitance read 11.7 % low.
     - medium
     - The DC part is the mean over the window's last 0.5 ns.
     - ``tests/ramp_step.rs`` (buf_4 A, the step against half of it).

3. Cases from the second review of the plan
===========================================

The cases below were raised from the plan alone and run here at the shortest simulation that shows them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - What was run and found
     - Severity
     - Fix
     - Test, run or pending row
   * - 1
     - One batch op of all 16 nand4_1 states per netlist and temperature against the kit's tables. The plain sky130 netlist gave ours/kit medians of 1.98 at 25 C and 0.18 (0.019 to 0.60) at 100 C. A Magic-extracted netlist gave 0.43 at 25 C and 0.77 at 100 C, and at -40 C its states fell to 1e-17 W and below, some negative, which is floating-point residue. The case holds for the plain netlist.
     - high
     - sky130 tt_125C_1v80 and tt_150C_1v80 are left out of the written libraries, judged like for like against the kit's tt 1.8 V table at 100 C. They come back once one netlist meets the kit comparison at every sky130 table.
     - ``signoff/pending`` rows ``sky130_fd_sc_hd:liberty:tt_125C_1v80/present``, ``tt_150C_1v80/present``, ``foldleak:part:sky130_netlist`` and ``foldleak:part:kit_comparison``.
   * - 2
     - The oracle's 10 pA floor is 18 pW at 1.8 V, above every sky130 nand4_1 state at -40 C (1.9e-14 to 1.1e-11 W in the first library), so a written zero passed there. The case holds.
     - high
     - The floor is 0.1 fA times the supply. The first libraries agree with the oracle within 0.52% at every state. The gmin check's floor is 1 fA, above the 0.43 fA largest shift that was measured.
     - ``check::oracle::tests::floor_just_inside_and_past`` (a written zero against 0.055 pW fails) and ``make oracle``.
   * - 3
     - Not run, because the kit comparison was not built. The rule is in the pending row of the comparison.
     - medium
     - Each cell's own error at each reference corner is judged as well as the pooled figure.
     - ``foldleak:part:kit_comparison`` when raised. The comparison was then built as section 8 describes.
   * - 4
     - Not run, because storage cells were not built. The rule is in the pending row of the latch.
     - medium
     - The two transparent states are written as ``D&GATE`` and ``!D&GATE``.
     - ``foldleak:part:cell_dlxtp_1`` when raised. Built as row S1 of section 10.

4. Review of the first slice's changes
======================================

The changes above were reviewed by a reviewer who had no part in them and was given only the requirements and the amended plan. Each finding below was shown with ngspice probes of the reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test, run or pending row
   * - R1
     - tt_n40C_1v80 is written from the plain netlist, which misses the kit's -40 C tables. Simulated at the kit's own corners, the four cells' 24 states were 188% off at ss_n40C_1v60 and 195% at ff_n40C_1v95. The tt states read 3.60 and 2.23 of those tables.
     - high
     - Not left out then, because the kit ships no tt table at -40 C, so no like-for-like comparison exists. The plain netlist's -40 C states are judged at ss_n40C_1v60 and ff_n40C_1v95 by the kit comparison, and tt_n40C_1v80 leaves with those corners if they fail.
     - ``foldleak:part:sky130_netlist``, ``foldleak:part:kit_comparison``.
   * - R2
     - The rule for bringing back the hot corners named only the 100 C table, which the extracted nand4_1 passes (0.774) while it misses at 25 C (0.434).
     - medium
     - The hot corners come back only for a netlist that meets every sky130 table (25 C, 100 C and both -40 C tables).
     - ``sky130_fd_sc_hd:liberty:tt_125C_1v80/present``.
   * - R3
     - The extracted netlist cannot be judged at -40 C. nand4_1 at ss_n40C_1v60 needs gmin stepping with Sparse and KLU, and Sparse and KLU give 1.83e-16 and 2.97e-16 W for its all-low state at tt.
     - medium
     - Listed with the netlist study.
     - ``foldleak:part:sky130_netlist``.
   * - R4
     - A ramp set by ``alter @SRC[pwl]`` stays on the source, so a later pin's ramp also moves the earlier pin (B of nand4_1 read 1.333 fF against 1.473 fF).
     - high
     - Already handled, because the worker puts a flat ramp at 0 V back on each source after its measurement. A probe ramped A, reset it, then ramped B, and A stayed at 0 V while B's charge equalled a fresh deck's. The worker now also fails a ramp during which another input moves more than 1 mV.
     - ``worker::characterise::tests::held_input_bounds`` and every worker run.
   * - R5
     - sg13g2 ebufn_2, enabled with A and TE_B low, at fast_1p32V_m40C falls into gmin stepping from any start at abstol 1e-15 to 1e-18, and converges in 10 iterations with ``.nodeset v(Z)=0``.
     - medium
     - Each enabled state starts its open output at its logic level through a start node that carries a ``.nodeset`` (section 9, T1). The oracle starts each enabled output with a ``.nodeset`` of its own (T2).
     - ``make`` at fast_1p32V_m40C, where any stepping line fails the worker and the oracle, and ``tests/three_state.rs``.
   * - R6
     - Ramping every pin after every state would cost about 16.5 and 27.6 CPU minutes for mux4_1 alone.
     - none
     - The case does not hold, because each pin is ramped once, in the first state, after every state has been solved.
     - ``simulate`` in ``src/worker/``.
   * - R7
     - The ``when`` swap fault was to be judged at tt_125C_1v80, which is no longer written. At tt_n40C_1v80 the two states are 1.087e-11 and 1.868e-14 W, and the doubled length moves A&B&C&!D there by 0.2%.
     - low
     - The fault is to be judged at tt_n40C_1v80. The length fault stays a listed miss on sky130.
     - The ``when_swap`` and ``long_bottom_nmos`` faults and the sky130 length miss of section 7.

The reviewer did not reproduce the reason for the sg13g2 abstol of finding 10 (section 2). Single-state cold ops of nand2_1 and nand4_1 at 125 C converged at 1e-18, and the stepping was seen on the first op of the worker's state walk (all inputs low) and in the counting-order walk of the first slice's probe, so abstol stays at 1e-16, at which both converged everywhere.

5. Repair of the first slice
============================

A read of the first slice's code found the holes below, each with a case that was run or read. Each was fixed at its cause, and no bound of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The solver-floor re-solve could not fail on sg13g2. Its PSP models, loaded through OSDI, ignore gmin, so ``power_gmin10_w`` equalled ``power_w`` in every sg13g2 state.
     - high
     - The re-solve raises gmin to 1e-17 S and adds ``option rshunt=1e17``, a shunt of the same conductance from every node to ground, after the capacitance ramps (ngspice cannot take a shunt away once set). The agreement stays 1% or 1 fA times the supply. ``results.json`` records the commands and ``power_resolve_w``. Measured shifts of inv_1 are +2.85e-17 W (!A) and +2.48e-17 W (A) on sg13g2 typ_1p20V_125C, and +2.95e-16 W (!A) and +2.21e-16 W (A) on sky130 tt_n40C_1v80.
     - ``second_simulation`` tests (every state's shift printed, at least one must move on each kit) and ``worker::results::tests::resolve_agreement_bounds`` (just past 1% and just past 1 fA, both orders).
   * - 2
     - ``characterise --cell dfxtp_1`` exited 0 with 4 states, ``IQ`` as a function, no ``ff`` group and no clock.
     - high
     - A cell with an ``ff``, ``latch`` or ``statetable`` group (the reader now reads statetable) or a three-state output fails with a message that names the missing method.
     - ``worker::characterise::tests::cells_are_prepared_by_their_kind`` (dlclkp_1's statetable fails, and nand4_1, dlxtp_1, sdfxtp_1, dlhq_1 and dfxtp_1, whose pair is found in the netlist, are prepared). Three-state cells, latches and flip-flops are built as sections 9 and 10 describe.
   * - 3
     - The oracle used the worker's ``power()`` and ``input_pins()``, and both decks left an unlisted port undriven, so a sum of the delivering terms only or a dropped pin passed both.
     - high
     - The oracle takes its inputs from the subcircuit's ports and the kit Liberty's pin directions, and sums V times I itself. Both decks fail on a port that is neither a supply, a driven input nor an output.
     - ``worker::characterise::tests::deck_with_an_undriven_port_fails``, ``check::oracle::tests::deck_with_an_undriven_port_fails``, ``own_pin_list_comes_from_the_subckt_ports`` and ``power_without_the_input_terms_fails_where_an_input_carries_current`` (sg13g2 nand4_1 at typ_1p20V_25C, 11 of 16 states caught, all high 32% off).
   * - 4
     - Nothing simulated ``cell_leakage_power``.
     - medium
     - The oracle recomputes the mean with every pin at 0.5 from its own states, with a weighting of its own, and holds the written value to the state bound.
     - ``check::oracle::tests::written_mean_off_by_6_percent_fails`` (6% fails, 4.8% passes, a missing mean fails) and ``mean_at_half_by_hand``.
   * - 5
     - The cache key hashed foldleak's executable only, so a rebuilt libngspice, code model or a changed qualified range gave the same keys.
     - medium
     - The key hashes the libngspice mapped into the worker (read from ``/proc/self/maps``), the ``ngspice`` program the oracle runs (found on PATH and run by that path), ngspice's own start-up file, every code model and OSDI file that either start-up file loads, and the qualified range.
     - ``worker::cache::tests::changed_simulator_misses``, ``kit_startup_naming_an_absent_file_fails`` and ``worker::characterise::tests::changed_library_or_qualified_range_misses``.
   * - 6
     - Changing typ_1p20V_150C's temperature left make with nothing to do.
     - medium
     - ``foldleak stamp`` keeps one stamp per kit and corner with the corner's record and a key over its model section, start-up files, OSDI files and simulator, rewritten only on a change. The corner's fragments depend on it, on kit.toml and on the template.
     - ``tests/stamp_check.sh`` in ``make test`` (150 C changed to 140 C in a copy, that corner's four fragments rebuilt and no other, the library says 140) and ``kit::stamp::tests``.
   * - 7
     - The 150 C mapping report and fragments carried no extrapolation mark.
     - low
     - Every output at an extrapolated corner says that its values are an extrapolation of the models. These are the library header, each fragment, ``results.json``, the oracle and the mapping report, which copies the library's sentence.
     - ``tests/extrapolation_check.sh`` in ``make test`` (typ_1p20V_150C marked, typ_1p20V_125C not) and ``liberty::write::tests::extrapolated_fragment_carries_the_mark``.
   * - 8
     - A kit header without ``current_unit`` had "1mA" written, and the voltage and time units had defaults too.
     - medium
     - The reader keeps an absent unit absent, and the writer fails on any unit that the kit's header does not give.
     - ``liberty::write::tests::every_written_unit_comes_from_the_kit``.
   * - 9
     - ``characterise --help`` answered "--help needs a value", a repeated ``--kit`` took the last, and ``oracle --lib`` overwrote the corner's report.
     - low
     - clap, with ``--help`` on every subcommand and an error on a repeated or unknown flag. ``oracle --lib FILE`` writes ``oracle_KIT_CORNER__FILE.txt``.
     - ``tests/cli.rs`` and ``check::oracle::tests::nw_under_uw_library_fails_the_run`` (report path).
   * - 10
     - Unit tests wrote into the repository's ``build/`` and left folders under ``/tmp``.
     - low
     - ``check::oracle::run`` takes a build folder. Every test writes into a temporary folder of its own that is removed when the test ends, including the session cases, which ran in ``target/tmp``.
     - ``cargo test`` leaves no ``build/oracle``, ``build/cache/oracle`` or ``/tmp/foldleak-*``.
   * - 11
     - ngspice 45's pseudo-transient operating point prints "Transient op ... finished successfully" on an unsettled state, and the classifier had no word for it.
     - high
     - Any line that names the transient op fails the worker and the oracle (a "timestep too small" line keeps its own name).
     - ``tests/session.rs`` ``troubled_lines_are_named`` and ``check::oracle::tests::trouble_line_fails`` (the line alone).
   * - 12
     - A sky130 worker spent about 8 s of its 11 s loading ``.lib sky130.lib.spice tt``, because ngspice opens every include of the library once per section (19 sections).
     - medium
     - The worker's deck holds the section's own lines (its ``.param`` lines, and its ``.include`` and nested ``.lib`` lines with absolute paths, from ``kit::models::section_lines``). The oracle keeps the ``.lib`` form. The cache key still covers every included file and the section's own text. The sky130 nand4_1 worker fell from a median 8.0 s to 0.69 s, and ``make -j3 all`` from an empty ``build/`` from about 16 s to 2.1 s, with byte-identical libraries.
     - ``tests/inline_section.rs`` (every cell of each kit, all inputs high, both forms by ``ngspice -b``, every current equal at 15 digits on sky130 tt_n40C_1v80 and sg13g2 typ_1p20V_125C), ``kit::models::tests`` and ``worker::cache::tests::changed_include_of_a_written_out_section_misses``.
   * - 13
     - The locked sky130 limits gained tt_100C_1v80, the kit's only hot table at tt and 1.8 V, as a reference corner.
     - low
     - The lock was copied again. The corner is not written until the kit comparison judges it.
     - ``signoff lock`` and ``sky130_fd_sc_hd:liberty:tt_100C_1v80/present`` in ``signoff/pending``.

6. Findings 14 and 15 of the second review of the plan
======================================================

The second review of the plan raised two findings that the repair of section 5 builds. Its findings 10 and 11 are kept in section 8, finding 12 in section 13 and finding 13 in section 12.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - Making every fragment depend on the whole limits file rebuilds every corner of a kit when one corner changes.
     - medium
     - One stamp per kit and corner (repair case 6), rewritten only when its content changes.
     - ``tests/stamp_check.sh`` in ``make test``.
   * - 15
     - Inlining the model section in both the worker's and the oracle's decks would hide a fault in the inlining from the oracle.
     - medium
     - The oracle keeps the ``.lib`` form (repair case 12).
     - ``tests/inline_section.rs`` (both forms, every cell of each kit at one corner). Every ``make oracle`` run compares the two forms' figures.

7. Planted faults
=================

Each fault of the plan's section 9.5 is a patch under ``tests/faults/`` and a ``[[fault]]`` entry of the sg13g2 sign-off configuration. signoff applies the patch to a copy of the project and its build and runs the entry's command on a clean copy and on the patched one. The clean run must pass, and the patched run must fail and print ``oracle misses``. Each command is ``make check-cells`` at the corner where the fault shows, which remakes that corner's fragments and holds the named cells to the oracle.

The faults are listed below with the state each is judged on. The figures are the written value against the oracle's, in watts, from ``make check-cells`` in copies of the tree, and ``signoff run --only faults`` printed the same figures and passed all four.

.. list-table::
   :header-rows: 1
   :widths: 12 20 7 21 18 22

   * - Fault
     - Failing case
     - Severity
     - Planted as
     - Command
     - Clean and faulted
   * - ``when_swap``
     - nand4_1 written with its all-high and all-low values under each other's ``when`` string.
     - high
     - The writer swaps the two ``when`` strings of nand4_1 alone.
     - ``KIT=sg13g2_stdcell CORNER=typ_1p20V_125C CELLS=nand4_1``
     - ``A&B&C&D`` 1.405934e-8 against 1.405935e-8 clean, 2.578492e-10 against 1.405935e-8 faulted (98.2%). ``!A&!B&!C&!D`` faulted 1.405934e-8 against 2.578492e-10 (5353%).
   * - ``nw_under_uw``
     - Leakage written in nW under ``leakage_power_unit : "1uW"``.
     - high
     - The header declares 1 uW and the cell writer divides by 1 nW. The header is shared, so all four cells are checked. The factor is the same at every corner.
     - ``KIT=sg13g2_stdcell CORNER=typ_1p20V_125C CELLS='nand4_1 buf_8 inv_1 nand2_1'``
     - Largest error 5.9e-5% clean. Faulted, all 28 entries (24 states and four means) are 999 times high, for example nand4_1 ``A&B&C&D`` 1.405934e-5 against 1.405935e-8.
   * - ``temp_125_at_25``
     - A 125 C corner simulated at 25 C by the worker.
     - high
     - ``render_deck`` writes ``.temp 25`` when the corner is at 125 C. The oracle's template is untouched.
     - ``KIT=sg13g2_stdcell CORNER=typ_1p20V_125C CELLS='nand4_1 buf_8 inv_1 nand2_1'``
     - nand4_1 ``A&B&C&D`` 1.405934e-8 against 1.405935e-8 clean, 3.181143e-10 against 1.405935e-8 faulted (97.7%). All 28 entries fail, from 66.2% to 97.7%.
   * - ``long_bottom_nmos``
     - nand4_1's bottom NMOS (XN3, gate D, source on VSS) at twice its length, in a state where it is off.
     - medium
     - ``prepare_netlist`` writes XN3 with ``l=260.00n`` in place of ``l=130.00n``. The oracle includes the kit's netlist.
     - ``KIT=sg13g2_stdcell CORNER=typ_1p20V_25C CELLS=nand4_1``
     - ``A&B&C&!D`` 3.775994e-11 against 3.775993e-11 clean (31.5 pA), 1.003803e-10 against 3.775993e-11 faulted (83.7 pA, 166%).
   * - sky130 length (listed miss)
     - The same doubled length on sky130 nand4_1 (X4, gate D, on VGND).
     - low
     - Not planted. Measured with the same change to ``prepare_netlist`` in a copy of the tree.
     - ``KIT=sky130_fd_sc_hd CORNER=tt_n40C_1v80 CELLS=nand4_1``
     - ``A&B&C&!D`` 1.264660e-13 clean, 1.266862e-13 faulted (0.17%), and the oracle passed it at 0.12%. At tt_125C_1v80 and tt_150C_1v80 the oracle failed it (7.4% and 11.2%), but both corners are left out. Listed as ``foldleak:part:fault_long_bottom_nmos_sky130``.

Finding 1 gave the 10 pA floor as the reason for the sky130 miss, but the floor has been 0.1 fA times the supply since case 2 of section 3, and with it the oracle catches the doubled length at both hot sky130 corners. When this table was made the case stayed a miss because tt_n40C_1v80 was the one sky130 corner written, and the kit comparison now leaves every sky130 corner out. The ``when`` swap is judged on sg13g2 at typ_1p20V_125C, the corner that section 9.5 of the plan names, rather than at sky130 tt_n40C_1v80 as row R7 proposed.

8. Kit comparison
=================

The kit comparison of the plan's section 9.2 is built as ``foldleak compare``, and the libraries are assembled from its verdict. The rows below give the review findings that bear on it and the cases met while it was built, with figures from the comparison run recorded in ``reports/compare_KIT.txt`` (foldleak 0.1.0 compare, ngspice-45).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - 2
     - Kit states matched as text cannot match storage cells, which name Q, or sg13g2 strings, which write mux4_1's pins in another order and sometimes use ``*``.
     - high
     - ``check::compare::assignment`` reads both strings as pin values. An output term is checked against its function and dropped, an output that carries the stored value is kept as Q, and every kit state must match exactly one of ours. Every sg13g2 string names the output (``&Y``), and all 96 kit states of the two kits matched.
     - ``check::compare::assign`` and ``check::compare::matching`` tests (reversed order, ``*``, Q, an agreeing and a contradicting output term, an unmatched and a doubly matched state) and ``kit_strings::every_when_of_our_cells_in_the_kits_tables_reads``. Pending as ``foldleak:part:kit_comparison`` until built. The parser, ``logic::parse_when``, is tested for reversed pin order, ``*``, a repeated pin and a disjunction in ``src/logic/``.
   * - 10
     - Hot corners judged against the nearest shipped table at another temperature.
     - high
     - Every reference corner is characterised at its own process, supply and temperature, sky130 tt_100C_1v80 included, and an unshipped corner writes a cell only where the cell is written at every reference corner of its process or its temperature.
     - ``check::compare::verdict::tests::cell_passing_at_25_c_and_missing_at_100_c`` (both orders) and the run above.
   * - 11
     - A per-kit median over left-out corners can never pass on sky130.
     - high
     - The per-kit median is taken over written reference states. sky130 writes none, so it has no per-kit figure and its report says so beside each left-out corner. sg13g2's is 3.5% over 72 states.
     - ``check::compare::verdict::tests::kit_with_every_reference_corner_left_out``.
   * - K1
     - Once every cell that passes on its own is kept, the pooled median of a reference corner and the per-kit median cannot exceed 50%, so those two gates can fail only on an empty set.
     - low
     - The gates are kept as the plan states them. A corner with no cell left is left out whole, and the report says which rule left it out.
     - ``check::compare::verdict`` tests. No failing case of the pooled gate exists to test.
   * - K2
     - With no sky130 library written, signoff stops every model check at its first item ("no [[corner]] has a lib").
     - medium
     - The four checks stand in ``signoff/pending`` as ``sky130_fd_sc_hd:CHECK:run`` rows beside the seven left-out corners. ``foldleak assemble`` fails when the configuration's libraries or the pending list's corner rows differ from the verdict.
     - ``liberty::assemble::tests``, ``make all``, and ``signoff run`` ends OPEN on sky130.

9. Three-state cells
====================

ebufn_2 of both kits is characterised with its disabled states held at 0 and at 1 and its enabled states open, in one loaded deck. The cases below were met while the method was built, and each was shown by the ngspice run that the table names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - An ``op`` in the session does not start from the solution before it. sg13g2 ebufn_2 enabled with A low at fast_1p32V_m40C, solved with Z held at 0 V through 1 ohm and then released to 1e30 ohm, fell into gmin stepping on the released ``op``, as it does from a cold start.
     - high
     - Z is connected to two start nodes, each carrying a ``.nodeset`` (0 V and the supply) and nothing else. ``alter`` connects the one at the state's logic level through 1 ohm, so it holds Z only while ngspice applies nodesets and floats with it after. Every state of both kits at all 13 corners then converged directly.
     - ``make``, ``worker::tristate::tests`` and ``tests/three_state.rs``.
   * - T2
     - The oracle's batch deck of sg13g2 ebufn_2 at fast_1p32V_m40C, with the enabled outputs open and no nodeset, fell into gmin stepping.
     - medium
     - The oracle writes ``.nodeset`` of each enabled output to its logic level. Held outputs get none.
     - ``check::oracle::tests::three_state_deck_holds_z_where_disabled_and_starts_it_where_enabled`` and ``make oracle``.
   * - T3
     - A holding network left on an open output could move its figure.
     - medium
     - The open resistor is 1e30 ohm and its source sits at the output's level. The worker's open-output figures were set against a batch deck with no holding element, and lay within 1.6e-16 W on sg13g2 at typ_1p20V_25C and 2.9e-16 W on sky130 at tt_025C_1v80 (bounds 1.2e-15 and 1.8e-15 W). Hand-written single-instance decks of the enabled states at all 13 corners agreed with the worker within 2.2e-16 A (the power difference over the supply).
     - ``tests/three_state.rs`` (re-solve bound, enabled and floating states).
   * - T4
     - The kits' tables of ebufn_2 leave Z open (``A&TE_B``), so each disabled kit state matches both held states of ours and the matching fails.
     - high
     - The comparison takes the enabled states as written and the floating states (``results.json`` ``floating``) in place of the held ones. A three-state cell without floating states, or a combinational one with them, fails.
     - ``check::compare::matching::tests::three_state_cell_takes_enabled_and_floating_states`` and ``floating_states_missing_or_misplaced_fail``, and ``check::compare::run`` made-up records with held states at three times the kit.

10. Latches and flip-flops
==========================

The storage-state method of the plan's section 4.2 is built for sky130 dlxtp_1 and sdfxtp_1 and sg13g2 dlhq_1. The rows below give the plan's cases that bear on it and the hazards found while it was built, with figures from the runs recorded in ``reports/settle_KIT.txt`` and ``reports/compare_KIT.txt``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - S1
     - Case 4 of section 3. A transparent latch state that names Q is weighed by OpenSTA as if Q were free of D.
     - medium
     - The transparent states are written as ``D&GATE`` and ``!D&GATE``, and the kit comparison matches them with the kits' ``D&GATE&Q`` on the pins that both name. dlxtp_1 and dlhq_1 have 6 states and sdfxtp_1 32.
     - ``worker::storage::tests`` (counts and names of all three cells), ``check::oracle::tests::storage_when_strings_are_matched_with_and_without_q`` and ``make all`` (every kit state of the three cells matched).
   * - S2
     - A transient started at 10 ps stopped on a timestep too small at 0.8 ps in sky130 dlxtp_1's state !D&!GATE&!Q at tt_n40C_1v80, where the input's branch current could not meet abstol 1e-18 A at 50 fs steps.
     - high
     - The first step is 100 ps. No tolerance was changed.
     - Every worker run at every corner.
   * - S3
     - With the step free to grow to the end of a 10 s hold, ngspice dropped the breakpoints of the 100 ps moves (it drops one within 1e-10 times the largest step of the current time). The enable fell in one step, and sky130 dlxtp_1 at ff_n40C_1v95 read its storage node at the other rail. A deck of one RC lost the end of a move at a 1 s hold.
     - high
     - The largest step is 100 ms, and a transient without a timepoint at the start and end of every move fails the run.
     - ``worker::storage::tests::a_move_stepped_over_fails``. The read-back check caught the case.
   * - S4
     - The transient's own operating point of sdfxtp_1 with !CLK&!D&SCD&SCE at ff_n40C_1v95 fell into gmin stepping, as R5 found for a held output of ebufn_2.
     - high
     - Every source starts at 0 V and rises to its level in 100 ps, so the cell powers up from a trivial operating point and the sequence then writes the state.
     - Every worker run at every corner.
   * - S5
     - A ``.nodeset`` on sdfxtp_1's slave latch alone left the master at the other value with the clock high (21% error in CLK&!D&SCD&!SCE&Q, 14.9 uW in CLK&D&SCD&SCE&Q at tt_n40C_1v80). A nodeset on the master with the clock low, where it follows its data, sent !CLK&D&!SCD&SCE&Q at ff_n40C_1v95 into gmin stepping.
     - high
     - The oracle sets the master as well in the states where the clock is high, and only there.
     - ``check::oracle::tests::storage_deck_drives_no_output_and_sets_the_master_only_while_it_holds`` and the oracle on both sky130 cells at all seven corners.
   * - S6
     - The plan takes -40 C as the slowest corner to settle. sg13g2 dlhq_1 settled in 16 us at typ_1p20V_m40C and in 0.16 ms at typ_1p20V_25C, and sky130 dlxtp_1 slowest at tt_100C_1v80 (0.27 ms).
     - medium
     - The settle is measured at every corner, and each hold is ten times the slowest, rounded up to a decade. Every worker run fails a state that has not settled within a tenth of its hold.
     - ``worker::storage::tests::settle_bounds`` and ``make settle``.
   * - S7
     - The kit audit drops every output literal, so the kits' latch states with Q high and low fold into one and the audit stopped on a state matched twice.
     - medium
     - The audit keeps the output that carries the stored value.
     - ``tests/audit.rs`` on sky130.

11. Review of this round's amendments
=====================================

The amendments of this round (the re-solve, the written-out model section, the cache key, the corner stamps, the libraries assembled from the kit comparison, the oracle's own code, the classifier, the worst and least states and the missing-cell list) were reviewed by one reviewer who had no part in them and was given only the requirements and the amended plan. Its findings, shown with ngspice probes of its own, are listed below. Finding A4 is kept with its fix as built in section 13.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - A1
     - sg13g2 ebufn_2 enabled with A low at fast_1p32V_m40C always falls into gmin stepping, from a cold start and after any other state.
     - high
     - Already met when the review came in. The three-state method starts an open output at its logic level (section 9, T1), and the oracle sets a ``.nodeset`` of each enabled output (T2).
     - Every worker and oracle run of ebufn_2 at every corner.
   * - A2
     - The write transient of sky130 sdfxtp_1 stops on a timestep too small at abstol 1e-18 A at six of seven corners.
     - high
     - Already met. The transient powers the cell up from 0 V with a first step of 100 ps and no tolerance changed (section 10, S2 and S4), and every state lies within 0.3% of the oracle's op at its hold.
     - Every worker run of sdfxtp_1 at every corner, and ``make settle``.
   * - A3
     - A cell that passes at typ_1p20V_25C and misses at slow_1p08V_125C was still written at typ_1p20V_150C, which shares only its process with a reference corner.
     - medium
     - An unshipped corner hotter or colder than every reference corner also needs the reference corner nearest to it in temperature (slow_1p08V_125C for 150 C).
     - ``check::compare::run::tests::made_up_records_give_the_verdict_json_and_report`` (nand4_1 written at neither 125 C nor 150 C).
   * - A5
     - A change to the kit's netlist (nand4_1 XN3 at 260 nm, 31.5 to 83.7 pA at typ 25 C), Liberty, LEF or ``cells.toml`` rebuilt nothing.
     - medium
     - The stamp key covers the kit's netlists, Liberty and LEF, and at a reference corner the kit's table of that corner. Fragments depend on ``cells.toml``.
     - ``kit::stamp::tests::changed_netlist_liberty_lef_or_table_changes_the_key``.
   * - A6
     - The re-solve's shunt current grows with a cell's node count while its 1 fA floor does not. sky130 a2111oi_4 failed 11 of 32 states at ss_n40C_1v60 (4.6 times the bound), o2111ai_4 19 and nand4_4 one. The cells of this release pass (nand4_1 reaches 63% of the floor).
     - medium
     - Not changed in this round, because the bound is the specification's and no cell of the specification misses it. A larger library needs the shunt's own current taken out before the comparison. Named in ``signoff/pending``.
     - ``foldleak:part:resolve_scale``.
   * - A7
     - A batch deck of 32 instances of a2111oi_4 at ss_n40C_1v60 failed every stepping method, where each state alone converged.
     - medium
     - Not changed in this round, because every deck of this release's cells converges at every corner. A larger library needs the oracle to solve in smaller groups. Named with A6.
     - ``foldleak:part:resolve_scale``.
   * - A8
     - A plain op of sdfxtp_1 in CLK&!D&!SCD&SCE at ss_n40C_1v60 converges to a metastable 0.3 uW solution with Q at the rail, which a read-back on Q would pass.
     - low
     - Already met. The worker writes each state by a transient and reads back the inner storage node and its complement, not Q, and the oracle sets the master latch as well while the clock is high (section 10, S5).
     - Every worker and oracle run of sdfxtp_1.
   * - A9
     - The plan's budget counts 6 sky130 corners, its section 9.5 gives the old 10 pA floor as the reason the sky130 length fault is missed, and its option table gives abstol 1e-18 on both kits.
     - low
     - The plan is not the project's to edit. The project's own documents give 7 sky130 corners, abstol 1e-16 on sg13g2, and the reason that the kit comparison leaves every sky130 corner out.
     - *Method* section 1.3, *Corners and cells* section 4.1, *Kit comparison* section 5.4, and ``signoff/pending``.

The reviewer also suspected that the pooled and per-kit medians can never fail once rule 1 has removed the failing cells, as row K1 of section 8 says. It measured sg13g2 nand4_1 pin A at 2.32 fF with the other inputs low against 3.75 fF with them high, where the kit gives 2.87 fF, and no bound of the specification applies to the second.

12. Datasheets and the cell and temperature lists
=================================================

The datasheets of the plan's section 8.1 are built as ``foldleak datasheet``, and ``CELLS`` and ``TEMPS`` add typical corners as section 4.2 of *Corners and cells* describes. The row below takes finding 13 of the second review of the plan, with figures from the sheets that ``make`` drew on this release.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - 13
     - The least state of nand4_1 on sky130 tt_n40C_1v80 is chosen among eight states within 0.5% of each other, under the solver's resolution. No 25 C corner is written for a 150 to 25 C ratio. Three lines for a 64-state cell lose the per-state view.
     - medium
     - Worst and least are chosen in one place (``extremes`` in ``results.json``, ``src/worker/``). States within the re-solve bound of either are tied and the first in enumeration order is named. The sheet names them at its hottest corner and lists their ties. The ratio is the hottest over the coolest corner drawn, both named. sky130 writes no typical corner, so its sheets draw the characterised corners and say in the drawing that they are not written. Every state is drawn as a thin line (64 on mux4_1, 32 on sdfxtp_1), with the worst, the least and the mean heavier.
     - ``worker::extremes::tests`` (``just_inside_and_just_outside_the_resolve_bound``, ``a_tie_goes_to_the_first_state_in_enumeration_order``, ``unequal_values_in_both_orders``), ``datasheet::tests::csv_names_the_ratio_corners_and_marks_extrapolation``, ``kit_that_writes_no_corner_draws_its_characterised_corners_marked`` and ``plotted_value_reads_back_from_the_svg``, ``datasheet::readback::tests::factor_of_ten_is_caught`` and ``swapped_axis_is_caught``. ``make test`` (``reports-check``) reads every sheet back against its records, mux4_1 and sdfxtp_1 included, and holds the two samples under ``datasheets/`` to the rebuilt ones. Pending as ``foldleak:part:worst_least`` until built.

13. OpenSTA power and the design check
======================================

The OpenSTA power check and the design check of the plan's sections 9.3 and 9.4 are built. The rows below give the findings that bear on them, with figures from sg13g2 libraries of this release.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - 5
     - ``foldleak power`` reading the same library as OpenSTA hides a wrong pg pin or unit. A group on ``related_pg_pin : VSS`` is dropped by both.
     - medium
     - ``foldleak power`` reads each cell's ``results.json`` (watts, and the writer's own mean for the probability no state covers) and never a library. OpenSTA reads the written library. OpenSTA 3.1.0 was seen to drop a group on VSS and charge its probability at ``cell_leakage_power``.
     - ``check::power::tests::two_instances_by_hand``, ``unequal_probabilities_in_both_orders`` and ``missing_garbled_or_foreign_results_fail``. ``tests/power_check.sh``, in which inv_1's state !A on VSS (4.0% at typ_1p20V_m40C), a leakage unit of 1nW, and state A scaled by 1.02, 1.011 and 0.989 fail, and 1.009 passes. ``make power`` at three sets on every written corner. Pending as ``foldleak:part:opensta_power`` until built.
   * - 7
     - The design named kit cells, and sg13g2 has no scan flip-flop without reset.
     - medium
     - Kit-neutral modules bound by a map per kit. ``leak_buf`` and ``leak_tribuf`` are bound to buf_8 and ebufn_2 by ``kits/KIT/leakdemo_map.v``, and ``dfflibmap`` maps the latch. The design has no scan flip-flop, because no library writes one, and the reports name it.
     - ``make design`` and ``make power`` on every sg13g2 corner. sky130 writes no library, so its reports say that nothing was judged. ``foldleak:part:design_scan_flip_flop``. Pending as ``foldleak:part:design_check`` until built.
   * - 12
     - OpenSTA takes a latch's Q from D and a combinational output at 0.5 in a library without arcs.
     - high
     - ``sta/leakage.tcl`` sets every pin of every instance (inputs, Q and Z included) from the file that ``foldleak power`` reads, where ``foldleak probabilities`` gives each net its exact probability with the inputs and stored values independent. Unset, OpenSTA charged inv_1 behind nand4_1 at its 0.5 mean (2.43 nW against 3.48 nW at typ_1p20V_125C) and took dlhq_1's Q at P(D).
     - ``tests/power_check.sh`` cases ``latch_given`` (D 0.3, GATE 0.8, Q 0.36), ``latch_swapped`` (D 0.8, GATE 0.3, Q 0.66) and ``nand4_chain`` at 0.3, 0.8, 0.6 and 0.1. ``check::power::tests::propagated_probabilities_by_hand`` and ``latch_output_probability_by_hand`` (both orders). Pending as ``foldleak:part:opensta_power`` until built.
   * - A4
     - A corner written without its latch or three-state cell would stop the design check on an unmapped cell rather than on a value.
     - medium
     - The latch and the three-state bus are compiled in by a define from ``kits/KIT/design.toml`` only where the library holds the cell. A vector column of a left-out function is tied and named in the report.
     - ``tests/design_check.sh`` (a library without dlhq_1 and ebufn_2 maps, and fails with the bus compiled in), ``check::design::tests::functions_follow_the_cells_a_library_holds`` and ``column_of_a_left_out_function_is_noted``. Pending as ``foldleak:part:design_check`` until built.
   * - D1
     - The flattened design with every input high at typ_1p20V_m40C fell into gmin stepping with only the bus set by ``.nodeset``.
     - medium
     - Every net that a cell drives starts at its logic level by ``.nodeset``. No option of the kit was changed.
     - ``make design`` at every sg13g2 corner, where a stepping line fails the run.

14. Repair of the code read's findings
======================================

The code read of the first release reproduced the five faults below. Each row names the test that covers the fix, and says so where that test cannot fail without it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - Rule 3 of the leave-out verdict added the nearest reference corner only beyond the range of reference temperatures, so an added sg13g2 corner at 120 C wrote a cell from its 25 C figure alone (a made-up miss of 120% at slow_1p08V_125C) while 125 C and 150 C left it out.
     - high
     - An unshipped corner also needs the reference corners of the nearest reference temperature on each side of its own, one side only beyond the range. A corner that shares neither its process nor its temperature with a reference corner still fails.
     - ``check::compare::verdict::tests::interior_corner_needs_the_reference_temperature_on_each_side`` (a miss at either neighbour of 120 C in both orders, 0 C between -40 and 25 C, 150 C beyond the range), which fails without the fix. The 85 C case of ``tests/temps_check.sh`` needs typ_1p20V_25C and slow_1p08V_125C.
   * - 17
     - The OpenSTA check cannot see ``cell_leakage_power``, because every default cell's states cover all of its probability, so a library with every mean ten times too large passed at 1.7e-4%. Where the mean would weigh, ``foldleak power`` took it from the writer's ``cell_leakage_w``.
     - medium
     - The uncovered probability is charged at the mean of the oracle's routine (``mean_at_half``), never the writer's. The README says that the oracle judges the mean and the OpenSTA check does not.
     - ``check::power::tests::uncovered_probability_is_charged_at_the_weighted_mean``, a three-state cell without A&TE_B&Z at unequal probabilities, where the weighted mean (31.43 nW) and an equal-weight mean (38 nW) differ. The writer's routine gives the same weighted mean today, so the test does not fail without the fix; it fails if either routine changes its weighting.
   * - 18
     - The design check's 5% on the sum passed inv_1 written 1.5 times too high (3.8%, 2.4% and 4.5% of the sum at typ_1p20V_125C), while the measured agreement is 0.014%.
     - medium
     - The difference must also lie within 5% of the smallest instance's written state, and the report prints that share for every vector. The written libraries pass with at most 1.13% of the smallest instance (typ_1p20V_150C, all high).
     - ``check::design::tests`` cases just inside and past both bounds, and ``tests/design_check.sh`` case ``inv_scaled``, in which the scaled copy fails with shares of 942%, 120% and 272% and the written library passes.
   * - 19
     - The oracle set a latch's stored value by ``.nodeset`` and never read it back, so a nodeset that left the loop at the other value, or a storage pair named the wrong way round, went unseen. Exchanging the ``when`` strings of dlhq_1's two states with D and GATE low passed at typ_1p20V_125C (3.76% and 3.91%).
     - medium
     - The oracle prints each stored instance's storage node, complement and output, and fails a state whose level lies more than 10% of the supply from the rail that it names. The output is read as well, because a reversed pair reads back at the rails of its own nodesets.
     - ``check::oracle::tests::held_level_just_inside_and_past_its_rail`` and ``held_levels_parsed_and_judged``, and ``tests/oracle_readback.rs``, where the reversed pair fails at Q in all four stored states. The ``when`` exchange itself stays inside the unchanged 5% bound and is a listed miss in ``tests/oracle_check.sh`` and on the pending list (``foldleak:part:fault_latch_swap_dlhq_1``).
   * - 20
     - ``.ci/run`` took its job count from ``nproc`` after exporting ``OMP_NUM_THREADS=1``, which ``nproc`` honours, so every make in CI ran with ``-j1``.
     - medium
     - The job count is taken with ``OMP_NUM_THREADS`` removed, so it still follows ``taskset``. ``.ci/run`` prints it, and every stage of ``.ci/run`` and of ``make test`` prints its CPU and wall time.
     - ``tests/ci_check.sh``, which fails on the old line (1 job with ``OMP_NUM_THREADS=1``, where 8 cores and 2 under ``taskset -c 0,1`` were expected).

15. Review of the cell list, the mapping candidates and the design gate
=======================================================================

The cell list of the plan's section 14, the mapping candidates and the design check as the gate of every written library were reviewed by one fresh reviewer given the requirements, the plan and the code. Its four findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B1
     - The gate's bound on the smallest instance (5 % of it) is tighter than the simulation resolves on sky130. At ss_n40C_1v60 all_low the difference is 13.0 fW (0.129 % of 10.11 pW) against a bound of 0.8 fW (5 % of inv_1's 16.1 fW), while the flattened op's own supply currents fail to balance by 9.9 fA (15.9 fW at 1.6 V), and every written state is accepted at 1 fA of re-solve disagreement (1.6 fW, about 48 fW over 30 instances). The imbalance exceeds the bound in 5 of the 6 sky130 vectors, and a re-solve of the op at 10 times gmin moves it past the bound in 3. So tt_025C_1v80 and ss_n40C_1v60, which pass the kit comparison with the mapping candidates, are left out on a figure that cannot be resolved, and no sky130 library is written.
     - critical
     - Open. The bound is the plan's, and a floor from the re-solve's rule (the sum of the instances' floors) or per-instance supplies judged at the oracle's bound would change it, which waits for the plan. Until then both corners stand on the pending list with the gate's figures.
     - ``foldleak assemble`` on sky130 at every ``make``; rows ``sky130_fd_sc_hd:liberty:tt_025C_1v80/present`` and ``ss_n40C_1v60/present``.
   * - B2
     - ``--record`` caught every error of a worker, so a storage pair in ``cells.toml`` swapped against the one found in the netlist became a recorded failure and a pending row to paste, and ``make`` ended at 0.
     - high
     - On the default list only a solve that still fails after the started run (stepping, a re-solve miss, a move stepped over) is recorded. A kit, deck, file or read-back error fails the worker and stops ``make``. A list that ``CELLS`` chose records any error, because that run is never signed off.
     - ``tests/storage_simulation.rs`` ``storage_pair_swapped_in_cells_toml_fails_the_run`` with and without ``--record``; ``tests/temps_check.sh`` case ``chosen_failure``.
   * - B3
     - A gated corner replaced the rows of the cells that the kit comparison had left out there with its one row, so nine measured medians at tt_025C_1v80 (nand4_1 97.2 % to or2_1 160.0 %) were no longer held to the pending list.
     - medium
     - The gate's corner row stands beside the cells' rows.
     - ``foldleak assemble`` against ``signoff/pending`` at every ``make``.
   * - B4
     - The buffer of ``designs/leakdemo.v`` is bound to buf_8, not to the corner's chosen buffer (buf_1 on sg13g2, buf_2 at sky130 tt_025C_1v80), and ``designs/mapdemo.v`` maps no buffer, so no check maps the chosen buffer.
     - low
     - Open. ``leak_buf`` is to be bound to the buffer of ``mapping_CORNER.txt`` as well.
     - none yet

The reviewer found sound the choice of the smallest drive with ties in list order, the removal of a gated library with its mapping file, the failure of ``foldleak assemble`` on a Yosys or ngspice error in the gate, the one OpenMP thread of every run, the refusals of the cell list, the flip-flop master set from its clock expression, and the sg13g2 design check (largest share 1.13 % of the smallest instance). It did not measure the CI budget, probe the started wide cells, or find a case where a gated reference corner should leave out an unshipped corner.

16. Review of the timing worker and its combinational and three-state arcs
==========================================================================

Section 15 of the plan (timing) was reviewed by one fresh reviewer, given the requirements of the timing worker and the plan, with ngspice probes at sg13g2 typ_1p20V_25C and sky130 tt_025C_1v80, and the latch and flip-flop delay arcs of chapter 9.7 by a second one at the slow corners (C11 and C12). Their findings, and those of the first runs of the worker, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - The refinement of plan 15.5 (both intervals of a missing cell halved, at most twice) cannot meet 2.5 % or 1 ps on sg13g2's load grid, whose first interval runs from 0.001 to 0.0234 pF. Near zero load the delay grows about as the square root of the load, so each halving only halves the miss: inv_1 A falling at 2.352 ns and 3.8 fF reads 180.3 ps against 172.0 ps interpolated after two passes (4.6 %), and nand4_1 and buf_8 fail the same way. Every inverter and buffer would be left out, and with them the corner. Halving both axes also added every slew midpoint (inv_1 reached 50 by 15 points and 3178 transients).
     - critical
     - A missing cell probes the midpoints of its two edges, and only the axis whose edge misses is split (both where neither does). Refinement runs up to four passes. inv_1 then needs 18 by 16 points and 1118 transients, buf_8 518. An arc that still misses is left out and listed. The reviewer's alternative, geometric load points added before the first check, was not taken.
     - ``timing::grid`` tests ``bend_adds_the_midpoint_of_its_interval`` and ``step_fails_with_its_worst_point``; the CI sample at sg13g2 typ_1p20V_25C.
   * - C2
     - A timestep from the last point simulated took the output transition of a large load for a small one: buf_8's rise_transition at 0.534 ns and 6.8 fF read 39.9 ps at a 20 ps step against 35.0 ps at 1 ps, and the refinement could never meet it.
     - high
     - The step comes from the nearest simulated point of the same side state with no larger load.
     - sg13g2 buf_8 at typ_1p20V_25C passes its refinement; the middle point of every table is solved again at half the step.
   * - C3
     - The budget of plan 15.13 assumes 85 transients a table. Refined tables took 199 to 739 a table edge, and a transient 6.5 to 26 ms on sg13g2 and up to 130 ms on sky130 buf_8 (loads to 5 pF). sg13g2 nand4_1 takes about 86 s of CPU a corner, and mux4_1, with up to 16 side states per point on its select arcs, far more.
     - high
     - The cost per cell is measured and given in the README. CI times the sample of ``kit.toml`` ``[timing]`` only.
     - CI stage times on 2 cores.
   * - C4
     - The disable measure of plan 15.7 (the driver's current into a source at half the supply falling to 10 %) does not match the kits: sky130 ebufn_2 0 to Z reads 29.8 to 69.5 ps against the kit's 46.7 to 157.1 ps, and the crossing moves by hundreds of picoseconds with the share on sg13g2 at 2.5 ns. signoff's arcs check does not simulate disable arcs.
     - high
     - Open. The plan's measure is built, with a window of its own instead of the stop condition and no rail check. Its transition tables hold the current's 90 % to 10 % fall time, because OpenSTA warns of a disable arc without them.
     - ``timing::worker`` test ``disable_delay_by_hand``; signoff's reference median at typ_1p20V_25C.
   * - C5
     - A ``stop when`` condition outlives its ``tran``, so the next point stops at its first step, and a stopped ``tran`` prints its pause on stderr.
     - medium
     - ``delete all`` before each ``tran``; the three lines of a stop are allowed in that command alone.
     - every timed cell.
   * - C6
     - ebufn_2's tables loaded Z with the whole index, counting its own capacitance twice: 28 % slow in OpenSTA at the first index.
     - high
     - Z is loaded with the index less its written capacitance.
     - ``tests/timing_check.sh`` (ebufn_2 second deck).
   * - C7
     - The enable arc of sg13g2 ebufn_2 misses its own bilinear check at 2.352 ns and 6.9 fF after four passes (10.9 ps against 9.0 ps), because the output floats from the start of a slow enable ramp until the driver turns on.
     - medium
     - The arc is left out of typ_1p20V_25C and stands on the pending list with its figure.
     - ``foldleak timing-lib`` against ``signoff/pending``.
   * - C8
     - mux4_1's select arcs carry up to 16 side states a table edge, many of them differing only in the data inputs of the unselected half. Their delays differ below the simulation's resolution, so no one of them was the slowest at all five probe points, and every refined point simulated all of them: a run at sg13g2 typ_1p20V_25C had taken 26 minutes of CPU when it was stopped.
     - medium
     - A delay within the timestep check's resolution of the slowest (0.5 % or 0.2 ps) counts as a tie at a probe point, and of the side states that are slowest at all five in that sense the one with the largest sum is taken.
     - ``timing::sides`` test ``delays_within_the_resolution_count_as_ties`` (0.49 ps and 0.51 ps at 100 ps, both orders).
   * - C9
     - Refined tables written under the kit's 7 by 7 template stopped ABC in the mapping check (``Scl_LibertyScanTable``: the table's index_1 has another count of values than its template's), and templates without index values crashed it.
     - high
     - A refined table is written under a template of its own shape, named after the kit's with the shape added, holding its own index values.
     - ``timing::write`` test ``a_table_of_another_shape_gets_a_template_of_its_own``; ``make mapping`` at sg13g2 typ_1p20V_25C.
   * - C10
     - A flip-flop's edge arc needs its stored value written before the edge, and the output settles to it after the writing clock edge. With the edge at a fixed 2.8 ns, sg13g2 dfrbpq_1's Q had reached 1.1615 V of 1.2 V at 0.3 pF, so every such point failed its rail check.
     - high
     - The edge waits twice the nearest point's settle time, scaled by the load, after the write where that is longer, and starts no later than 30 ns. The cost is a long transient at the edge's step: 1.28 s a transient for dfrbpq_1, which CI therefore does not time.
     - ``timing::worker`` test ``a_flip_flop_is_clocked_once_with_its_stored_value_before_the_edge``; dfrbpq_1 at typ_1p20V_25C against signoff's arcs check.
   * - C11
     - The clear and preset arcs took side states with the clock idle only. The slow side state holds the clock active: sg13g2 dfrbpq_1's clear at slow_1p08V_125C and 0.108 pF reads 1227.0 ps with the clock idle against 1420.6 ps with it high at a 2.5074 ns slew (15.8 % short), and the kit's table follows the clock-high state within 0.8 % to 3.4 %. At typ_1p20V_25C signoff's arcs check simulated 232.6 to 241.7 ps over its side states against 232.7 ps written.
     - high
     - Clear and preset arcs also take side states with the clock active where the data holds the stored value, so that the clock level keeps it, and each point takes the slowest.
     - ``timing::arcs`` test ``flip_flop_clock_and_clear_arcs`` (three clear side states).
   * - C12
     - A flip-flop's first point, and the corner points of the side-state survey, have no simulated neighbour, so their edge starts at 2.8 ns, and the output written at 0.1 ns has not settled at a large load: sg13g2 dfrbpq_1 at slow_1p08V_125C and 0.3 pF reads 0.888 V of 1.08 V at the edge, and sky130 dfxtp_1 at ss_n40C_1v60 and 0.263 pF 0.465 V of 1.6 V (98 % only after 12.08 ns). The point fails its rail check and its arc is left out.
     - medium
     - Open. The reviewer proposes a write-only transient for each stored value and load, stopped when the output is within 1 % of its rail, with the edge 2 ns after it.
     - none yet; dfrbpq_1 is timed at typ_1p20V_25C only.


The reviewer found sound the timestep rule at the smallest loads (within 0.32 % of a 0.1 ps reference on inv_1, buf_8 and nand4_1), the middle-point check (0.003 % to 0.08 %), abstol 1e-15 (no "timestep too small" in about 210 sky130 transients, and nand4_1's all-low leakage 55.4 fW at 1e-18, 1e-15 and 1e-12) and the enable switch (sky130 ebufn_2 58.4 ps against the kit's 58.7 ps). Its per-process probe puts the per-point method about 5 times slower than the session on sg13g2 and over 35 times on sky130. It did not check the slow and fast corners, mux4_1's side states, the storage and clock-gate arcs or the Liberty writer.

The second reviewer, given the latch and flip-flop delay arcs of chapter 9.7, found sound the 0.5 ns writing pulse at the slow corners (sky130 dfxtp_1 stores from 0.25 ns at ss_n40C_1v60), the latch's write from any starting state, and the 2 ns from the side state to the edge (sky130 dfxtp_1 at ss_n40C_1v60 and a 5 ns slew gives 1549.2 ps with 2 ns and 1549.3 ps with 10 ns). It did not check constraints, sdfxtp_1, preset arcs, the fast and typical corners, or the middle-point check with the longer waits.
