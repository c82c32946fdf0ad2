Design review
=============

The plan was read against the requirements before any design work, and read
again with the specification while the first cells were drawn. Each finding
has the case that failed, its severity, what we changed, and the test, run or
pending row that covers it.
A pending row means that the part is not built yet. The row stays in
signoff/pending until it is.

First review
------------

The plan was read against the requirements in three passes, each hunting one
kind of failure: normal operation, then limits, errors and mode changes, then
budgets. The cases were backed by the kit's files and by schematic ngspice
runs at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The row template was to stop the build if any two kit core cells
       disagreed on a figure. They do: NWell bottom edges alone come in five
       values over the 84 core cells, and pSD and the well ties have many
       variants, mostly in flip-flops and fill cells.
     - Height, site and rails must agree over every core cell. Wells, pSD and
       ties come from sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1, which must
       agree with each other. Other cells' variants are listed in the rules file
       as comments.
     - tests/test_read_kit.py (a disagreement inside the reference set fails, a
       variant outside it passes); ``make`` in CI.
   * - R2
     - high
     - The LEF writer made every Metal1 shape that is not a pin an OBS. Metal
       of a pin's own net then covered the pin, and the router found no access.
     - A pin's PORT is all Metal1 of its net. Only nets without a pin become OBS.
     - tests/test_lef.py; signoff lef; signoff routed on dml_line16, whose
       detailed route found every pin with no violation; row_qa's ROW.5 cases
       in tests/cases/row_qa (port_edge_moved, obs_over_pin, obs_short).
   * - R3
     - high
     - The dynamic evaluate delay held a footless or headless input at its
       evaluating level through precharge. The clocked device then fights the
       evaluation network (dml_nor2a settles at 0.19 to 0.36 V), so the measure
       finds no crossing or a contention artefact. The dml_dly4 row compared the
       evaluate path with the static edge that uses the same devices.
     - Footless and headless inputs sit at the level an opposite-type stage
       gives during precharge and switch once after evaluation starts. A run
       whose settled precharge current is above leakage fails. The dml_dly4
       row uses the slower static edge.
     - cotter/dynamic: a run fails on a settled precharge current above ten
       times the cell's largest leakage and on a held output outside 10 % of
       its rail (tests/test_dynamic.py, the limits just under and just over).
       The datasheets in doc/datasheets; signoff's bench dynamic_dly4 and the
       spec row dly4_dynamic_speedup at tt and ss (6.36 and 6.83).
   * - R4
     - high
     - Clock nets cannot be found from structure alone. A footed Type-A
       inverter is the same circuit as sg13g2_nand2_1, so the deck would either
       miss our footed cells or call kit NAND2s DML gates.
     - The deck is given the mode ports (rules/dml_cells.toml) and carries them
       through inverters and buffers. Each cell states its DML gate count by
       topology, and the deck fails on another count.
     - dml_topology's DML.5 with the gate counts in rules/dml_cells.toml.
       tests/test_decks.py: the cases kit_nand2_off_clock (a kit NAND2 is not
       a DML gate while the clock does not reach it), kit_nand2_on_clock
       (DML.5 fires when it does), count_one_over and count_one_under; every
       built cell silent. The kit run in doc/kit_topology.rst finds no DML gate
       in any kit core cell without a mode port. The case
       kit_gates_beside_footed puts sg13g2_nand2_1 and sg13g2_nor2_1 on data
       beside dml_invb_hd and dml_inva_ft on the clocks: the deck finds one
       headed Type-B and one footed Type-A gate and no other. The deck runs on
       the built dml_inva_ft and dml_invb_hd find their footer and header and
       are silent.
   * - R5
     - high
     - The energy goal of three wins in four cannot be met at the planned sizes,
       and the bisection for the equal-delay supply had no bracket check, so it
       could settle at 0.8 V and report a false result.
     - The kit cell is simulated at 0.8 and 1.5 V first, and a delay outside
       that bracket is a miss with its reason. The win count stays a goal.
     - Not built: unbuilt:study:energy, dml:goals:energy_wins.
   * - R6
     - high
     - CI would pass 60 minutes on two cores once the second ring lands.
     - Time steps of at most 20 ps with both edges from one transient, fault
       builds that remake only what the patch touches, one kit LVS run over a
       wrapper. CI prints each stage's time.
     - CI's stage times, read at each landing (see the closing note of the
       landing).
   * - R7
     - medium
     - A dml_dly4 passes a falling input through four evaluation networks and a
       rising one through four self-restore networks. Over sixteen stages a
       high pulse shrinks by about 10 ns.
     - Stated, not removed: it is what the sizing rule buys. The line's
       datasheet gives its minimum high pulse width.
     - doc/datasheets/dml_line16.rst, from transistor-level runs of the routed
       line (make line): the minimum width and the band of widths that gives
       a runt, at tt and ss. tests/test_linesheet_second.py runs a hand-written
       deck at the minimum width and at the widest vanishing one.
   * - R8
     - medium
     - The delay line's entry is a headless Type-B gate fed from a port. In
       dynamic mode with the port low during predischarge it sits at mid-rail
       and draws current, and DML.3 stays silent.
     - In a block, an input of unknown precharge level into a footless or
       headless gate fires DML.3. The entry becomes dml_invb_hd when it exists.
     - tests/test_decks.py: the case headless_from_port fires DML.3, and the
       deck run on the routed block with dml_invb_hd as its entry is silent
       (test_block_verdict). benches/design/line_entry_tt.sp and
       line_entry_ss.sp run the entry in dynamic mode with A low through
       precharge and fail on any node off its level or a precharge current
       above 1 uA. tests/test_line_entry.py puts the old headless entry back
       into the tt bench and holds it to failing there.

Second review
-------------

Three cases were found by reading the plan and the specification.
We ran the shortest simulation that shows each one. The decks are in
benches/review/ and were run with ngspice 45 at tt, 1.2 V, on the extracted
dml_nor2a and dml_nand2b and on schematic netlists for the cells that are not
drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - what the run showed
     - what we did
     - covered by
   * - 1
     - A footed gate fed by a footed gate of the same type evaluates falsely.
       Two footed Type-A inverters in series (schematic, self-restore at the
       sizing limit), first input high: when CLK rises, the second output dips
       to 0.69 V with 20 fF on the first output, and to 0.13 V with 50 fF,
       before it recovers through its self-restore device
       (footed_after_footed.sp). The cascade rule and DML.3 allowed this.
     - The cascade rule in doc/design.rst now allows a footed or headed gate
       after a same-type gate only if its inputs settle before evaluation or
       precharge to their non-evaluating level. DML.3 must fire on a footed
       Type-A input that precharges high, and on the mirror case.
     - tests/test_decks.py: the cases footed_after_type_a and
       headed_after_type_b fire DML.3 as an evaluation glitch, and
       footed_after_type_b stays silent. dml_inva_ft follows dml_invb_hd in
       dml_line16, and the deck run on the routed block is silent. dml_pdly2
       is not drawn yet.
   * - 2
     - Precharge ripples through footless and headless stages. Four stages
       (nand2b, nor2a, nand2b, nor2a, extracted) evaluated with a low entry,
       then precharged with the entry back high: the first output reaches its
       precharge level 46 ps after the clock edge, the fourth 183 ps after it
       (precharge_ripple.sp). A single-cell precharge time understates a line's.
     - The dynamic-mode datasheet in doc/design.rst now defines when the input
       returns during the precharge measurement, states that precharge times of
       footless and headless cells in series add up, and asks for the precharge
       time of the whole line from its fully evaluated state.
     - The cells' datasheets give each cell's precharge time from its fully
       evaluated state, dml_dly4's with its inner stages.
       doc/datasheets/dml_line16.rst gives the line's precharge time
       from a transistor-level run of its cells after a full evaluation;
       tests/test_linesheet_second.py, test_precharge_phase_matches_the_deck.
   * - 3
     - A mode pin at the wrong level went unnoticed by every view. dml_nand2b
       with CLKB tied high and A low gives Y = 0.63 V and draws 189 uA from VDD
       (mode_pin_wrong_level.sp), while its Verilog and LVS were clean.
     - The Verilog models now drive X on the output unless the mode pin is at
       its static level. dml_topology must track clock polarity and fire on a
       Type-A or Type-B gate clocked with the wrong phase.
     - tests/test_models.py (the built models go X with the mode pin at the
       wrong level, X or Z) and the [[fault]] mode_gate_dropped in
       signoff/dml.toml. tests/test_decks.py: DML.4 fires on the cases
       wrong_clock_phase (a Type-B gate predischarged by CLK instead of CLKB)
       and mode_pin_tied_wrong (dml_nand2b in a block with CLKB tied to VDD).

Third review
------------

The third review read the plan's views, the line's datasheet and dml_dlyhold
against the specification and the figures of the first three cells.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R9
     - high
     - dml_dlyhold was to match a kit delay cell on its mean delay. STA checks
       hold on both data edges, so a delay cell adds only its faster edge.
       Matched on the mean, dml_dly4 (665 and 94 ps) against
       sg13g2_dlygate4sd3_1 (387 and 401 ps) fixes 94 ps of hold where the
       kit cell fixes 387 ps.
     - dml_dlyhold's delay is its faster static edge, matched to a kit delay
       cell's faster edge. Its slower edge is a setup cost in its datasheet,
       and the energy study compares it on the faster edge.
     - Not built: unbuilt:cell:dml_dlyhold, unbuilt:study:energy.
   * - R10
     - high
     - The line's transistor-level runs take about 45 s each, and [[rebuilt]]
       repeats them on every landing. A runt-band bisection at tt and ss would
       push the 2-core CI past 60 minutes.
     - A fixed count of line runs, pulse widths placed from the delay run, one
       parallel batch for each corner.
     - cotter/linesheet runs a fixed count at each corner: a rise, a fall and
       a precharge run, then a search for the runt band with a fixed count of
       steps from a bracket placed from the delay runs, at most seven pulse
       runs (rules/line_runs.toml). Both corners share one pool, and each
       steps on as soon as its own runs are back. tests/test_linesheet.py
       holds the search; CI prints the line datasheet stage's time.
   * - R11
     - medium
     - Energy from an ideal input source reads low, because the source gets
       its charge back on the falling edge. For dml_dly4 that is 0.93 fJ a
       transition where a CMOS driver draws 4.06 fJ.
     - The input's and the mode pin's shares are VDD times the charge that
       their sources deliver on their rising edges.
     - cotter/dynamic's energy per cycle: tests/test_dynamic.py,
       test_mode_pin_energy_counts_the_rising_edges_only (a source that
       returns its charge still counts it once); tests/test_dynamic_second.py,
       test_mode_pin_energy_against_its_capacitance (C_CLK x VDD^2 from the
       Liberty). The energy study is not built: unbuilt:study:energy.
   * - R12
     - medium
     - The line's minimum pulse width had no corner. Rise less fall is 9.0 ns
       at tt and 14.7 ns at ss, so a 12 ns pulse passes at tt and vanishes
       at ss, while the typical Verilog model passes it.
     - Width and runt band are given at ss with tt beside them, and the
       gate-level test takes its pulse from the ss width.
     - doc/datasheets/dml_line16.rst gives the width and the runt band at ss
       with tt beside them. tests/test_block.py,
       test_static_function_delays_and_pulses, drives its passing pulse at
       1.2 times the ss width from build/line/dml_line16.json.
   * - R13
     - low
     - The cascade rule still let a footed or headed gate follow a same-type
       gate, though the second review showed it evaluates falsely.
     - A footed or headed gate never takes its input straight from a
       same-type DML output. dml_inva_ft goes after a Type-B output in the
       line.
     - tests/test_decks.py, the cases footed_after_type_a and
       headed_after_type_b, and the deck run on the routed block, whose
       dml_inva_ft follows dml_invb_hd.

Fourth review: the footed and headed inverters
----------------------------------------------

dml_inva_ft and dml_invb_hd brought two choices that the plan did not make:
footer and header are twice the evaluation device's width, and a footed or
headed cell's settled precharge current is taken after a precharge held for
200 ns, because its foot or head node floats and settles slowly. One reviewer
who had no part in the work read the requirements and the plan, then the
schematics, the line's netlist, the benches, cotter/dynamic's cycle and hold
runs and the datasheets, and ran ngspice decks on the extracted cells at tt and
ss. The headed entry evaluated correctly with A moved from -400 to +100 ps
around CLK, through the kit inverter's CLKB. The sizing sweep reproduced, and
a footer tied on or a 0.15 um sneak device from the foot to VSS drew 60 to
80 uA at the end of the 200 ns hold, against 0.3 nA for the built cell.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - what we did
     - covered by
   * - F1
     - medium
     - The datasheets' current at the end of a 5 ns precharge (159 nA for
       dml_inva_ft at tt) came from the cycle run's first precharge, which
       starts from the DC point and ends 1 ns after the input is set. It was
       put down to the clock's kick. After an evaluation with the input at
       rest the figure is 1.7 to 3.1 nA, and dml_invb_hd is under its limit
       there.
     - The phase-end current of a footed or headed cell is taken from the
       precharges that follow an evaluation. The datasheet and doc/design.rst
       name both causes, the kick and a set input charging the node.
     - tests/test_dynamic.py,
       test_footed_phase_end_current_leaves_out_the_first_precharge and
       test_footless_cycle_judges_the_first_precharge_too.
   * - F2
     - medium
     - The entry bench quoted the precharge current of its first precharge,
       from the DC point, and never held A low through a precharge that
       follows an evaluation with A low. Such a precharge draws about 10 to
       20 nA. The bench's 1 uA limit was written as if it were leakage.
     - A fourth cycle holds A low through a precharge after an evaluation
       with A low, its levels and current are checked, and doc/design.rst
       quotes both currents and calls 1 uA a bound for a fight.
     - benches/design/line_entry_tt.sp and line_entry_ss.sp (make benches);
       tests/test_line_entry.py.
   * - F3
     - low
     - The entry bench used an ideal CLKB. The kit inverter of the block
       lags CLK by 61 ps at tt, so the bench's clock-to-output figures were
       about 45 ps short.
     - The benches make CLKB with the extracted sg13g2_inv_1, loaded by the
       two Type-B entry gates as in the block.
     - benches/design/line_entry_tt.sp and line_entry_ss.sp.
   * - F4
     - low
     - dml_inva_ft's datasheet said that A must be set before CLK rises, yet
       in dml_line16 its input rises about 110 ps after CLK, which the
       cascade rule allows. No delay was given for that edge (A to Y 86 ps at
       tt with A rising 100 or 300 ps after CLK).
     - The datasheets of footed and headed cells name the one late edge an
       input may make, and give its input to output delay from a run with the
       edge 500 ps after the clock.
     - cotter/dynamic's late launch of each footed or headed input;
       tests/test_dynamic.py, test_datasheet_of_a_footed_cell_states_its_set_up_time.
   * - F5
     - low
     - The held precharge measures a tail that falls roughly as 1/t. With A
       set, dml_inva_ft at tt draws 1.18 nA after 50 ns, over its 0.94 nA
       limit, 0.59 nA after 100 ns and 0.30 nA after 200 ns. The pass
       therefore rests on the hold time, with a margin of about 3, and a
       larger foot node or a colder corner could fail with no fight. The
       cycle run puts no bound on a footed cell's phase-end current.
     - Stated, not changed. A fight draws five orders of magnitude more at
       200 ns, so the hold still separates the two. The suggested decay test
       (the current must fall by 1.5 between 100 and 200 ns) would be a
       different criterion and is not taken here.
     - benches/design/foot_recovery.sp gives the tail at 50, 100 and 200 ns;
       tests/test_dynamic_second.py,
       test_footed_held_precharge_currents_match_the_bench.

Fifth review: the hold-fix cell
-------------------------------

dml_dlyhold brought two choices that the plan did not make: two stages with a
lengthened Type-B evaluation PMOS, matched to sg13g2_dlygate4sd2_1 on the
faster edge, and a Type-B stage whose evaluation device is weaker than its
self-restore device. One reviewer who had no part in the work read the
requirements and the plan, then the schematic, the extracted netlist, the
Liberty, the Verilog model, the datasheet, cotter/hold and the sizing bench,
and ran more than 120 ngspice decks on the extracted cells. The faster edge came out
220.6 ps against 231.5 ps at tt, as cotter/hold gives. Driven by an extracted
dml_nor2a and driving a dml_dly4 in dynamic mode, the cell evaluated in 154 ps
at tt and 252 ps at ss, held X within 10 % of VDD and drew 0.45 nA (tt) at the
end of precharge for the whole chain. The switching threshold of the Type-B
stage stayed between 0.52 and 0.60 V at tt, ss, ff, sf and fs, and the
Liberty tables rise steadily up to the largest slew. Moving channel length
into the output NMOS, or drawing that NMOS as one 0.30 um finger, cost 4.14
to 4.83 fJ against the cell's 4.12 fJ.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - what we did
     - covered by
   * - F1
     - medium
     - The match with sg13g2_dlygate4sd2_1 holds near the reference load
       only. Along the load index at the reference slew the cell is 10.3 %
       below it at 5.8 fF and 4.6 % slower at 28.9 fF, and 2.0 % slower at
       a 174 ps slew and 18.2 fF. In its place in dml_line16 (6.1 fF) it
       adds 157 ps against 205 ps at tt.
     - cotter/hold also runs both cells along the cell's load index and
       reports each point against the band. The datasheet prints the row
       and doc/design.rst gives the slopes. The match stays a miss.
     - build/hold/dml_dlyhold.json (make datasheets); tests/test_hold.py,
       test_each_point_of_the_row_is_judged_on_its_faster_edges;
       miss:hold:load_band with tests/test_hold_second.py,
       test_the_match_holds_along_the_load_index.
   * - F2
     - low
     - cotter/hold ran every cell at the reference load without reading any
       max_capacitance. With a reference load of 86 fF, past the cell's
       72.5 fF, it gave a delay verdict instead of refusing.
     - cotter/hold reads the cell's max_capacitance from the library's
       Liberty and each kit cell's from the kit's, and stops past it.
     - tests/test_hold.py, test_a_load_just_past_max_capacitance_is_refused
       and test_reference_load_past_the_cell_s_max_capacitance_stops_the_command.
   * - F3
     - low
     - The sizing bench drew the output NMOS as one 0.30 um device, where the
       cell has two fingers of 0.15 um, which give 41 % more current in the
       kit's model. At L = 0.45 um the schematic of the cell falls in
       178.4 ps against the bench's 209.4 ps, so the extraction adds about
       75 ps, not 44 ps.
     - The bench draws the output NMOS as two fingers and is tuned again.
       doc/design.rst quotes the schematic and extracted figures at the same
       length.
     - benches/design/dlyhold_sizing.sp (make benches).
   * - F4
     - low
     - doc/design.rst said the rising edge is about 230 ps whatever comes
       before the last stage, against 315 and 363 ps in its own table, and
       that sg13g2_dlygate4sd3_1 would take four stages, where four reached
       about 366 ps at most and six gave 423 ps.
     - Both sentences say what the runs show.
     - doc/design.rst, "Hold-fix cell".
   * - F5
     - low
     - dml_dlyhold's max_capacitance is 72.5 fF, not the plan's 20 fF, and
       neither the datasheet nor doc/design.rst said so.
     - Every datasheet gives its output's max_capacitance, and
       doc/design.rst explains the 72.5 fF. The plan's figure stays in the
       plan, which this project does not edit.
     - tests/test_dynamic.py, test_datasheet_of_a_footed_cell_states_its_set_up_time
       and test_datasheet_without_max_capacitance_fails.

Sixth review: CI on two cores
-----------------------------

To bring CI on two cores down, make runs independent stages side by side,
pytest-xdist runs the tests on every core, the benches run one per core, and
the line's pulse band comes from a search with a fixed count of steps whose
runs share one pool over both corners. One reviewer who had no part in the
change read the requirements and the plan, then the change, and ran unit
cases, make dry runs and the fault patches on a scratch copy. The band search
places the same widths as the old fixed offsets at the band (D less 2, 1 and
0.5 %, D, and D plus 0.5, 1 and 2 %), so the committed band did not move, and
no file is built by two stages that can run at once. Fifteen faults, every one
whose patch touches a changed file, failed with their own message.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - what we did
     - covered by
   * - G1
     - medium
     - The tests of run_steps only summed the answers. A copy that stored
       the answers in the order they came back, or that swapped the rise and
       fall answers in the corner's task, passed every test.
     - One test checks the order of the answers against runs that come back
       in another order, and one drives a corner's task with stand-in
       answers through to its band.
     - tests/test_linesheet.py, test_answers_keep_the_order_of_their_runs
       and test_a_corner_keeps_each_edge_and_places_the_band_from_them.
   * - G2
     - medium
     - Stage prerequisites made ``make line`` run the datasheets and decks
       stages too, and ``make decks`` lost its parallel jobs.
     - The order of the stages lives in ``all`` only. The decks and the
       benches take -j on their own unless the calling make shares its cores.
     - ``make -n line`` and ``make -n decks``.
   * - G3
     - low
     - A failing bench stopped the benches that had not started.
     - The benches run with -k, so every one runs and reports.
     - ``make benches`` with PDK_ROOT unset.
   * - G4
     - low
     - A bench whose results file was newer than its deck did not run again.
     - Every call of ``make benches`` runs every bench.
     - ``make -n benches``.
   * - G5
     - low
     - After a failed run, run_steps waited for the runs in flight, up to a
       minute of line runs on two cores.
     - run_steps ends its pool at the first failure, as the characterisation
       pool does.
     - tests/test_linesheet.py,
       test_a_failed_run_does_not_wait_for_the_runs_in_flight.
   * - G6
     - low
     - With pytest-xdist not loaded, tests/conftest.py stopped pytest on an
       unknown hook.
     - The scheduler hook is optional.
     - ``pytest -p no:xdist tests/test_linesheet.py``.
   * - G7
     - low
     - rules/line_runs.toml set no bound on the steps. After about ten, two
       widths print alike in the datasheet and share a run folder name.
     - The search stops with a message when a step would place a width
       within 1 ps of one already run.
     - tests/test_linesheet.py,
       test_a_search_whose_gaps_fall_below_a_picosecond_fails.
   * - G8
     - low
     - test_char_kit.py started one run per core of the machine inside an
       xdist worker, and a hold test passed ``--jobs 2``, so under taskset on
       two cores up to ten runs shared them.
     - Both take their worker count from tests/spicetools.py, one run inside
       an xdist worker.
     - The tests stage time in CI.
   * - G9
     - low
     - The old fixed offsets also placed full pulses at D plus 1.5 and 3 %.
       The search's widest pulse is D plus 2 %, 1 % above the band's top at
       both corners, so a runt that came back above 2 % would not be seen.
     - Stated here and in the closing note. Every placed pulse from D plus
       1 % upwards has reached VDD at both corners.
     - doc/datasheets/dml_line16.rst, the pulse run tables.

Seventh review: dml_pdly2 and a block with every cell
-----------------------------------------------------

dml_pdly2 adds a cell with select pins: one Liberty arc per select state, a
state-dependent Verilog model, per-state dynamic runs and a select window, and
a routed line that holds every cell. It also departs from the plan in three
places: its taps t1 to t3 run on Metal2 (the plan keeps wiring on Metal1), the
max_capacitance search of a cell with ``when`` pins runs in one state and
checks the others at the load found, and the line's datasheet is taken in one
select state. One reviewer who had no part in the change read the issue and
the plan, then the change, and ran ngspice sweeps of select changes, OpenSTA on
the routed block in each select state, a dump of the routed DEF and timed runs
of the characterisation decks, all on scratch copies. The reviewer found the
one-state search sound: X's slowest transition at the largest slew and load is
the same in all four states in the built Liberty (2.5044 ns at ss). OpenSTA
honours the ``when`` arcs under case analysis (11.3137, 11.4505, 11.6147 and
11.6615 ns for states 00 to 11).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - what we did
     - covered by
   * - P1
     - high
     - signoff/dml.toml named tests/faults/pdly2_select_swap_gates.patch,
       and no such file existed, while the pending row of the fault was
       already gone.
     - The patch swaps S0 and S1 in the model's four state-dependent
       paths.
     - The fault pdly2_select_swap_gates in signoff's faults check.
   * - P2
     - high
     - The select window is no measured limit. Its search holds A high, so
       no tap moves and no change disturbs X, and +50 ps is the search's
       bracket. With A launched at its requirement, S1 00 to 10 at tt gave X
       at +473 ps (state 10's own) for changes up to +150 ps, +468 ps at
       +190, +442 ps at +220 and +378 ps at +250, so the limit lies near
       +190 ps.
     - Not mended in this release. The datasheet says that its window ends at
       the bracket and not at a measured limit. The search is to launch A at
       its requirement and pass a run on the new state's evaluate delay.
     - signoff/pending, miss:dynamic:select_window_unmeasured.
   * - P3
     - high
     - The run that shows a select change during evaluation also holds A
       high, so X stays at 1.200 V. With A evaluating, S1 10 to 00 at
       +300 ps put X at +508 ps, later than either state's arc (+473 ps for
       state 10).
     - Not mended; doc/design.rst says that no run covers a change after A
       has switched.
     - signoff/pending, miss:dynamic:select_window_unmeasured.
   * - P4
     - medium
     - In static mode, S1 0 to 1 at +400 ps after A's rising edge (tt, S0 =
       0) made X rise at +477 ps, fall at +539 ps and rise again at +721 ps.
       The Liberty has no arc from S0 or S1, so STA cannot time it.
     - doc/design.rst states that S0 and S1 are quasi-static in static mode:
       they must not change while an edge of A is in the chain.
     - doc/design.rst, "Programmable delay".
   * - P5
     - high
     - dml_pdly2's characterisation costs about 2,600 CPU-seconds, most of
       them in table runs whose settle room grows with the load (117 ns a
       half at its max_capacitance of 0.134 pF).
     - The max_capacitance search runs in one state and checks the others.
       The rules' windows stay as they are; the closing note of the release
       gives the stage times on two cores.
     - tests/test_char.py, test_search_runs_one_when_state_and_checks_the_others_at_its_load
       and test_a_slower_other_state_moves_max_capacitance_down.
   * - P6
     - medium
     - The routed block reaches S0, which lies between the Metal2 OBS of t1
       and t2, by a 3.36 um Metal2 jog against the preferred direction.
     - Not mended; signoff's routed check passes.
     - signoff/pending, miss:pdly2:s0_pin_access.
   * - P7
     - medium
     - The gates fault's ``says`` matched any failure of the block test,
       which then failed for a missing Liberty cell.
     - ``says`` matches the per-state delay assertion, "the Liberty sum
       gives".
     - The fault pdly2_select_swap_gates.
   * - P8
     - low
     - The committed views of dml_pdly2 and some figures of the documents
       were missing.
     - ``make update`` and the figures of this release.
     - signoff's rebuilt check.
   * - P9
     - low
     - The 200 ns held precharge runs in the state with the longest chain
       (11), not in the one with the largest phase-end current (10 at tt,
       13.14 nA against 11.19 nA). State 10 held 200 ns ends at 1.184 nA,
       within the limit.
     - Not mended; the verdict is the same in both states.
     - This review's run.
   * - P10
     - low
     - The line's datasheet state, 11, is the same under an S0/S1 swap and is
       OpenSTA's slowest arc without case analysis, so the STA check of the
       line cannot see a swapped select mapping.
     - Not mended; the gate-level test of the line runs all four states.
     - signoff/pending, miss:block:sheet_state_symmetric.
   * - P11
     - low, reasoning
     - The deck carries no precharge level through the mux's tri-state pairs,
       so no rule checks that the footed output stage's input is low during
       precharge, and doc/decks.rst said that stage takes its input at any
       level.
     - doc/decks.rst now says so, and names the dynamic runs' held X as the
       check.
     - doc/decks.rst, "Runs on the library"; the datasheet's held X.

dml_line16's datasheet claims
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - medium
     - A CLK low phase of the sheet's precharge time leaves X at 0 V in the
       block; a 15.785 ns pulse vanishes at 1.08 V, -40 C.
     - Both claims narrowed.
     - doc/datasheets/dml_line16.rst.
