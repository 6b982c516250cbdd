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
