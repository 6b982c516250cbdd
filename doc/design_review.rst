.. ---------------------------------------------------------------------------
.. design_review.rst : findings against the plan and what covers each
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed before any design work by reviewers who had no part in it
and were given only the requirements and the plan. The table below keeps each
finding with its failing case, its severity, the fix (or the reason for none)
and the test or run that covers it. Where the part that covers a finding is not
built yet, the table names that part and its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Bottom NMOS of sky130 nand4_1 (gate D) at twice its length moves state
       A&B&C&!D by at most 5.5 pA (48.8 to 43.4 pA at 150 C), under the
       oracle's 10 pA floor, so the fault is never caught there. Editing a
       file in a run folder does not plant it, because make does not rerun
       the worker.
     - high
     - The fault is a patch to the step that prepares the worker's netlist,
       planted in the sg13g2 configuration and judged at typ_1p20V_25C
       (31.5 to 83.7 pA). The sky130 case stays listed as a miss.
     - Planted faults part (``foldleak:part:fault_long_bottom_nmos``).
       The worker's netlist step is ``prepare_netlist`` in
       ``src/characterise.rs``.
   * - 2
     - Kit states matched as text: the kits name Q in storage-cell strings
       and sg13g2 writes mux4_1's pins in another order, sometimes with ``*``,
       so none match.
     - high
     - States are matched on logic values, parsed from both strings.
     - Kit comparison part (``foldleak:part:kit_comparison``). The parser it
       will use, ``logic::parse_when``, is tested for reversed pin order,
       ``*``, a repeated pin and a disjunction in ``src/logic/expr.rs``.
   * - 3
     - Four fault copies each rerunning the whole oracle put one CI run near
       100 CPU minutes. The nand4_1 ``when`` swap is invisible on sky130 at
       25 C.
     - high
     - Oracle results are cached like worker results. Each fault's command
       checks only the kit, corner and cells that its patch touches, at the
       corner where the fault shows.
     - The oracle cache is built (``src/oracle.rs``). The per-fault commands
       come with the planted faults part. CI prints the wall time of every
       stage.
   * - 4
     - The cache key hashed only the top model file, and a killed worker
       left a partial entry that later runs hit.
     - medium
     - The key covers the rendered deck, every file it includes through
       ``.include`` and ``.lib`` sections, the OSDI files of the start-up
       file, the start-up file, the option commands, the state list, the
       ngspice version and the characteriser's build. Entries are written
       under a temporary name and renamed, and a hit is checked for its state
       count and completeness.
     - ``cache::tests::changed_include_misses`` (a file two includes deep),
       ``changed_option_misses``, ``truncated_or_incomplete_entry_misses``
       and ``missing_include_fails``.
   * - 5
     - ``foldleak power`` reading the same library as OpenSTA hides a wrong
       pg pin or unit.
     - medium
     - The expected sum comes from ``results.json``.
     - OpenSTA power part (``foldleak:part:opensta_power``).
   * - 6
     - sky130 storage cells use ``special_nfet_01v8``, which had no reference
       device.
     - medium
     - Device types are read from the netlists, and the fitter fails on a
       type with no reference device.
     - Fit report part (``foldleak:part:fit_report``).
   * - 7
     - The design instantiated kit cell names, and sg13g2 has no scan
       flip-flop without reset.
     - medium
     - Kit-neutral modules bound by a map per kit.
     - Design check part (``foldleak:part:design_check``).
   * - 8
     - N counted netlist lines, so sg13g2 buf_8 (4 lines, 22 fingers) gave
       k_design 5.5 times too high.
     - medium
     - N is the sum of ng times m.
     - Fit report part (``foldleak:part:fit_report``).
   * - 9
     - ``cell_leakage_power`` as an equal-weight mean overstates the
       disabled ebufn_2 states.
     - low
     - The probability-weighted mean over reachable states, from one routine
       shared with ``foldleak power``.
     - ``weight::tests::three_state_disabled_states_weigh_half`` and
       ``unequal_probabilities_in_both_orders``; the writer calls the same
       routine (``liberty::write::cell_leakage_w``).

2. Findings while building the first slice
==========================================

The cases below were met while the first slice was built and run. Each was
shown by a short ngspice run, which the table names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - A cold ``op`` of sg13g2 nand2_1 and nand4_1 at typ 125 C with
       abstol 1e-18 A fails Newton and falls into gmin and source stepping,
       whatever itl1 (1000 and 10000 tried). At -40, 25 and 150 C it
       converged.
     - high
     - abstol is set per kit in ``kit.toml``: 1e-16 A on sg13g2, where every
       cell and corner tried converged directly and gave the same six digits
       as the states that converged at 1e-18. signoff's ``[spice] options``
       follow each kit.
     - ``make`` at typ_1p20V_125C; any stepping line fails the worker
       (``spice::session::trouble``).
   * - 11
     - The PSP103 models of sg13g2, loaded as OSDI, ignore ngspice's gmin:
       the supply current of an inverter was identical to every digit at
       1e-18, 1e-17 and 1e-12 S. The re-solve at ten times gmin can never
       fail there.
     - low
     - None needed for the leakage: gmin adds no shunt to those devices. The
       re-solve stays on both kits and is the check that matters on sky130.
     - Session probe of the first slice (inverter, three gmin values).
   * - 12
     - Input sources written with both ``dc`` and ``pwl`` make ngspice print
       ``dc value used for op instead of transient time=0 value`` on stderr
       once a state raises the input, which fails the run.
     - medium
     - Inputs are DC sources. The capacitance ramp is set by
       ``alter @SRC[pwl]`` after every state has been solved.
     - ``make``; the note fails the worker through the stderr rule.
   * - 13
     - The first timestep of a sky130 capacitance ramp stalls (``Timestep too
       small ... trouble with node v_d#branch``) at abstol 1e-18 A.
     - medium
     - The ramps run after ``option abstol=1e-15``, which changes a pin's
       charge by under 1e-24 C against about 3e-15 C, and is part of the
       cache key.
     - ``second_simulation`` tests: inv_1 capacitance against Cox W L by hand.
   * - 14
     - The gmin agreement as first written took 1% of the first figure only,
       so 100 against 101.01 pA failed in one order and passed in the other.
     - low
     - 1% of the smaller figure, or 1 fA.
     - ``characterise::tests::gmin_agreement_bounds`` (both orders).

3. Cases from the second review of the plan
===========================================

The cases below were raised from the plan alone and run here at the
shortest simulation that shows them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - What was run and found
     - Severity
     - Fix
     - Test, run or pending row
   * - 1
     - One batch op of all 16 nand4_1 states per netlist and temperature
       against the kit's tables: the plain sky130 netlist gave ours/kit
       medians of 1.98 at 25 C and 0.18 (0.019 to 0.60) at 100 C. A
       Magic-extracted netlist gave 0.43 at 25 C and 0.77 at 100 C, and at
       -40 C its states fell to 1e-17 W and below, some negative, which is
       floating-point residue. The case holds for the plain netlist.
     - high
     - sky130 tt_125C_1v80 and tt_150C_1v80 are left out of the written
       libraries until a netlist meets the kit comparison at the 100 C
       table. The kit comparison is to judge that table.
     - ``signoff/pending``: ``sky130_fd_sc_hd:liberty:tt_125C_1v80/present``,
       ``tt_150C_1v80/present`` and ``foldleak:part:kit_comparison``.
   * - 2
     - The oracle's 10 pA floor is 18 pW at 1.8 V, above every sky130
       nand4_1 state at -40 C (1.9e-14 to 1.1e-11 W in the first library),
       so a written zero passed there. The case holds.
     - high
     - The floor is 0.1 fA times the supply. The first libraries agree with
       the oracle within 0.52% at every state. The gmin check's floor is
       1 fA, above the 0.43 fA largest shift that was measured.
     - ``oracle::tests::floor_just_inside_and_past`` (a written zero against
       0.055 pW fails); ``make oracle``.
   * - 3
     - Not run: the kit comparison is not built. The rule is in the pending
       row of the comparison.
     - medium
     - Each cell's own error at each reference corner is judged as well as
       the pooled figure.
     - ``foldleak:part:kit_comparison``.
   * - 4
     - Not run: storage cells are not built. The rule is in the pending row
       of the latch.
     - medium
     - The two transparent states are written as ``D&GATE`` and
       ``!D&GATE``.
     - ``foldleak:part:cell_dlxtp_1``.
