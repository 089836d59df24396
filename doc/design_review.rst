Design review findings
======================

The design review of the first plan found the fifteen faults R1 to R15 below.
Each row gives the failing case, its severity, the fix we took and the test or
run that covers it. Where that test belongs to a part that is not built yet,
the row names the entry of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ABC maps nothing to a library of the six twin cells alone. ``abc
       -liberty`` stops with status 6 because no cell has exactly two inputs.
     - high
     - Every library we write also carries ``nand2_1`` (``BUILT_CELLS`` in
       ``gistwire/kits.py``).
     - ``make abc-check`` maps ``rtl/mac.v`` with Yosys and ABC against each
       written Liberty and fails on any ABC error or ``$_`` cell
       (``tests/test_abc_mapping.py``). The sample's three cells hold no
       two-input gate, so only ABC's Liberty reader runs on them, which
       stands in ``gistwire:abc_mapping_sample``. ``make path-check`` maps
       ``rtl/pathcheck.v`` with each library of ``lib/`` and fails on a
       ``$_`` cell or a pin tied to a constant
       (``test_pathcheck_maps_to_the_six_logic_cells_of_the_written_library``
       and ``test_gate_level_testbench_passes_on_the_mapped_pathcheck`` in
       ``tests/test_path_flow.py``). The same mapping with every Liberty we
       write stands in ``gistwire:file_reading``.
   * - R2
     - ``write_path_spice`` stops with error 1605 on the cell netlists,
       because sky130 device lines carry parameters after the model name. It
       stops with error 1606 when the Liberty has no ``pg_pin`` for VNB.
     - high
     - The writer emits ``voltage_map`` and ``pg_pin`` groups for VPWR, VGND,
       VPB and VNB on every cell (``gistwire/liberty/writer.py``).
       ``write_path_spice`` reads port-only subcircuits and the replay deck
       includes the full netlist (``write_port_subckts`` in
       ``gistwire/paths/replay.py``).
     - ``test_write_path_spice_writes_a_gate_for_each_stage`` and
       ``test_ngspice_runs_each_written_deck_with_the_full_netlist`` in
       ``tests/test_path_flow.py``, on one hd and one hdll path, and every
       replay of ``make path-check``.
   * - R3
     - A wire-load resistance check against the layer mix within 1% fails on
       a clean build. An 8-bit mac on hdll gives 2.52 ohm/um from SPEF
       against 0.89 ohm/um from the layer mix, because vias and pin stubs
       carry most of a short net's resistance.
     - high
     - ``resistance`` stays SPEF resistance over route length. The check
       becomes a round trip of the written value in header units against the
       fit within 0.1%, plus one net by hand, and the held-out error is
       reported per fanout class.
     - ``python3 -m gistwire.wire_load.checks`` reads every written
       resistance back in the header's kohm and holds it to the fit within
       0.1%, and holds OpenSTA's pi-model resistance of a net of one load to
       ``fanout_length`` (1) times the fitted resistance
       (``test_resistance_by_hand_at_fanout_1`` in
       ``tests/test_wire_load_checks.py``). ``make check`` runs it on the
       candidate and written groups, and the ``ohms_for_kiloohms`` fault of
       both signoff configurations must fail it on the value. The held-out
       resistance error per fanout class is in ``reports/wire_load.md``.
   * - R4
     - Magic ``extresist`` writes no resistor when only one end of a wire is a
       port and the far end has no label, and Magic 8.3.629 crashes (rc 139)
       with ports at both ends. Label boxes also shorten the measured length
       (5% on 10 um of met5).
     - high
     - A port at one end and a plain point label one grid step (5 nm) inside
       the other, because a label on the far edge is not attached to the wire
       and again no resistor is written. The fitted length is the distance
       between the labels, and a ``.res.ext`` without a ``resist`` line stops
       the build (``gistwire/layer_rc/extract.py``).
     - ``test_magic_met1_wire_against_the_tech_file`` in
       ``tests/test_layer_rc.py`` extracts the 100 um met1 wire at 0.14 um and
       holds its resistance within 1% of sheet resistance times squares over
       the label distance. ``test_resistance_file_without_resist_line`` and
       ``test_session_crash_names_the_structure`` must fail on a case with no
       ``resist`` line and on a Magic log cut off by a crash.
   * - R5
     - A corner-linking check keyed on warnings 2 and 3 passes a broken pair.
       OpenSTA 3.1 reports a missing port as warning 1110, a missing timing
       group as warning 1111 (64 lines when one twin's arcs carry ``when``)
       and a missing cell as error 1112.
     - high
     - The check fails on any warning or error line and on a non-zero exit.
     - Twin pairs with a renamed pin, an extra ``when`` and a missing cell,
       each of which must fail. Pending as ``gistwire:corner_linking``.
   * - R6
     - OpenSTA never picks a wire-load group by area, because
       ``selectWireload`` is compiled out. Without ``set_wire_load_model`` the
       wire capacitance is 0 even when the library names a default group and
       a selection.
     - high
     - We select by area ourselves. A Python function and a Tcl procedure
       shipped beside each library compute the design area and name the
       group. Every wire-load ``report_dcalc`` must show a wire capacitance
       above zero.
     - ``lib/gistwire_wire_load.tcl`` and ``select`` in
       ``gistwire/wire_load/select.py`` pick the row whose [minimum, maximum)
       holds the area. ``test_selector_and_tcl_in_both_orders`` in
       ``tests/test_wire_load_checks.py`` reads areas at both ends of
       ``tests/cases/wire_load_checks_good.lib``, and the check command reads
       a generated design just below and just above every interior bound:
       zero wire capacitance before a group is named, the intended group and
       its wire capacitance after. The ``selection_bounds`` fault must fail
       it.
   * - R7
     - A 1 ps bisection cannot resolve constraints near zero. The kit's
       ``dfrtp_1`` at ff_100C_1v95 has setups of 2.2 ps and a hold of -0.8 ps,
       whose 30% margins (0.66 and 0.24 ps) fall inside the final bracket.
     - medium
     - The bisection stops when the bracket is below both 1 ps and 5% of its
       larger end, after at most 24 steps. A point that cannot be resolved is
       left out and listed.
     - ``tests/test_sequential.py`` runs the bisection on synthetic
       thresholds of 2.0 and -0.8 ps, on a threshold of 0 whose bracket can
       never close (it must give no value after 24 steps) and on a point that
       never captures. ``gistwire.checks.constraints`` (``make
       constraint-check``) simulates each table's middle point at the written
       value and 30% short of it. ``signoff run --only arcs`` on ``dfrtp_1``
       at ff waits for the ff corner, which stands in the ff rows of
       ``signoff/pending``.
   * - R8
     - Metal resistance is not scaled to the corner temperature. Magic has no
       temperature model, while the kit's met1 has tc1 3.179e-3 and tc2
       3.094e-7 about 30 C, a factor of 1.224 at 100 C and 0.779 at -40 C.
     - medium
     - Each layer and via is scaled by the kit's coefficients at the corner
       temperature, and the factor is printed.
     - met1 at ff_100C_1v95 against ``sky130_fd_pr__res_generic_m1``
       simulated at 100 C, within 1%. Pending as ``gistwire:layer_rc_corners``
       and ``gistwire:corner_resistance``. Runs during the layer RC change
       showed that this check cannot hold as written: the kit's ff section
       keeps nominal metal resistance (0.124 ohm/sq for met1) while Magic's
       lrlc style has 0.105 ohm/sq, and ngspice-45 ignores the model's
       ``tref=30`` and scales from 27 C.
   * - R9
     - Counting fanout as sink pins disagrees with OpenSTA, which also counts
       a top-level output port as a load. In a 16-bit ``crc_alu``, 30 of 148
       fanout-2 nets become fanout 3.
     - medium
     - Fanout is counted as OpenSTA counts it.
     - ``test_fanout_counts_sink_pins_and_output_port`` in
       ``tests/test_nets_flow.py``: a case net (``tests/cases/nets_fanout.v``)
       that drives two sink pins and an output port is fanout 3 in our
       readout, in its table row and in OpenSTA's own ``Number of loads``.
   * - R10
     - CI does not finish in 60 minutes on 2 cores. Models loaded by ``.lib``
       take 9 to 10 s per deck (0.5 s when included directly), and at a 10 ps
       step a transient takes 0.14 s (``inv_2``) to 1.10 s (``dfrtp_1``).
     - high
     - The decks include the model files of the corner's section of
       ``libs.tech/combined`` directly (``model_section`` in
       ``gistwire/kits.py``) and fix the maximum step. CI rebuilds ``inv_2``,
       ``a21oi_2`` and ``dfrtp_1`` at tt for both twins into ``build/lib/sample``, which
       signoff's ``[[rebuilt]]`` check compares with ``lib/sample``.
     - ``.ci/run`` prints the time of every stage. A whole run on a clean
       clone at commit 3cdee47, held to 2 cores by ``taskset -c 0,1``, took
       700 s, of which the sample rebuild took 493 s and the ngspice tests
       184 s. With one edge per transient (R16) a run on a clean clone of
       dc4b070 under ``taskset -c 2,3`` took 1046 s, of which the sample
       took 706 s and the ngspice tests 311 s. With ``dfrtp_1`` in the
       sample, a run on a clean clone of ec4a6aa under ``taskset -c 0,1``
       took 2601 s, of which the sample took 2101 s. That exceeds the
       30 minutes planned for CI and stands in ``gistwire:ci_budget``.
       The budget is now 25 minutes on 2 idle cores (R25 below).
   * - R11
     - The pin-capacitance check fails on a clean build. A resistor-driven,
       delay-matched capacitor differs from charge over swing by 9 to 26%
       (-8.9% and -15.2% on ``inv_2`` at 100 ps), so any tolerance that passes
       hides a swap of 8% or less.
     - high
     - A separately written deck measures the same charge through a 0 V
       source in series with the pin, within 1%, at an input slew of 100 ps.
       The swap is planted on ``inv_2`` A, where rise and fall differ by 6.6%.
     - ``gistwire.checks.pin_capacitance`` (``make pin-check``) on the
       rebuilt sample, with ``tests/test_pin_capacitance.py``. The swap is the
       ``[[fault]]`` ``tests/faults/swap_rise_fall_capacitance.patch`` in both
       signoff configurations. Our own decks give ``inv_2`` A a rise 1.6% above
       its fall in hd and 4.1% in hdll at 100 ps, not the 6.6% of the finding,
       which is still above the 1% bound.
   * - R12
     - Edge midpoints on three rows do not bound the error at signoff's point
       between grid points. On ``inv_2`` with 8-point grids, 12 of 49 cell
       centres miss 5% or 2 ps, the worst by -14.1% (slew 1082 ps, load
       5.64 fF), while the edges pass.
     - medium
     - The centre of every grid cell is simulated, and points are inserted
       where bilinear lookup misses by more than 3% or 1 ps, for at most 4
       rounds (``refine`` in ``gistwire/characterise/combinational.py``, and
       ``gistwire/characterise/grid.py``).
     - ``tests/test_refine.py`` checks that a centre that misses while its
       edges pass gains a point, and that a table still missing after the
       last round is reported. The refinement figures are in
       ``reports/characterisation.md``. In that build the first round missed
       26 of 49 centres of hd ``inv_2`` by more than 3% or 1 ps, the worst by
       -14.8% at 1082 ps and 5.31 fF, and every cell passed after at most
       two rounds.
   * - R13
     - The 10% path bound leaves no room for side-state pessimism. ``a21oi_2``
       B1 rise spreads 35% over its three side states, and a flop followed by
       two ``a21oi_2`` stages is 10.6% slower in the table than in a replay
       with A1=A2=0.
     - medium
     - Each table entry takes the slowest side state, and the state behind
       every entry is written to the run folder as ``states.json``. ``make
       lib`` records them for ``lib/`` in ``lib/states/``, and the replay sets
       each stage's side inputs to the state of its nearest table entry. Where
       a non-unate arc's slowest state needs the other input edge
       (``mux2_1`` S), the replay takes the one state that makes the path's
       edge and the report counts the stage as turned.
     - ``test_side_state_pick_takes_the_slower_in_both_orders`` in
       ``tests/test_refine.py``.
       ``test_the_recorded_side_state_replays_as_the_slowest_of_the_three``
       in ``tests/test_path_replay.py`` replays a path through ``a21oi_2`` B1
       with each of the three states forced and with the record's choice, on
       both twins. ``tests/test_path_check.py`` covers the turned stages.
   * - R14
     - The deck from ``write_path_spice`` ties ``RESET_B`` of the launching
       ``dfrtp_1`` to 0 V, so Q stays at 5 nV through three clock edges and
       the clock-to-output measure fails. Every path of ``pathcheck.v`` starts
       at a ``dfrtp_1``.
     - high
     - The replay drives every clear and preset pin to its inactive level,
       taken from the Liberty ``clear`` and ``preset`` expressions.
     - ``test_the_chain_replay_agrees_with_the_hand_written_deck`` in
       ``tests/test_path_replay.py``: a ``dfrtp_1`` to ``inv_2`` to
       ``dfrtp_1`` chain in both twins within 1% of a hand-written transient
       of the same cells (``tests/cases/path_chain_hand_hd.sp`` and
       ``path_chain_hand_hdll.sp``), which resets its flop with a pulse where
       the replay presets the stored state.
   * - R15
     - The deck's own ``.tran 1e-13`` takes 6 min 43 s for a three-stage path,
       where a 1 ps step gives the same 194 ps in 22 s. Twenty paths would not
       fit the budget.
     - medium
     - The replay sets a 1 ps step and fails when a measure finds no edge.
     - ``test_a_tenth_of_the_step_moves_the_chain_replay_by_under_half_a_percent``
       and ``test_a_launching_flop_held_in_reset_fails_the_replay`` in
       ``tests/test_path_replay.py``.

Second review
-------------

A second review read the architecture plan again and simulated nothing. Its
cases S1 to S3 hold by reasoning for parts not built yet, and each rule stands
in a pending row until its part is built. S4 was measured here.

.. list-table::
   :header-rows: 1
   :widths: 4 46 14 36

   * - #
     - Case
     - Status
     - Where it stands
   * - S1
     - No routed net is compared with extraction. An rc file with twice the
       real capacitance per um doubles the training and held-out SPEF alike,
       so every wire load ships at twice its value while every check passes.
     - Held by reasoning. Part not built.
     - The training and held-out blocks must be detail-routed and extracted
       with Magic, and their SPEF and held-out wire-load medians must agree
       with that extraction within 25%. Pending as
       ``gistwire:routed_net_extraction``.
   * - S2
     - The 110% clock-to-output pass rule is wrong for removal. Releasing
       RESET_B after the clock leaves Q at 0, which is correct but fails the
       rule, so the search finds the recovery boundary with its safe side
       reversed. Recovery and min_pulse_width also lack a second comparison.
     - Held by reasoning. ``dfrtp_1`` not built.
     - For removal a point passes only when Q stays at its reset value
       throughout. The separate-transient check extends to recovery, removal
       and min_pulse_width on both sides of each limit. Pending as
       ``gistwire:constraint_check``.
   * - S3
     - The ss and ff libraries would get wire loads fitted to nominal RC,
       because the net statistics use only the nominal rc file.
     - Held by reasoning. Part not built.
     - ``estimate_parasitics`` is repeated on the same routes with each
       corner's rc file, and each corner is fitted, gated and path-checked
       with its own SPEF. Pending as ``gistwire:corner_wire_loads``.
   * - S4
     - The CI budget assumed a 10 ps step, while the transient step is one
       fiftieth of the input ramp (0.17 ps at a 5 ps slew), so the sample
       could cost several times the estimate.
     - Measured. The budget holds for the sample built so far.
     - The step stays at one fiftieth of the input ramp or of the expected
       output edge, and never above 10 ps. Each transient lasts only as
       long as its output needs to settle, so the fine steps run over short
       windows, and the halving test at the shortest slew moves no delay or
       slew by 0.5%. The sample of ``inv_2`` and ``a21oi_2`` for both twins
       rebuilt in 493 s on 2 cores, and the whole ``.ci/run`` took 700 s
       (commit 3cdee47). One edge per transient doubled the transient count
       (17880 against 8982 for the full build), and the sample then took
       706 s in a 1046 s run (commit dc4b070). ``dfrtp_1`` joins the sample
       with the next cells and must be timed then.

Findings at the second turn
---------------------------

A random draw of the written tables and one more reading of the plan found R16
to R20. R16 and R17 concern the characterisation and are fixed below. R19 and
the net-statistics part of R20 are fixed by the net statistics below, and R18
and the gate part of R20 by the wire-load fit. R24, from the third turn, is
fixed by the wire-load gate too. R26 was found while the net statistics were
built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Two edges in one transient carry history. hdll ``a21oi_2`` A2 to Y
       rise at 1082 ps and 0.7884 fF read 250.8 ps and 162.3 ps in the
       table, where a single edge from DC gives 257.6 ps and 155.2 ps.
     - medium
     - Every table point is one input edge in a transient of its own, which
       starts from the DC operating point of the state before the edge. A
       deck holds one arc state and one input edge (``build_deck`` in
       ``gistwire/characterise/combinational.py``), and the output must sit
       within 1% of the rail it leaves just before the edge.
     - ``tests/test_single_edge.py``: the written point against a separately
       written single-edge deck (``tests/cases/a21oi_2_hdll_hand.sp``) within
       0.5%, and the whole A2 arc with the settle window doubled within 0.5%
       of the written tables. In the rebuild behind
       ``reports/characterisation.md`` (commit f7eda43) the point reads
       257.585 ps and 155.225 ps, against 257.588 ps and 155.207 ps in the
       separate deck. The tables written at commit 554e1a1 read 250.816 ps
       and 162.321 ps there.
   * - R17
     - A DC start does not define a flop's stored state. hd ``dfrtp_1`` at tt
       with RESET_B=1 and CLK=0 settles at Q = 4.7 nV for D=1 and for D=0,
       so a clock edge with D=0 shows no Q edge.
     - high
     - An arc state can preset nodes inside the cell (``.nodeset``) and name
       the level each checked node must hold just before the edge. ngspice
       prints those levels before the edge measures, and a level more than
       1% of the supply away stops the build with the node and the point.
       A DC operating point that does not converge stops the build the same
       way.
     - ``tests/test_single_edge.py`` on ``tests/cases/latch_nand2.sp`` (two
       cross-coupled inverters): the intended preset passes, and a preset
       that leaves the latch at the other rail stops the build.
       ``tests/cases/no_operating_point.sp`` holds a loop with no DC
       solution, which must stop the build. Every ``dfrtp_1`` deck presets
       and checks the latch that holds Q (``latch_levels`` in
       ``gistwire/cells.py``). ``tests/test_flop.py`` doubles the settle
       window on nine clock-to-Q grid points and on every constraint's middle
       point.
   * - R18
     - ``fanout_length`` entries with no nets behind them. With an entry at
       every fanout up to the last with 10 nets, the 32-deep ``uart_fifo``
       reaches fanout 32 while many fanouts below have no net at all, and
       thin entries moved a held-out class from +2% to -31%.
     - high
     - An entry stands only at a fanout with at least 10 training nets of
       the class (``fit_group`` in ``gistwire/wire_load/fit.py``). OpenSTA
       interpolates between entries that are not adjacent, so a gap needs no
       entry.
     - ``test_entry_needs_ten_nets`` and ``test_gap_in_fanout_gives_no_entry``
       in ``tests/test_wire_load.py``. ``test_evaluator_equals_report_dcalc``
       in ``tests/test_wire_load_checks.py`` holds our evaluator to
       ``report_dcalc`` within 0.1% between entries that are not adjacent,
       past the last and below the first, and the check command does so on
       every fitted group.
   * - R19
     - The SPEF of ``estimate_parasitics`` leaves the pin-node half of each
       pin stub out of ``*CAP`` while its ``*D_NET`` total counts it
       (OpenROAD issue 11482). OpenSTA reads only ``*CAP``, so a 2-pin net of
       zero route length reads half its capacitance. Both sides of the
       held-out gate would read the same file and could not see it.
     - high
     - The step writes a whole SPEF beside the raw one, in which each pin
       node gets back half of its own stub, from the stub length and layer
       that the estimator prints at debug level ``EST est_rc`` 1 and the
       layer's capacitance in ``rc/sky130_nom.tcl`` (``pin_shares`` in
       ``gistwire/nets/spef.py``). Every net's ``*CAP`` entries must then add
       up to its ``*D_NET`` total within 0.1%, and OpenSTA reads only that
       file.
     - ``tests/test_spef.py``: a case file with the halves missing
       (``tests/cases/spef_pin_halves.txt``) gets them back by the rule,
       printed halves just outside the limit fail in either direction, and a
       net 0.11% off its total fails in either direction while 0.09%
       passes. ``test_every_pin_node_gets_its_own_stub_half`` in
       ``tests/test_nets_flow.py`` holds every pin node of ``mac`` 8 on hd to
       its stub. ``test_zero_length_net_gets_its_pin_halves_back`` in
       ``tests/test_nets_flow.py``: a zero-length 2-pin net of ``mac`` 8 on
       hd reads half its total in the raw file and all of it in the whole
       file and in OpenSTA. In the run behind ``reports/net_stats.md`` (commit
       1be911f) the whole files hold 17% more capacitance than the raw ones.
   * - R20 (port nets)
     - One area class per block made each class stand on one design's port
       nets, where a held-out class read +98% at fanout 4.
     - medium
     - Pins are placed by ``place_pins`` after global placement
       (``gistwire/nets/place_route.tcl``). Port nets are their own kind in
       the per-net table, and ``reports/net_stats.md`` gives every fanout
       table with port nets in, left out and alone. The wire-load fit pools
       the blocks of both training designs in each of three area classes,
       and the gate keeps port nets in and gives every median without them
       as well.
     - ``test_kind_takes_clock_then_reset_then_port`` in
       ``tests/test_nets.py`` holds the order of the kinds, and the report of
       the full run gives the three tables per twin and role.
       ``test_classes_pool_both_designs_with_geometric_bounds``,
       ``test_class_of_one_design_stops_the_fit`` and
       ``test_port_nets_are_gated_and_reported_apart`` in
       ``tests/test_wire_load.py``, and the gate on every ``crc_alu`` size of
       both twins in ``reports/wire_load.md``.
   * - R24
     - Leaving a missed wire-load group out together with its selection row
       leaves a gap in the selection, dropping the ``default_wire_load``
       group gives OpenSTA warning 1142, and with three classes and two
       held-out sizes one class is never gated.
     - medium
     - A missed group's row names the nearest passing group, which is gated
       again on that row's held-out block, and ``default_wire_load`` names a
       passing group (``decide`` in ``gistwire/wire_load/gate.py``). A class
       that no held-out block selects stops the fit, and ``crc_alu`` has a
       64-bit size.
     - ``test_miss_in_the_middle_repoints_its_row_contiguously``,
       ``test_miss_of_the_default_group_moves_the_default``,
       ``test_repointed_group_that_misses_is_dropped_too`` and
       ``test_class_that_no_held_out_block_selects_stops_the_fit`` in
       ``tests/test_wire_load.py``.
       ``test_opensta_reads_written_wire_loads_without_warning`` and
       ``test_opensta_warns_on_a_default_that_names_no_group`` in
       ``tests/test_liberty_wire_load.py``.
   * - R25
     - The budget did not add up. ``.ci/run`` took 1735 s on 2 idle cores
       at 45e975f, the sample 1367 s of it, where what CI runs today must
       fit 25 minutes so that the steps still to come fit beside it.
     - high
     - A profile of the sample by cell and kind of deck first, then fewer
       simulations and shorter deck loads, with no bound, stopping rule,
       step rule, window, side state or grid rule changed. The constraint
       search steps on the capture's lateness (a secant, and regula falsi
       with the Illinois change) and starts an inner point from a bilinear
       prediction. Points start as their neighbours finish, and a trial
       that two lanes share is simulated once. Decks include the built
       cells' subcircuits of the hd netlist and model files trimmed to the
       cells' devices. The ngspice tests take the sample's settle models.
     - ``reports/characterisation.md`` ("CI time") profiles a quiet run of
       01dc1b8 (2187 s, sample 1785 s). Beside a run of the halving search
       at 4860ff7 on the same machine, the sample's deck time fell by 14%
       and the whole run from 2803 s to 2345 s. The tables take 63% of the
       sample's deck time, so 25 minutes was not reached here, and
       ``gistwire:ci_budget`` stays open with these figures.
       ``tests/test_sequential.py`` holds the search on synthetic thresholds
       of 2.0, -0.8 and 150 ps.
   * - R26
     - The hdll Liberty at tt gives 24 cells far less area than their
       layout: ``nand2_12`` has 3.75 um2 against 32.5 um2 in the kit's cell
       LEF, and the 6 to 16 drive sizes of ``nand2``, ``and2``, ``or2``,
       ``a21o``, ``nor4``, ``mux2``, ``clkbuf`` and ``clkinv`` likewise. ABC
       maps for area, so it put ``nand2_12`` and ``nand2_16`` all over the
       hdll blocks (914 of them in ``mac`` 24 in a run before the fix), and
       the block area that a
       wire-load selection is keyed by read low.
     - high
     - A cell whose Liberty area differs from its LEF size by more than 1%,
       or that has no LEF macro, is passed to ABC and ``dfflibmap`` as
       ``dont_use`` (``area_mismatches`` in ``gistwire/nets/synthesis.py``),
       and each run folder lists what was left out and why.
     - ``test_area_mismatches_both_ways`` in ``tests/test_nets.py``: 1.1%
       above and below the LEF size is left out, 0.9% is kept. In the run
       behind ``reports/net_stats.md`` the hd kit has no such cell.

Routed nets against Magic (third turn)
--------------------------------------

R21 to R23 came from a detail-routed block of about 500 cells that we did not
write, extracted by Magic and OpenRCX, and from the reader's stand-in blocks.
They are answered by a study of our own blocks, which measures and sets no
bound on the estimate or the wire loads (``python3 -m gistwire routed-nets``,
``gistwire/routed/``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The written layer RC taken through ``estimate_parasitics
       -global_routing`` read a per-net median 61% above Magic's extraction
       of the same block's detailed routing (80% at fanout 1). The held-out
       wire-load gate cannot see this, because both of its sides are
       global-route estimates.
     - high
     - The smallest ``uart_fifo`` (training) and ``crc_alu`` (held out)
       block of each twin are detail-routed after the global route that the
       net statistics measured, extracted by Magic, and compared net by net
       with the whole SPEF and with the wire-load group that the selector
       picks, per fanout class of the gate, with and without port nets.
     - ``reports/routed_nets.md`` from the run at a693d79: the estimate reads
       1.38 to 1.99 times Magic at the median per class on both twins, and the
       wire loads 1.34 to 2.40. ``gistwire:routed_net_extraction`` stays in
       ``signoff/pending`` with these figures.
   * - R22
     - One scale of every layer's capacitance cannot bring every fanout class
       within 25% of Magic, because a pin stub to the GCell centre is a fixed
       length per pin.
     - high
     - No routed-net factor is written. The study fits Magic = a x estimate
       + b x pins by least squares on relative error over each twin's
       training block and reports what the held-out block's classes read
       after it (``fit_pins`` in ``gistwire/routed/compare.py``).
     - ``test_fit_gives_back_known_terms``,
       ``test_fit_minimises_the_relative_error`` and
       ``test_fit_with_too_few_nets_fails`` in ``tests/test_routed.py``. The
       fit's figures are in ``reports/routed_nets.md`` ("A term per pin"). In
       the run at a693d79 the largest class median of the estimate is 1.41
       times the smallest on hd and 1.45 times on hdll, a narrower spread
       than the stand-in's.
   * - R23
     - Magic reading a DEF without its components sees no cell layout and no
       rails, so a routing-only reference is biased low: a met1 wire over a
       row of abutted cells read 64% more with the cells.
     - high
     - Magic reads the kit's cell GDS under the routed DEF and extracts
       hierarchically, and a net's wire capacitance is what the top-level
       extraction adds to it, couplings to cell nodes and rails in full
       (``gistwire/routed/ext.py``). A flattened copy of each block is
       extracted as a second reading, whose totals less the cells' own pin
       capacitance must agree at the median within 1%.
     - ``tests/test_routed_magic.py``: two parallel wires of our own against
       the tech file's sidewall, area and fringe values, and one wire over
       10 abutted ``a21oi_2``, which reads more with the cells than alone.
       The planned comparison of that difference with the li1 area under the
       wire fails and stays in as an expected failure: Magic adds 4746 aF
       where the li1 area gives 192 aF. 2375 aF of it goes to the rails beside
       the wire and most of the rest to li1 and poly nodes, and a wire that
       touches no cell keeps its unshielded capacitance to substrate in the
       hierarchical reading. It
       stands in ``signoff/pending`` as ``gistwire:routed_row_case``. In the
       run at a693d79 the flat reading agrees at the median of every block
       (ratios of sums 1.0004 to 1.0061).

Findings at the fourth turn
---------------------------

The first wire-load fit had run and missed its gate, which gave R27. A reader
of the changed plan then ran the net statistics of the 18 blocks of that time,
Yosys and OpenSTA on ``crc_alu`` with our written libraries, and one ngspice
chain, and found R28 to R32. R29 and R32 belong to the path check.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - Every wire-load group of both twins missed the 25% gate on ``crc_alu``
       at fanout 4 and above in the run at 55cf4a5 (-32% at fanout 4 to
       +110% at 8 to 15), while fanouts 1 to 3 passed. Each class stood on
       two blocks, and every group's fanout-8 entry was almost wholly the
       FIFO's 39 to 55 fF nets.
     - high
     - Four more designs of other kinds (``spi_ctrl``, ``regfile`` and
       ``mix_round`` for training, ``sort_net`` held out), each design
       weighed alike, and a ``fanout_length`` form chosen from the fixed list
       ``FORMS`` in ``gistwire/wire_load/forms.py`` by leave-one-design-out
       cross-validation on the training designs alone
       (``gistwire/wire_load/crossval.py``).
     - ``reports/wire_load.md`` from the run at 056ed67 holds the
       cross-validation table and the gate on both held-out designs.
       ``sort_net``'s errors were first read by the run at 5214efc, with the
       same forms, bounds and gate. Form (b) was chosen on both twins (65 of
       84 fold classes pass on hd, 61 of 84 on hdll). Every group still misses
       on a held-out block at fanout 4 or above, so none is written, and each
       stands in ``signoff/pending`` with its errors. The fix therefore does
       not close R27.
   * - R28
     - ``abc -liberty`` on either written library aborted in
       ``Scl_LibertyScanTable`` (status 6), because every
       ``lu_table_template`` carried a placeholder ``index_1 ("1, 2")`` while
       each table has 10 to 19 points.
     - high
     - The writer emits one template per kind and distinct index set, with
       exactly those indices (``Templates`` in
       ``gistwire/liberty/writer.py``).
     - ``test_two_index_sets_get_two_templates_with_exactly_those_indices``
       and ``test_each_table_names_a_template_that_holds_its_indices`` in
       ``tests/test_writer.py``.
       ``test_the_placeholder_templates_of_r28_fail`` and
       ``test_the_written_library_maps_with_no_generic_cell`` in
       ``tests/test_abc_mapping.py``. ``make abc-check`` in CI on ``lib/``,
       the rebuilt sample and the candidates.
   * - R30
     - Form (c) as first written put entries at fanouts with no nets, which
       is R18 again.
     - high
     - Form (c) pools adjacent violators among the entries of (b) only and
       adds none, so gaps are left to OpenSTA's interpolation and ``slope``
       (``pooled_violators`` in ``gistwire/wire_load/forms.py``).
     - ``test_a_gap_and_a_violator_give_no_entry_in_the_gap``,
       ``test_a_spike_is_pooled_into_a_non_decreasing_table_by_hand`` and
       ``test_opensta_between_entries_and_past_the_last_equals_our_evaluator``
       in ``tests/test_wire_load_forms.py``.
   * - R31
     - Weighting each design by one over its count of nets lets one net
       decide an entry, ties at half the weight with an even number of
       designs, and equals the plain median where one design alone has nets.
     - medium
     - A design with n nets at a fanout weighs min(n, 10)/10, spread evenly
       over its nets. An entry needs at least 10 nets from at least three
       designs, and a tie at half the weight takes the midpoint
       (``net_weights`` and ``weighted_median`` in
       ``gistwire/wire_load/forms.py``).
     - ``test_one_net_far_above_weighs_a_tenth_by_hand``,
       ``test_two_designs_with_disjoint_ranges_meet_at_the_midpoint_by_hand``
       and ``test_three_designs_of_100_40_and_10_nets_give_one_entry_in_any_order``
       in ``tests/test_wire_load_forms.py``.
   * - R29
     - The budget does not close: 42 blocks of net statistics take 362 to
       452 s on 2 cores, and the worst 64-bit own-library ``crc_alu`` path
       has 70 stages, so its replays cost 25 s to several minutes each.
     - high
     - CI replays ``pathcheck.v`` and ``crc_alu`` 16 only (``make
       path-check``). The 64-bit size and the kit-mapped ``crc_alu`` 16 run
       in ``make lib`` (``make paths``). A replay stops at 1.25 times
       OpenSTA's delay past the clock edge, because a later endpoint misses
       the 10% bound anyway. The kit-mapped 64-bit block, whose worst paths
       run 27 to 31 ns through unbuffered nets, is not replayed.
     - ``.ci/run`` prints each replay's time and the stage's time; the
       README's CI table names the measured run.
   * - R32
     - The own-library ``crc_alu`` paths leave the tables: an unbuffered
       ``crc_init`` inverter drives 169 pins, 0.34 pF against a
       ``max_capacitance`` of 0.28 pF.
     - medium
     - The path-check blocks alone are mapped with ``abc -D`` and repaired by
       ``repair_design`` with ``buf_8``, after placement and again on the
       global route, with a 20% margin on both limits, and
       ``report_check_types -max_capacitance -max_slew -violators`` must be
       empty before any replay (``check_limits`` in
       ``gistwire/paths/run.py``).
     - ``test_repaired_pathcheck_has_no_pin_past_its_limits`` and
       ``test_an_unrepaired_pathcheck_32_stops_before_any_replay`` in
       ``tests/test_path_flow.py``. The planned case on an unrepaired
       ``crc_alu`` 16 misses, because our mapping of it stays inside both
       limits (worst 0.0763 of 0.1001 pF on hdll), and stands in
       ``gistwire:path_unrepaired_crc_alu``.

Findings after the path check
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - ``dfrtp_1`` constraint tables had 3 by 3 points, and 27 of 30 points
       between them missed 5% or 2 ps on hd (24 on hdll).
     - high
     - Centre checks and insertion, as the delay tables have.
     - ``make constraint-lookup``, ``tests/test_constraint_lookup.py``.
   * - R34
     - Constraint decks started from the DC operating point; the check of
       5a706d7 found a falling D's setup and hold 2 to 5 ps short.
     - high
     - Every trial clocks or resets its stored value in.
     - ``tests/test_constraint_lookup.py``, hand-written decks,
       ``data_before_capture.patch``.
