.. ---------------------------------------------------------------------------
.. design_review.rst    Known design faults, fixes and covering tests
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Scope
========

This table keeps every finding of the design reviews of Ovnix. Each row gives
the failing case, its severity, the fix now in the design or the reason for
none, and the test or run that covers it. A row whose part is not built yet
says so, and its part stands in ``signoff/pending``.

The first review read the plan in three independent passes: ordinary
operation, limits and errors, and budgets. The second review read the plan
and the specification without simulating. Its cases were checked here by the
shortest run that would show them, where their part is built.

2. First review
===============

The findings of the first review are listed below in its order.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Chord-resistance glitch model on sg13g2_nand3_1 held low at
       hot-slow misses ngspice by 59 mV at Cc 50 fF, S 450 ps, Cg 2 fF.
     - High
     - Surrogate base on the whole DC current curve I(v) from ``hold``.
     - Not built yet (``predict``). The curve it needs is built and
       played back by ``verify hold``.
   * - 2
     - Delta delay from glitch peak over slope gives 337 ps where ngspice
       gives at least 934 ps.
     - High
     - One-node model of the switching victim on the output-stage DC table.
     - Not built yet (delta delay).
   * - 3
     - Delta delay undefined once the quiet glitch reaches the threshold.
     - High
     - Such points are noise failures, kept out of fit, unseen points and SDF.
     - Not built yet (delta delay).
   * - 4
     - Each SPEF coupling capacitor stamped twice doubles z1.
     - High
     - Each unordered node pair taken once, disagreeing listings stop the run.
     - Test ``noise::glitch::tests::bus3_z1_hand_value``: z1 at r7:A of
       ``tests/cases/bus3.spef`` equals Σ R·Cc in both-nets and one-net
       form, and a disagreeing listing stops the run. ``make check`` reads
       bus3 in OpenSTA, whose wire capacitance of n7 holds the coupling.
   * - 5
     - CI cannot finish in 60 minutes with a full characterisation.
     - High
     - CI rebuilds a fixed sample, held to the committed fragments by
       ``[[rebuilt]]``. One ngspice session per arc with a control loop.
     - ``.ci/run`` under its own 55-minute limit, and ``doc/budget.md``.
   * - 6
     - Three-moment forms do not fit ideal ramps.
     - Medium
     - Aggressors driven through their driver's resistance.
     - Test ``noise::tests::review6_rho_and_aggressor_driver``: ρ is 1.010,
       1.029, 1.057 and 0.900 with ideal ramps, and every node has a
       two-pole row with a 1 kΩ aggressor driver. Test
       ``noise::tests::devgan_equals_one_moment``.
   * - 7
     - The doubled-NMOS fault had nothing to act on, since both sides read
       the kit netlist.
     - Medium
     - ``--netlist CELL=FILE`` replaces a cell's netlist for ``hold`` and
       ``char``. Verification simulates sign-off's netlist.
     - Fault ``nand3_xn2_long`` in ``signoff/ovnix.toml``, and the test
       ``kit::tests::override_needs_file``.
   * - 8
     - Backward-Euler start step from the smallest RC needs 4.6e8 steps.
     - Medium
     - Start step from the sources and the slowest Elmore constant.
     - Test ``solve::cases::review8_tiny_piece_and_capless_node``: the
       bus3 copy ``tests/cases/bus3_review8.spef`` with a 0.52 Ohm, 0.1 fF
       piece and a node with no capacitance takes about as many steps as
       bus3 and agrees with ngspice. Its time is in ``doc/budget.md``
       section 4. Test ``solve::integrate::tests::start_step_ignores_a_tiny_segment``.
   * - 9
     - Padé systems singular on one-node victims.
     - Medium
     - Order from the numerical rank of the scaled Hankel matrix, then Routh.
     - Test ``noise::glitch::tests::pade_order_follows_nodes``: q = 1 on
       ``one_node.spef`` and q = 2 on ``two_node.spef``. Tests
       ``noise::pade::tests::*`` on the ladder of Asymptotic waveform
       evaluation, Example.
   * - 10
     - Peaks taken as maximum voltage hide a held-high glitch.
     - Medium
     - Every peak is the largest abs(v(t) - v(0)) with its sign.
     - ``verify hold`` playback peaks, and the test
       ``verify::hold::tests::peaks_keep_their_sign``. Test
       ``noise::glitch::tests::held_high_dips_below_the_rail`` gives
       -0.240 V on the review's held-high case. Test
       ``solve::cases::held_high_dip_agrees`` compares both solvers on
       ``tests/cases/decks/review10_held_high.sp``, and fault
       ``solve_coupling_half``, which halves the coupling current, fails
       it.
   * - 11
     - A missed model had no place to go but an accuracy row on the
       pending list.
     - Medium
     - Figures per cell and preset. A missed table or cell is not written
       and is listed by name with its error.
     - Test ``nldm::tests::missed_table_leaves_cell_out``.

3. Second review
================

The cases of the second review are listed below by their number.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The delay window ends when the quiet output reaches 90 %, so an
       opposing aggressor that moves the crossing past it is cut to about
       520 ps where the true increase is about 770 ps.
     - High
     - The window may end at the 90 % point only while the aggressor can
       still start. The last crossing is sought until the aggressor has
       ended and the victim has settled.
     - Case held. The run ``tests/cases/review2_case1_window.sp`` at
       hot-slow gives a quiet crossing 583 ps after a 40 ps input, the
       90 % point 480 ps after it, and a last crossing up to 913 ps later
       than quiet over nine alignments. Not built yet (delta delay). Row
       ``case/delay-window`` in ``signoff/pending``.
   * - 2
     - Surrogate tables of four cells and two corners are never checked
       by sign-off, so a wrong table can ship.
     - High
     - Surrogate tables are committed like Liberty fragments. Sign-off
       checks unseen points for every cell and corner, and no table is
       released unchecked.
     - Not built yet (``predict``). Row ``case/surrogate-coverage``.
   * - 3
     - The plan allows a limit twice as wide for a class of arcs, so a 9 %
       delta-delay error passes against a 10 % limit.
     - High
     - Ovnix uses no wider limit. Every allowance in ``verify`` is a
       constant at the specification's value, and ``signoff/ovnix.toml``
       sets no ``wider`` key.
     - ``verify hold`` allowances of 5 % or 5 mV and 1 %.
   * - 4
     - Delta-delay tables hold for one victim input slew only.
     - High
     - Victim input slew is an axis of the delta-delay tables and varies
       in the unseen points.
     - Not built yet (delta delay). Row ``case/victim-slew-axis``.
   * - 5
     - Swapped high and low holding resistances pass the playback, which
       uses the separate and correct current curve.
     - High
     - ``verify hold`` also compares every resistance of ``holding.csv``
       and of the Liberty with δ/abs(I) from a fresh ngspice run on
       sign-off's netlist, within 1 %.
     - Spec rows ``resistance_*`` and fault ``hold_swapped_nand3``. The
       playback rows cannot catch this fault, since they read the curves.
       Test ``verify::hold::tests::buf8_bench_and_swapped_resistances``.

4. Review of the first build
============================

The first build of ``hold``, ``verify hold``, ``char`` and ``lib`` was read
by one fresh reviewer in the same three passes, with short ngspice runs where
a case needed one. Its findings, and one found while fixing them, are listed
below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Yosys cannot map ``synth/map.v`` on any written Liberty. ABC needs
       an inverter and a buffer, and none of the six cells is an inverter.
       ABC also stops on templates that name variables only.
     - High
     - No fix while the cell list has no inverter. Yosys links the
       structural ``synth/link.v`` with ``stat -liberty`` in its place.
     - ``make check``, with the ABC run kept as the listed miss
       ``plan:yosys-map``.
   * - 2
     - ``verify hold`` passed a nand3 held-low curve cut to 0.6 of its
       current above 0.15 V, because the two fixed glitches stay near R0
       or are set by the capacitance ratio.
     - High
     - Two more glitches per state, with Cc sized by the state's R0 so
       that VDD·R0·Cc/Δ is 0.3 and 0.6 of the supply at a 200 ps ramp.
     - Test ``verify::hold::tests::cut_curve_fails_playback``.
   * - 3
     - A 32 ps aggressor ramp with Cc 50 fF on sg13g2_buf_8 held low at
       hot-slow gives 426.4 mV in ngspice and 461.7 mV played back, a
       ratio of 1.65. The output stage's gate moves with the output
       through its Miller capacitance, which a DC curve leaves out.
     - Medium
     - None in ``hold``. The holding model is quasi-static by design. The
       correction of the ``predict`` surrogates must cover it.
     - Ignored test ``verify::hold::tests::fast_aggressor_on_buf8``, run by
       ``make misses``, and the listed miss ``plan:case/hold-fast-buf8``.
   * - 4
     - Committed fragments were missing from git and older than the writer.
     - High
     - Fragments rebuilt by ``make models`` and committed.
     - Sign-off's ``[[rebuilt]]`` check in ``.ci/run`` on a clean clone.
   * - 5
     - ``ovnix lib --fresh`` took the committed fragment where a sample cell
       had missed its tables, so the XN2 fault could pass.
     - Medium
     - ``make sample`` fails when a sample cell has no fragment.
       ``make models`` leaves a missed cell out of ``lib/`` and says so.
     - The sample step of ``.ci/run``. No planted miss tests it yet.
   * - 6
     - Three refinement rounds left A→Y rise delay at 0.991 of its limit
       at typical.
     - Medium
     - Four rounds.
     - ``nldm::grid`` tests, and the ratios of ``check.csv`` in
       ``doc/budget.md``.
   * - 7
     - A maximum step of a two-hundredth of the input ramp over a 12.7 ns
       window took 13.4 s for one point at 18.6 ps and 300 fF.
     - Medium
     - The step is a two-hundredth of the longer of the input ramp and the
       output's R (C + 20 fF).
     - Test ``nldm::session::tests::step_rule_agrees_with_fine_step``
       (within 0.1 %).
   * - 8
     - CI time was not measured.
     - Medium
     - Measured on a clean clone limited to 2 cores.
     - ``doc/budget.md``.
   * - 9
     - Pin capacitance counted over the input ramp gives rise 2.75 fF and
       fall 3.24 fF on pin A at hot-slow, where counting until the output
       settles gives 3.56 fF for both.
     - Low
     - None. NLDM pin capacitance is the load a driving stage sees during
       its own edge. Charge that the Miller capacitance takes after the
       input has settled does not slow that edge. The receiver capacitance
       of the noise model is a separate figure of ``glitch``.
     - Sign-off's arcs check on capacitance, within its factor of 1.35.
   * - 10
     - The disabled sg13g2_ebufn_2 output is measured at mid-supply only,
       5.09 fF against 2.42 fF to 7.40 fF at the rails.
     - Low
     - Not built yet. The three-state Liberty of sg13g2_ebufn_2 will
       measure at both rails and mid-supply and add an open-state figure.
     - Row ``liberty/sg13g2_ebufn_2`` in ``signoff/pending``.
   * - 11
     - ``verify hold`` compared the committed fragment, not the merged
       Liberty the tools read, and passed when the fragment was missing.
     - Low
     - It reads the merged Liberty of the preset. A missing file stops it,
       and a library without the cell is said in its report.
     - Test ``verify::hold::tests::buf8_bench_and_swapped_resistances``.
   * - 12
     - An arc session of one point fails in ngspice, whose ``compose``
       makes a scalar of one value.
     - Low
     - Sessions of fewer than two points are refused.
     - Test ``nldm::session::tests::one_point_session_refused``.

5. Review of the noise core
===========================

The build of the SPEF reader, the coupled network, the Devgan bound, the
moment estimates, the Padé waveform and ``glitch`` was read by one fresh
reviewer in the same three passes. It ran the linear decks that ``glitch``
writes in ngspice, 2,900 random linear trees against their exact response,
and victims of 1,000 and 10,000 nodes. Its seven findings, and three found
while building, are listed below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A victim chain of 10,000 nodes gave an order-3 model with a false
       pole of 19.9 µs and residue 4.7e-19. The time axis, set by the
       slowest pole, spaced the 101 samples 1.59 µs apart, so every
       waveform peak read 0 and the written deck asked for 4.8e8 steps.
     - High
     - The axis ends 5 coupling time constants t12 after the ramp, t12
       being the largest over the victim's nodes. The peak search starts
       from the earliest best sample.
     - Tests ``noise::scale_tests::thousand_node_victim`` and
       ``noise::scale_tests::random_tree_against_exact`` (250 nodes, every
       waveform peak within 2 % of the exact response).
   * - 2
     - The linear estimates took the small-signal R0 at 0.02 of the
       supply. On bus3 held low the glitch is 0.22 of the supply, and the
       0.20 chord raises the three-moment peak by 7 % and the Devgan value
       from 600.8 to 773.7 mV.
     - Medium
     - The chord point is chosen by the glitch at the victim driver: the
       smallest δ of ``hold`` at or above the peak over the supply. At most
       one pass a point. Every column uses that chord, which the report
       names. Between points the chord errs high, toward more noise.
     - Tests ``noise::glitch::tests::chord_point_by_glitch_size`` (just
       past each point) and ``chord_follows_the_glitch``. The size of the
       remaining error waits for ``verify glitch`` (row
       ``plan:verify-glitch``).
   * - 3
     - The receiver scan of the printed waveform was quadratic (2.83 s of
       5.06 s on 10,000 nodes), and so were the SPEF reader's duplicate
       check and net lookup (12.4 s to read 40,000 nets).
     - Medium
     - A set of loaded nodes, and a name index in the reader.
     - The 1,000-node run of ``doc/budget.md``.
   * - 4
     - Two parallel coupling capacitors of one node pair were taken as one,
       and with unequal values the run stopped on a false disagreement.
     - Low
     - Capacitors of one pair add up within a net before the nets that
       list the pair are compared.
     - Test ``noise::glitch::tests::parallel_couplings_add_up``.
   * - 5
     - No test read the OpenRCX fixture, and ``sta/read_spef.tcl`` matched
       ``*D_NET`` names without the name map.
     - Low
     - A test reads the fixture and runs ``glitch`` on one of its nets. The
       script resolves ``*NAME_MAP``.
     - Test ``noise::glitch::tests::openrcx_fixture_reads``. The script
       passed on a copy of bus3 with n7 mapped as ``*77``. CI reads bus3
       as written, without a name map.
   * - 6
     - Near ρ = 1/2 the gamma shape reaches 5e8 and the incomplete gamma
       series did not converge, which stopped the whole net.
     - Low
     - Above a shape of 1e5 the Wilson and Hilferty form of the
       distribution replaces the series.
     - Test ``noise::sheehan::tests::large_gamma_shapes``.
   * - 7
     - With ideal ramps of 5 ps the order-3 waveform read up to 25 % below
       the exact peak, and the one-moment bracket printed as -551.88 mV on
       bus3 held low.
     - Low
     - None for the waveform, which is the limit of moment matching for a
       ramp faster than t12 (Asymptotic waveform evaluation, Properties).
       The report says at how many nodes the ramp is shorter than t12, and
       prints the bracket as none where it bounds nothing.
     - Test ``noise::glitch::tests::bus3_both_levels_every_column``.
   * - 8
     - Receivers take the pin capacitance of their cell, which only
       sg13g2_nand3_1 has, and sg13g2_inv_1 has no holding model. Of the
       39 nets of the OpenRCX fixture, 5 run.
     - Medium
     - None in this build. The Liberty of the other cells brings their pin
       capacitance.
     - Rows ``plan:glitch/receivers`` and ``plan:cell/sg13g2_inv_1``.
   * - 9
     - OpenRCX writes 116 of its 204 couplings as 0 fF. Each made its net
       an aggressor that needed a driver model.
     - Low
     - A coupling of no value couples nothing and names no aggressor.
     - Test ``noise::glitch::tests::openrcx_fixture_reads``.
   * - 10
     - The receiver capacitance is the charge-over-swing pin capacitance
       of the Liberty. A quiet receiver sits at its rail, where its
       small-signal capacitance may differ.
     - Low
     - None. Of rise and fall the smaller is taken, which errs toward more
       noise.
     - Test ``noise::glitch::tests::pin_capacitance_smaller_of_rise_and_fall``.
       The size of the error waits for ``verify glitch``.

6. Third round
==============

The third round read the changed plan once more and ran its cases on the kit
netlists at hot-slow. All five findings lie in delta delay and where it
meets the SDF, so none is built yet. Each case has its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - In sg13g2_mux2_1, sg13g2_buf_8, sg13g2_ebufn_2 and some
       sg13g2_xnor2_1 arcs an internal node drives the output stage. For
       mux2_1 A0 to X fall, Cc 10 fF, Cg 6 fF, a 100 ps aggressor and a
       2.51 ns input, the cell gives a delta delay of 106.6 ps where the
       output stage driven by the input ramp gives at least 344 ps.
     - High
     - Each stage has its own DC table, and the base model integrates the
       internal node too, driven through the first stage.
     - Not built yet (delta delay). Row ``case/review12-internal-stage``.
   * - 13
     - The 90 % window stood beside the settle rule. On nand3_1 A to Y
       fall at 2.51 ns, Cc 14 fF, Cg 6 fF, the window allows 431 ps where
       the settle rule measures at least 962 ps.
     - High
     - The window is withdrawn. Every delta delay is measured at the last
       crossing after the aggressor has ended and the victim has settled.
     - Not built yet (delta delay). Row ``case/review13-settle-rule``.
   * - 14
     - One delta-delay point needs the quiet run and about ten
       alignments, and one transient placed 5 ps late reads 0 ps against
       494.5 ps.
     - High
     - One fit run is one ngspice session at one point, holding the quiet
       transient and a fixed set of alignments on the early side of the
       base model's worst alignment.
     - Not built yet (delta delay). Row ``case/review14-fit-alignments``.
   * - 15
     - Delta delay grows without bound just below the noise-failure
       threshold. At Cc 14 fF the glitch allowance of 26 mV exceeds the
       14 mV margin to the threshold.
     - High
     - A noise failure is a quiet glitch at or above the threshold less
       its glitch allowance.
     - Not built yet (delta delay). Row ``case/review15-failure-band``.
   * - 16
     - A noise failure was kept out of the SDF with its plain wire delay,
       so OpenSTA timed the most strongly coupled net about 1 ns fast.
     - High
     - ``predict`` writes no SDF while any net is a noise failure, names
       each and exits non-zero.
     - Not built yet (SDF). Row ``case/review16-sdf-failure``.

7. Review of the own solver
===========================

The build of the deck reader, the backward-Euler solver, ``solve``,
``verify solve`` and ``verify glitch`` was read by one fresh reviewer in the
same three passes. It ran probe decks through ``solve`` and ngspice, the
whole test suite in a copy without a ``build/`` folder, generated decks of
up to 200,000 nodes, and both benches on 2 cores. Its ten findings, and one
found while building, are listed below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``make test`` failed in a fresh clone. The ngspice test of
       ``verify glitch`` read ``build/hold/hot-slow/holding.csv``, which CI
       writes only after the tests.
     - High
     - The test writes holding rows of its own into a temporary folder.
     - Test ``verify::glitch::tests::bus3_at_hot_slow_in_ngspice``, run
       with ``build/hold`` moved away, and ``.ci/run`` on a fresh clone.
   * - 2
     - ``pulse(0 1.08 0 20p)`` with ``.tran 1p 1n`` wrapped back to 0 V at
       the stop time, which equals the default period. The own solver gave
       -360 mV where ngspice gives +317 mV. The default fall after the stop
       time also set the step to 0.02 ps.
     - High
     - A PULSE repeats only after a whole period has passed, as in ngspice.
       An edge that starts at or after the stop time sets no step.
     - Tests ``solve::deck::tests::pulse_holds_at_the_stop_time`` and
       ``pulse_defaults_follow_ngspice``. Deck
       ``tests/cases/decks/pulse_defaults.sp`` in ``verify solve``.
   * - 3
     - An aggressor that rises and falls gives a rise and a dip of near
       equal size. Own +263.95 mV against ngspice -264.30 mV failed with a
       ratio of 99.9, though both excursions agreed within 0.4 mV.
     - Medium
     - The highest and the lowest excursion are compared apart, each with
       2 % of its ngspice value or 1 mV. The signed peak is still printed.
     - Test ``solve::tests::near_equal_excursions_compare_apart``. Deck
       ``tests/cases/decks/rise_and_dip.sp`` in ``verify solve``.
   * - 4
     - ngspice 45 reads element lines after ``.end``. The reader ignored
       them, so ``solve`` compared a circuit that ngspice does not build
       from that file, and ``.end ; stop`` was cut at two places.
     - Medium
     - Any line after ``.end`` other than a comment is refused with its
       line number. The measured deck is cut by the reader's own rule.
     - Rows of ``solve::deck::tests::refused_with_the_line``. Test
       ``solve::reference::tests::measurements_added_before_end``.
   * - 5
     - Time was not bounded. The start-step limit held the first pass only,
       and a three-node deck with a 0.02 ps node ran 5.1e8 steps in 97 s
       before it failed as unsettled. Most time on large chains went into
       the right-hand side, ground entries included, and a PWL was searched
       from its start at every step.
     - Medium
     - All passes together may touch at most 2.4e10 matrix entries, about
       a minute of one core, and the next pass is refused before it runs.
       Ground entries are left out of the right-hand side, and a PWL is
       searched by bisection. Not done: the halving does not stop early
       when the moves stop shrinking, so a deck that cannot settle runs to
       the work limit.
     - Test ``solve::integrate::tests::work_past_its_limit_fails``. The
       1,628-node tree in ``doc/budget.md`` section 4 takes 4.0 s.
   * - 6
     - ``pulse(0 1.08 0 40p 40p 100p 120p)`` jumps from mid-edge to V1 at
       each period. ngspice at its own step missed the jump's effect by 25
       mV, and the comparison failed on a correct own result.
     - Low
     - A PULSE whose period is shorter than its rise, width and fall
       within the run is refused.
     - Row of ``solve::deck::tests::refused_with_the_line``.
   * - 7
     - ngspice reads ``v(time)`` as the time axis, and measured a node
       named ``time`` as 0 mV.
     - Low
     - The name ``time`` is refused.
     - Row of ``solve::deck::tests::refused_with_the_line``.
   * - 8
     - Decks that ngspice runs are refused: a source between two nodes
       tied to ground only by resistors, a node reached only through
       capacitors, and a PWL of 20,000 smooth 0.5 ps segments.
     - Low
     - None. The refusal names the element or node, and README section 2
       states the decks that ``solve`` takes.
     - Test ``solve::integrate::tests::bad_circuits_fail``.
   * - 9
     - ``verify glitch`` simulated the kit's model section instead of
       sign-off's header. Its worst ratios come from y[2], whose glitches
       are about 1 mV.
     - Low
     - The header in ``$SIGNOFF_HEADER`` is used where it is set, with the
       kit's cells. The figures keep no floor, because every exceedance is
       to be listed. The pending row names the size of the worst cases.
     - Sign-off bench ``glitch``, and row
       ``plan:glitch/bound-exceedances``.
   * - 10
     - ``verify solve`` held only ramps written by ``glitch`` and three
       hand-written decks. No deck used PULSE defaults, stacked sources,
       ``GND`` or scale letters.
     - Low
     - Decks ``pulse_defaults.sp``, ``rise_and_dip.sp`` and
       ``stacked_sources.sp`` added to ``tests/cases/decks/``.
     - Sign-off bench ``solve``.
   * - 11
     - At hot-slow the transistor-level peak exceeds the Devgan bound at 25
       of 50 nodes, worst 1.508, all on nets with sg13g2_buf_8 aggressors.
       Driven with a 40 ps input ramp, their output edges measure 25 to
       32 ps, faster than the 40 ps the bound is given.
     - Medium
     - None to the bound, which is computed for the slew that the user
       gives. ``verify glitch`` measures every aggressor's output slew and
       prints the bound at the fastest one as well. Against it no node
       exceeds at any preset.
     - Sign-off bench ``glitch`` with stretch rows ``glitch_bound`` and
       ``glitch_bound_measured``, and row ``plan:glitch/bound-exceedances``.

8. Review of the library build
==============================

The build of the library of eight cells was read by one fresh reviewer in
the same three passes: cells read from the kit, non-unate arcs under
``when``, a template per table shape, steady-state resistance per ``when``,
the three-state arcs of sg13g2_ebufn_2, the pin capacitance file, ABC
mapping and the coverage datasheet. It ran sign-off's checks on copies of
the libraries, OpenSTA delay calculation, Yosys and ABC, and ``char`` of
single cells. Its eleven findings, and three found while building, are
listed below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ABC cannot map onto the six cells and sg13g2_inv_1. Its mappers
       need a two-input NAND or AND: "Could not match both phases of AIG
       node" in ``map``, and an assertion in ``&nf``.
     - High
     - sg13g2_nand2_1 joins the library. The kit holds it, so no code was
       needed. ABC now maps ``synth/map.v`` with five cells on every
       library.
     - ``make check``: ABC mapping on every written library, and a library
       whose mapping uses three cells refused by ``synth/map.tcl``.
   * - 2
     - The enable arc started from an operating point with Z held at the
       other rail by ``.ic``. The floating node between the driver's stacked
       transistors then sat at 0.197 V, and at hot-slow, 951.9 ps and
       1.7 fF the enable rise read 143.9 ps where sign-off gives 129.4 ps.
     - High
     - Each enable transient starts from a driven history: the cell drives
       its level, is disabled, another driver pulls the bus to the other
       rail through 1 kOhm and lets go, then the enable ramp follows.
       Sign-off's arcs check passes the enable tables at typical and
       cold-fast.
     - Sign-off arcs check, and test
       ``nldm::three_state::tests::enable_deck_starts_from_a_driven_history``.
   * - 3
     - A three-state output that carries ``capacitance`` has it added to
       its own load by OpenSTA, while its tables hold the load alone. At
       1 fF the A to Z rise read 121.5 ps against 83.7 ps in the table.
     - High
     - Z carries its driver-off capacitance, the largest full-swing charge
       over swing of each edge over the data states, and its tables hold
       the external load, as sign-off's arcs check simulates them. OpenSTA
       reads a lone driver high by that capacitance's share, up to
       185.1 ps at 1 fF in the enable rise at typical.
     - Test
       ``nldm::merge::tests::committed_three_state_pins_carry_driver_off_capacitance``,
       sign-off's liberty and arcs checks, and one run of
       ``sta/ebufn_z_load.tcl`` at typical.
   * - 4
     - sg13g2_ebufn_2's enable rise delay table at hot-slow did not meet
       its limit after four refinement rounds, near 2.35 ns input slew and
       1.7 fF, where the delay falls as the slew grows.
     - Medium
     - Six rounds are allowed. The table still misses at hot-slow, so the
       cell is left out at hot-slow and listed with its error.
     - Row ``ovnix:liberty:sg13g2_ebufn_2/hot-slow/present``.
   * - 5
     - The current into Z during a disable edge holds the charging of Z's
       own capacitance and the enable pin's coupling. At 1 fF the first
       gave 296 ps against 60 ps at 100 fF, and at 329 ps input slew the
       second moved the 1 to Z delay between 113 and 191 ps.
     - Medium
     - The disable delay takes the current of two copies of the cell away,
       as the definition in the fragment's header states.
     - Test ``nldm::three_state::tests::disable_delay_against_frozen_output``:
       35.89 against 35.92 ps and 8.530 against 8.522 ps.
   * - 6
     - The disable tables are checked by nothing but one test of their own
       definition, and differ from the kit's by definition.
     - Medium
     - None in this build.
     - Row ``plan:verify/three-state-disable``.
   * - 7
     - The pin capacitance file gained its state and bias columns before
       the committed files did, so ``ovnix lib`` stopped on them.
     - Medium
     - The files and their readers change in one commit, and the error
       names ``make models``.
     - ``make lib`` in CI merges every committed file.
   * - 8
     - The disable definition stood only in the fragment, and the merged
       library that the tools read lost it.
     - Low
     - Comments before a fragment's library reach the merged header once.
     - Test ``nldm::merge::tests::fragment_notes_kept_once``.
   * - 9
     - ABC times a non-unate pin from its first ``when`` group only, since
       it skips tables whose indices differ from the first.
     - Low
     - None. Mapping is correct, and ABC's delay estimate of such a pin
       can read low.
     - None.
   * - 10
     - The coverage generator showed a table value that is not a number as
       a ratio of 0.
     - Low
     - A value that is not a number is the worst ratio.
     - Test ``coverage::tests::arc_ratio_allowance``.
   * - 11
     - ``cells::eval`` bound AND tighter than XOR, where Liberty binds XOR
       tighter. The kit's functions are parenthesised, so none read wrong.
     - Low
     - XOR binds before AND.
     - Test ``cells::tests::functions_evaluate``.
   * - 12
     - ``make sample`` merged any earlier fragment left in ``build/char``,
       so sign-off could judge files that ``[[rebuilt]]`` does not guard.
     - Low
     - The sample starts from an empty ``build/char``.
     - ``Makefile`` target ``sample``.
   * - 13
     - Refinement has no cap on points. Six rounds allow 385 lines an axis
       in the worst case.
     - Low
     - None. The round count bounds it, and the largest table written is
       18 by 18.
     - ``doc/budget.md`` section 2.
   * - 14
     - The pending row on receivers, README section 1 and the budget still
       spoke of one Liberty cell.
     - Low
     - Rewritten with this build.
     - This commit.

9. Review of the glitch surrogate
=================================

The glitch surrogate of architecture 9.1 was built in three steps, each
measured before the next: the quasi-static model against transistor runs,
the correction, and the table lookup. The findings of section 9.1 came
from those measurements while building. A fresh reviewer then read the
build in the same three passes, ran ``predict`` with four wider lists of
unseen points (17,670 transistor points in all) and CI on a clean clone,
and its nine findings are section 9.2.

9.1 Findings while building
---------------------------

The exploration runs named below compared the model with ngspice at 64
points a state (Cc 1, 5, 20 and 50 fF, slew 20, 60, 200 and 1000 ps, Cg 2,
10, 50 and 200 fF) for the weakest state of each level of all eight cells
at three presets. They are not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trilinear lookup of the peak's logarithm on axes of six or seven
       points missed the quasi-static model itself by up to 2.5 of the
       allowance between grid points (sg13g2_inv_1 held low at hot-slow,
       3,000 random points).
     - High
     - Axes of 8, 8 and 7 points. Each grid peak becomes the resistance
       that gives it through the linear one-node formula, and that
       resistance's logarithm is interpolated by cubic Lagrange
       polynomials in the logarithm of each axis. The same check then
       gave 0.04 to 0.21.
     - Tests ``predict::table::tests::lookup_off_grid_and_in_last_intervals``
       and ``stencil_weights_are_cubic``, and the unseen points of every
       ``verify predict`` bench.
   * - 2
     - A correction of Cout and of the driver's current, fitted at fast
       slews, spoiled slow ones: sg13g2_nand3_1 held low at hot-slow went
       from 0.66 to 0.81 of the allowance at (50, 1000, 2). At slow slews
       the DC curve alone is right.
     - High
     - The correction is a driver capacitance alone, Cout + c0 + c1·v,
       which acts only where the swing is fast. Over the exploration
       points it brought sg13g2_buf_8 held low from 1.67 to 0.37.
     - ``verify predict`` at every corner: worst 0.55 over the 114
       tables.
   * - 3
     - The first fit searched the least worst error. Its compass search
       stalled at the kinks of that measure and left c0 at whole steps:
       a known correction of (-0.8 fF, 0.9 fF/V) came back as (-1, 1.67).
     - Medium
     - The fit takes the least squares of the errors over their
       allowance, which is smooth, by Levenberg-Marquardt steps. A compass
       search on least squares still ended 5 of 114 fits on its round
       count. Levenberg-Marquardt converges on 112, and ends 2 on the
       floor (finding 9.2.5).
     - Test ``predict::fit::tests::correction_recovers_known_capacitance``.
   * - 4
     - The table's file held the slew span as 0.6000000000000001 and
       peaks to 0.1 µV, so the judged tables differed from the written
       ones in their last digits.
     - Low
     - Supply and span are rounded before use, and ``predict`` judges
       the tables as parsed back from their own text.
     - ``make predict-sample`` in CI: every rebuilt entry equals the
       committed one.
   * - 5
     - The listed miss ``plan:case/hold-fast-buf8`` is a 32 ps full ramp,
       a 19.2 ps slew, below the table's slew axis of 20 to 1000 ps.
     - Low
     - The unseen point of sg13g2_buf_8 held low at hot-slow is
       (50 fF, 32 ps slew, 2 fF). The table gives 266.64 mV against
       263.68 mV at transistor level (0.22), the uncorrected moment
       estimate 344.58 mV (6.14). The holding model of ``verify hold``
       keeps its miss.
     - ``verify predict`` bench ``predict_buf_8`` at hot-slow, and the
       ignored test ``verify::hold::tests::fast_aggressor_on_buf8``.
   * - 6
     - The issue places the Devgan bound against the canonical cases in
       ``verify glitch``. Those cases run in ``verify predict``.
     - Low
     - ``verify predict`` prints the bound of the one-node case beside
       every unseen point and gives ``bound_exceedance_ratio`` to a
       stretch row, so the bound meets the same transistor runs without
       running them twice. No canonical case exceeds it (largest 0.9994).
     - Stretch rows ``predict_bound_*``.

9.2 Findings of the fresh reviewer
----------------------------------

The figures after each fix come from ``predict`` of all eight cells at three
presets and from sign-off's ``verify predict`` benches at three corners, run
after the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No fit or unseen point lay in the corner of least Cc and Cg at the
       fastest slew. There sg13g2_a21oi_1 A1=1 A2=0 B1=0 held high at
       hot-slow read -111.84 mV against -106.52 mV at (1, 20, 2), 0.999 of
       the allowance, while sign-off reported 0.19. The same list decides
       which tables are written and what sign-off checks.
     - Medium
     - The unseen list holds (1, 20, 2) and (1.2, 22, 2.2). The fit rule
       takes the second least coupling, 1.75 fF, where it took 5 fF, since
       Cout weighs most there. The same point now reads -107.30 mV (0.15),
       and the worst table over every list point is 0.55. ``make validate``
       judges rebuilt tables at 34 further points that decide nothing
       written: worst 0.61.
     - ``verify predict`` benches, and ``make validate``.
   * - 2
     - ``make models`` gave ``--netlist`` to ``hold`` and not to
       ``predict``. With the XN2 260 nm copy in hold alone, the held-low
       table of sg13g2_nand3_1 missed at 4.24 and 7 of 8 were written.
     - Medium
     - Both ``predict`` lines take ``$(NETLISTS)``. ``hold`` writes the
       SHA-256 of each cell's netlist to ``netlists.csv``, and ``predict``
       refuses results of another netlist.
     - ``Makefile``, and test
       ``hold::tests::results_of_another_netlist_refused``.
   * - 3
     - A cell whose tables all miss at a preset left its bench with no
       file, and a file without some driven states passed with nothing
       naming them.
     - Medium
     - ``verify predict`` takes the driven states from sign-off's netlist.
       Each state without a table must be named in the row
       ``plan:glitch-table/CELL/PRESET``, else the bench fails. A file
       absent with every state listed gives no figure, so that cell's spec
       row must then leave the preset out. ``lookup`` names the states left
       out.
     - Test ``verify::predict::tests::left_out_states_must_be_listed``.
   * - 4
     - A misspelt state or preset in ``unseen.csv`` dropped its rows: 56
       points instead of 60 for sg13g2_nand3_1, and every table written.
     - Medium
     - Every row must name an existing preset, cell and state of that
       cell, or ``*``. A state needs its cell.
     - Test ``predict::unseen::tests::rows_naming_nothing_fail``.
   * - 5
     - sg13g2_buf_8 A=0 at hot-slow ends its fit on the floor of a tenth of
       Cout, taken at the curve's end, with no mark. Its c1 changes sign
       between presets.
     - Low
     - The ``#model`` line and the report give how each fit ended:
       converged, on its round count, or on the floor. The floor stays over
       the whole curve, where the model is defined. sg13g2_buf_8 A=0 ends
       on it at hot-slow and cold-fast, and its unseen points pass at 0.23
       and 0.07, and the 34 points of ``make validate`` at 0.45 and 0.15.
     - Test ``predict::fit::tests::correction_recovers_known_capacitance``
       with a correction below the floor.
   * - 6
     - A bare ``#axis`` line made ``lookup`` panic, a file with no fits
       read without complaint, and ``lookup`` took another preset's supply.
     - Low
     - The reader checks field counts, requires the fit points of the rule
       and the rule's own text, and ``lookup`` refuses tables of another
       preset or supply.
     - Test ``predict::table::tests::file_reads_back_and_garbles_fail``.
   * - 7
     - The error's sign depended on the held level, so a negative figure
       meant pessimistic when held high and optimistic when held low.
     - Low
     - Errors are of the peak's size, (|model| - |netlist|) over the
       allowance, positive where pessimistic.
     - Test ``predict::unseen::tests::ratio_just_past_each_limit``.
   * - 8
     - The row ``plan:case/hold-fast-buf8`` said that the table covers a
       32 ps full ramp. That is a 19.2 ps slew, below the slew axis.
     - Low
     - The row keeps the miss open and says that the table is judged at
       the milder 32 ps slew.
     - ``signoff/pending``.
   * - 9
     - The fault patch ``nand3_xn2_long`` applied only with fuzz after the
       Makefile changed.
     - Low
     - Written again against the new Makefile. Every fault patch applies
       with no fuzz.
     - Sign-off's faults check, and ``patch -p1 -F0 --dry-run`` on each
       patch in this build.


10. Routed designs and the fast aggressor
=========================================

The fourth round of the design review read the plan after it was changed
for routed designs. Its findings 17 and 20 concern the glitch decks and
tables, and section 10.1 keeps them. The change that fixed them raised one
more finding while building, section 10.2. Figures come from the runs
named in each row, all on 2026-12-21 at the commit that holds this
section, with the holding results of ``make hold``.

10.1 Findings of the fourth round
---------------------------------

The two findings are listed below in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A step capped at a two-hundredth of the input ramp made fast ramps
       over long runs the costly case: sg13g2_nand3_1 at hot-slow took
       4.8 s at 18.6 ps input slew against 0.15 s at 2.0 ns. The glitch
       decks had the same cap. bus3 n7 held low at hot-slow with the
       aggressor inputs ramped at 8 ps slew, a run of 2,070 ps under a
       0.067 ps cap, took 12.20 s.
     - Medium
     - Every glitch transient (``predict`` and ``verify predict``,
       ``verify hold`` and ``verify glitch``) follows ngspice's
       breakpoints at every PWL corner and its truncation-error control,
       with the maximum step a two-hundredth of the stop time, one
       constant ``predict::canon::STEP_SHARE`` for all three. The bus3
       deck then took 0.31 s, and its peak at the victim driver's output
       moved from 176.491 to 176.443 mV. The 8 ps session of ``predict``
       for sg13g2_nand3_1 at hot-slow went from 7.51 s to 2.05 s.
       ``templates/playback_fresh.sp`` holds an operating point only. The
       decks of ``char`` keep their own cap and are not part of this
       change.
     - Tests ``predict::canon::tests::step_rule_holds_when_halved``,
       ``verify::hold::tests::step_rule_holds_when_halved`` and
       ``verify::glitch::tests::step_rule_holds_when_halved``, each with
       8 ps slews, a slow driver and a long run, at the rule's cap and
       at half of it. The largest moves are 0.023, 0.013 and 0.080 of
       0.5 % or 0.5 mV. Times in ``doc/budget.md`` section 5.
   * - 20
     - The slew axis started at 20 ps, above sg13g2_buf_8's output slew
       of 10.2 ps at 1 fF at cold-fast and 14.3 ps at typical.
       sg13g2_nand3_1 held low at cold-fast, Cc 10 fF, Cg 6 fF, gives
       558 mV at 13 ps and 508 mV at 20 ps, so a clamp reads 9 % low.
     - Medium
     - The slew axis of every glitch table is 8, 12, 20, 35, 60, 100,
       175, 300, 550 and 1000 ps, and a lookup outside an axis stops with
       the axis and its range. The review's case is an unseen point:
       558.26 mV at transistor level and 557.94 mV in the table (-0.01).
       The listed case ``plan:case/hold-fast-buf8``, a 19.2 ps slew, now
       lies inside the axis: 440.26 mV in the table against 426.35 mV
       (0.65). The delta-delay tables are not built yet
       (``plan:delta-delay``).
     - Unseen points at 10 ps of every table in
       ``tests/cases/predict/unseen.csv``, worst 0.48 of the allowance
       (sg13g2_ebufn_2 A=1 TE_B=0 at hot-slow, (Cc 1 fF, S 10 ps,
       Cg 2 fF)). The ``predict`` run that built the committed tables
       wrote all 114, worst 0.798. Test
       ``predict::table::tests::outside_the_table_is_an_error`` at 7.99
       and 1000.01 ps and just past each end of Cc and Cg.

10.2 Findings while building
----------------------------

The fit rule was run with the new axis in four forms, each a whole
``predict`` of the eight cells at three presets. The finding below gives
the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fit rule picks its points by axis index, so on the new axis
       all four runs fell at 8 and 12 ps. The two-stage cells then read
       high at 20 ps: sg13g2_ebufn_2 A=0 TE_B=0 at hot-slow gave
       357.77 mV against 342.72 mV at (Cc 7 fF, S 20 ps, Cg 2 fF), 0.88
       of the allowance. Moving the second least coupling off the
       fastest slew to 20 ps gave -1.85 at (Cc 1 fF, S 8 ps, Cg 2 fF) on
       the same table, and left 10 tables of mux2_1 and ebufn_2 unwritten.
     - Medium
     - The rule keeps the largest glitch, the second least coupling and
       the largest coupling over more ground capacitance at 8 ps, where
       the driver's capacitance weighs most, and takes its third point
       at the third slew: (Cc 28 fF, S 20 ps, Cg 2 fF). Worst 0.798 over
       114 tables. The fourth point moved to 20 ps as well gave 0.794,
       and sg13g2_buf_8 A=1 at hot-slow went from -0.38 to -0.46 at
       (Cc 7 fF, S 10 ps, Cg 3.5 fF).
       The correction is one capacitance over the swing and cannot follow
       a slew-dependent Miller effect of the two-stage cells, so the
       worst stays near 0.8.
     - Test ``predict::fit::tests::rule_is_fixed_and_at_most_four``, the
       ``predict`` run of the committed tables, and the ``predict``
       command of ``make validate`` over the 44 points a table of
       ``tests/cases/predict/validate.csv``: all 114 tables within their
       allowance, worst 0.882 on sg13g2_ebufn_2 A=1 TE_B=0 at hot-slow at
       (Cc 2.21 fF, S 20.7 ps, Cg 2.94 fF).

11. Review of the routed-design repair
=====================================

The repair makes ``glitch`` reach a routed design: holding models of every
kit cell, pin capacitance of every kit input pin, input-port drivers, the
design-wide mode, and ``verify hold`` benches for the new kinds of output.
Section 11.1 keeps the findings made while building it, with the runs of
2026-12-21 named in each row. Section 11.2 keeps the findings of a fresh
reviewer who read the change in three passes.

11.1 Findings while building
----------------------------

The findings below are in the order they were met.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every input vector of every kit cell, sequential ones with each
       stored value, made 764 states and 34,600 transistors at one
       preset. sg13g2_sdfbbp_1 alone did not finish in 120 s, and one
       circuit of the whole kit did not reach its operating point in
       20 minutes.
     - High
     - A sequential output is held at one input vector, clock quiet,
       clear and preset inactive and data low, in each stored value. The
       unforced copy of each state is gone: the forced copy must draw
       less than 0.1 µA at its rail. One session a preset loads circuits
       of about 600 transistors one after another. The kit then holds
       498 states in 12,408 transistors, 45.8 s at hot-slow and 47.6 s
       for three presets on 3 cores.
     - ``make hold``, and the budget in ``doc/budget.md`` section 2.
   * - 2
     - A starting guess found by searching rail paths backward from the
       output set the inner clocks of sg13g2_dfrbpq_1 as a path needed
       them, clkpos high at CLK = 0, and the latch settled in the other
       value: Q held low read 1.080 V.
     - High
     - A switch-level forward pass first sets every net that the tied
       inputs decide (clkneg high, clkpos low), and the backward walk
       from the output works on top of it. Its nets are ``.nodeset``
       values only, and the DC result is checked.
     - Tests ``hold::tests::storage_nets_of_the_flip_flop`` and
       ``hold::tests::flip_flop_held_in_both_stored_values``, which also
       starts a copy in the wrong stored value and sees it refused.
   * - 3
     - Without starting values on its combinational neighbours, the
       operating point of the ``.ac`` point of sg13g2_dfrbp_1 Q held low
       settled in the other stored value, while the DC sweep held: Cout
       read 2.170 fF against 1.785 fF, and Q_N 6.715 fF against
       1.950 fF. Nothing checked the ``.ac`` operating point.
     - High
     - Every cell copy gets ``.nodeset`` values of its decided nets, and
       the ``.ac`` point's conductance must lie within a factor of 2 of
       the DC curve's first slope. On the flipped copy it read 0.029 mS
       against 0.653 mS.
     - Test ``hold::tests::ac_conductance_just_past_each_limit``, and the
       session run without the neighbours' values, which the check
       stopped.
   * - 4
     - ``match_rows`` refused the rows of the other output of a
       two-output cell, so ``verify hold`` and ``predict`` failed on
       sg13g2_dfrbp_1 (found by the helper that built the benches).
     - Medium
     - Rows of the cell's other outputs are set aside, and a row of an
       output the cell does not have is refused.
     - Test ``hold::tests::rows_of_the_other_output_set_aside``.
   * - 5
     - The netlist readers took one line a statement, so a netlist with
       ``+`` continuation lines would lose ports and devices, and with
       them the starting values of a stored value.
     - Low
     - Continuation lines are joined to their statement when a
       subcircuit is read.
     - Test ``kit::tests::subckt_found_with_ports``.
   * - 6
     - The SPEF reader accepted ``nan`` in ``*C`` coordinates and ``*S``
       slews, which it does not use, and any ``*L_UNIT`` scale.
     - Low
     - Both are refused with their file and line.
     - Test ``spef::tests::garbled_lines_fail_with_place``.
   * - 7
     - A receiver's pin capacitance is charge over swing, the method of
       ``char``, which is 19 to 27 % above the small-signal capacitance of
       an input at rest at its rail: sg13g2_buf_1 A reads 2.37 fF against
       1.87 to 1.99 fF from 10 MHz ``.ac`` points at the rails, at
       hot-slow. A quiet victim's receivers sit at a rail, so a small
       glitch sees less capacitance than the file gives and the peak reads
       low (found by the helper that built ``ovnix pincap``).
     - Medium
     - None in this change: the issue asks for the method of ``char``, and
       a glitch large enough to matter moves the receiver's first stage,
       whose capacitance then rises to 7 times the rail value at
       mid-supply. A capacitance that follows the receiver's voltage is
       the fix to try.
     - Test ``nldm::pincap::tests`` second simulation, which holds the
       charge over swing within 25 % of the ``.ac`` mean over the swing
       and records the rail values.
   * - 8
     - sg13g2_antennanp reads a fall capacitance of less than half its
       rise at every preset (0.350 against 0.796 fF at hot-slow), and its
       diode model needs Gear integration at cold-fast, where the default
       stopped on "Timestep too small".
     - Low
     - The antenna cell's deck uses Gear integration, which gives the same
       charge within 0.002 % at hot-slow and typical. The fall is not
       explained, and the glitch rows take the smaller value.
     - The committed kit files, and ``make pincap-sample``, which leaves
       the antenna cell out.

11.2 Findings of the fresh reviewer
-----------------------------------

A fresh reviewer read the change at commit 0bd36fa in three passes
(ordinary operation, limits and errors, budgets), ran ``make hold lib``,
the tests, design-wide ``glitch`` on the routed fixture and probes of its
own, and reported eight findings. The findings below give its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tie cells were held but ``glitch`` wanted both levels of a driver,
       so a tie net was refused as a victim, and a tie net as a neighbour
       was ramped like an aggressor: net49 held low read 52.13 mV with a
       2 fF coupling to the tiehi net, against 4.48 mV without it.
     - High
     - A driver yields the levels it holds, one for a tie cell. A
       neighbour whose driver holds one level only is quiet: its
       couplings to the victim are ground capacitance of the victim, and
       the report names it. ``--state ""`` names a tie cell's state.
     - Test ``noise::glitch::tests::tie_cell_victim_and_quiet_aggressor``:
       a tiehi victim has one row, and a tielo neighbour gives the same
       Devgan bound and two-moment peak as the SPEF with those couplings
       moved to ground.
   * - 2
     - The routed fixture reached no CI step, and ``check nets`` listed
       353 of 365 nets not analysed, before the pin capacitance of every
       kit cell was merged.
     - Medium
     - ``make check`` runs ``check nets`` at hot-slow on the routed
       fixture and the OpenRCX fixture. With the kit's pin capacitance
       all 365 and all 36 coupled nets are analysed. No cargo test reads
       the routed fixture, because it needs the holding results of every
       kit cell, an ngspice run of about a minute.
     - ``make check`` in ``.ci/run``.
   * - 3
     - ``check nets`` counted a net with one driven level skipped as
       analysed.
     - Medium
     - Every skipped level other than a three-state driver's open one
       makes the net a miss that must be listed.
     - Test ``noise::design::tests::nets_not_analysed_against_the_pending_list``.
   * - 4
     - A ``+`` line after a comment was joined to the comment: an inv_1
       override with a comment between its NMOS line and the line with
       its width held low at 6.402 kΩ against 1.531 kΩ, with no error.
     - Medium
     - Comment and blank lines are passed over, as ngspice does, and a
       continuation joins the last statement.
     - Test ``kit::tests::subckt_found_with_ports``.
   * - 5
     - The SPEF reader accepted a resistor from one net's node to another
       net's node, and a pin in the ``*CONN`` of two nets.
     - Low to medium
     - Both are refused with their file and line, as is a ground
       capacitor on another net's node.
     - Test ``spef::tests::nodes_of_another_net_refused``.
   * - 6
     - Holding every kit cell makes ``make hold`` 118 s at three presets
       on 2 cores, where the library took 17 s, and the two faults that
       rebuild with ``make hold`` and ``make sample`` hold the whole kit
       too. The budget document had not been measured again.
     - Medium to low
     - The kit stays in ``make hold``, so that every CI run holds every
       kit cell that ``glitch`` may meet. The CI time is measured again in
       ``doc/budget.md`` section 1, within the 45-minute limit.
     - ``doc/budget.md`` section 1.
   * - 7
     - Stale text: the README's console note and summary line, a missing
       tie-cell note, and a pending row that called the noise-failure band
       unbuilt. The fixture's own inputs stand under ``tests/fixtures``.
     - Low
     - The README and the row are reworded. The fixture stays whole under
       ``tests/fixtures/routed_core``, where the issue places it, its
       inputs beside the flow's outputs that they generate.
     - Reading.
   * - 8
     - The new ``verify hold`` benches play no fast glitch: at a 13.3 ps
       ramp, Cc 50 fF and Cg 2 fF, sg13g2_o21ai_1 held high reaches 0.90
       of its allowance, the other new cells 0.48 or less.
     - Low
     - None: the benches judge the holding model at the glitches of
       ``verify::hold::GLITCHES``, and a fast aggressor is judged by the
       corrected glitch tables at their 8 and 10 ps points. The
       uncorrected model misses on sg13g2_buf_8 at a fast ramp, which
       stands as ``plan:case/hold-fast-buf8``.
     - The reviewer's probe, recorded here.

12. Findings of later issues
============================

Each issue filed after the reviews adds at most one row below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 2507 ps input slew ``char`` stepped 20.9 ps across output edges
       of 18 to 60 ps, whose slews read up to 50 % high.
     - High
     - The step is at most a fiftieth of R (C + 20 fF).
     - Tests ``slow_ramp_output_edge_against_fine_step`` and
       ``slow_ramp_enable_and_disable_against_fine_step``.
   * - 2
     - At 8 ps and hot-slow, sg13g2_buf_8's tables read 1.2 allowances
       low between fit runs, missing the pushed gate of its output stage.
     - High
     - Inner-gated output inverters take a gate-kick model.
     - Five unseen points, test ``kick_against_ngspice``.
