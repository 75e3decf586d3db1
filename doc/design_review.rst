Design review
=============

Each row is a failing case found against the plan, with what was done about it and what covers it now.
Rows 1 to 12 come from the first review of the plan, rows 13 to 16 from the second, rows 17 to 22
were found while the template and the first five cells were drawn, rows 23 and 24 while the ring,
supply and tap decks were built, row 25 while the cells were characterised and row 26 while tmr_chain
was routed. Rows 27 to 31 come from the review of the landed decks, block and set-up, row 29 being its
finding D3. Rows 32 and 33 are the findings C1 and C2 of the review of the changes for rows 13 to 16,
rows 34 to 36 were found while the spacing and collinear decks were built, and rows 37 to 40 while the
separation deck was built. Row 41 is the finding C3 of that review, rows 42 to 45 were found while
the critical charge was measured, and rows 46 to 49 are the findings G1, G3, G4 and G5 of the review
of that work (G2 is merged into row 43). Rows 50 to 54 come from the review of the decks' cost on a
routed block, rows 50, 52 and 53 being its findings E1, E4 and E5. Rows 55 to 60 are the findings H1 to H6
of the review of the rule study, and rows 61 to 63 are the findings D1, D4 and D5 of the review of the
decks' cost, ring closure, the block check and tmr_xor. Row 66 is that review's finding D2, taken up
when the tie cells were drawn, and rows 67 and 68 are the findings E2 and E3 of the review of the decks'
cost on a routed block, taken up when the collinear deck's search was built and the separation margin was
added. Row 69 is the finding F5 of the review of the decks on the kit's IO library, and row 70 the refusal
of the kit's IO netlists that the same review measured, both taken up when the netlist reader was repaired.
Row 71 was found by simulating the committed Liberty's tables again from rest, row 72 concerns the
wording of the datasheets and the README, and row 73 is a Metal1 space reported against a clean checkout.
Where nothing covers a row yet, its key in ``signoff/pending`` is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - 1
     - TAP.a can never fail in a template cell, so a fault that moves a device within its ring is not caught.
     - serious
     - The fault is a test cell with a ring hole over 2.4 um high. From the template's numbers, no point of a
       device can lie farther from its ring than 0.795 um (NMOS, hole from y = 0.15 to 1.74 um) or
       1.135 um (PMOS, hole from y = 2.62 to 4.89 um), both under 1.2 um.
     - signoff fault ``tap_distance`` (FAR_NMOS, 1.205 um); ``tests/test_taps.py::test_one_step_inside`` and
       ``test_one_step_outside_from_command_line``; ``test_template_pmos_bound`` (the taps deck reads
       1.135 um on HBUF_X2); the written bound in ``doc/rules.rst``, from ``make rule-study``
       (``tests/test_rule_study.py::test_template_bound``)
   * - 2
     - Square sizing passes an active corner 1.27 um from a tap, and a cell with no tap returns the bracket.
     - serious
     - Minkowski sum with a 64-point inscribed circle, and a well with no tap as a finding of its own.
     - ``tests/test_taps.py::test_diagonal_corner`` (1.273 um against the hand calculation, where square
       sizing by 1.2 um covers the corner) and ``test_well_without_tap``
   * - 3
     - ORFS removes the chain's buffers and adds nets that no group pattern matches.
     - serious
     - Flow settings that keep the netlist, dont_touch on every instance and net in the floorplan hook, no
       tie insertion, and a net-list check of the final ODB that ``make block`` runs after the flow. The
       separation deck runs the same check on the final DEF that it measures, and stops when a net differs.
     - ``make block`` on tmr_chain (the check's line "matches the generator's list", 28 instances, 29 nets);
       signoff routed (every row cell used as drawn); ``tests/test_block_netlist.py`` (a renamed net, an
       added buffer and a removed instance each fail; a missing or truncated ODB fails);
       ``tests/test_block.py::test_flow_keeps_the_netlist``;
       ``tests/test_separation.py::test_def_nets_unlike_the_list_stop`` (a renamed net in the DEF) and
       ``test_pairs_unlike_the_group_list_stop``
   * - 4
     - The router runs the three copies of a voted net side by side into the voter.
     - serious
     - Non-default spacing on group nets and voter pins at least 1.0 um apart. HMAJ3_X1's A, B and C pins
       are at least 1.18 um apart. tmr_chain's 24 single-copy nets carry the rule ``sep`` (1.0 um hard spacing on
       Metal2 to Metal5) from the hook before global routing, and the copies sit in separate regions.
     - pin spacing: ``tests/test_voter_pins.py`` on ``lef/HMAJ3_X1.lef``; the rule on every group net: the
       net-list check in ``make block`` and ``tests/test_block_netlist.py`` (rule dropped, rule added);
       ``tests/test_block.py::test_rule_covers_every_net_of_one_copy_and_no_shared_net``; regions:
       ``pulse_warden.block.regions`` in ``make block`` and ``tests/test_block_regions.py``; the measured
       runs: the separation deck in ``make block`` (48 net pairs of tmr_chain, none closer than 1.0 um on
       any layer) and signoff's spec row separation_findings; the deck itself:
       ``tests/test_separation.py`` (distance and length one grid step either side, two layers, three
       runs, two pairs in both orders); signoff fault ``parallel_nets`` (15.2 um at 0.4 um on Metal4)
   * - 5
     - Group nodes looked up by label fail on unlabelled nets and measure the wrong wire under a misplaced label.
     - serious
     - Nodes mapped through the kit LVS cross-reference against the CDL. The deck stops on an LVS
       mismatch, on a node with no layout net and on a node that LVS pairs only by ambiguity.
     - ``tests/test_critical.py::test_unlabelled_node_is_found_through_the_cross_reference`` (M1 and M2 of
       CROSS_PAIR carry no label), ``test_lvs_mismatch_stops_the_deck`` and
       ``test_node_matched_only_by_ambiguity_stops_the_deck``
   * - 6
     - The critical-charge search reports its upper bracket as a figure, and HTAG2_X1's held state is undefined.
     - serious
     - Both bracket ends simulated first and reported as outcomes, and the held level set by a transient.
     - ``tests/test_qcrit.py::test_top_that_does_not_upset_is_an_outcome``,
       ``test_bottom_that_upsets_is_an_outcome`` and ``test_real_bracket_outcomes`` (on HINV_X1 in
       ngspice); the held level of HTAG2_X1: ``plan:cell:HTAG2_X1``
   * - 7
     - A triplicated group cannot pass COL.a within one row.
     - serious
     - Confirmed on the template: the NMOS band runs from y = 0.48 to 1.28 um, so a line at y = 0.88 um lies
       within 0.40 um of every NMOS junction in the row. Release 2's triplicated cells use a double-height
       variant.
     - not built yet: ``plan:template:double_height``
   * - 8
     - CI overruns 60 minutes on two cores.
     - serious
     - One ngspice process per search and table, faults that rebuild only their own cell, a measured
       release-1 budget before release 2. CI prints each step's time.
     - ``.ci/run`` timing lines; the README's build table
   * - 9
     - A ring wholly inside the cell puts its contacts beyond a 0.44 um rail.
     - minor
     - The outer ring sides are 0.30 um of Activ centred on the cell edge, with their contacts under the rail.
     - ``tests/test_template.py`` (every tap contact lies inside its rail); signoff drc on all five cells
   * - 10
     - A one-contact gap also breaks Act.b, and a poly line across a ring opens it for LVS but not for the deck.
     - minor
     - Tap layers derived as the kit's LVS derives them, and tests with a 0.21 um gap and a poly crossing.
     - ``tests/test_rings.py::test_gap_opens_ring`` (0.16 and 0.21 um) and ``test_poly_across_opens_ring``;
       signoff fault ``ring_gap``
   * - 11
     - Activ read from a wrong datatype gives zero findings.
     - minor
     - Each rule prints its checked count, and the rings deck holds its MOS count to the CDL's.
     - ``tests/test_rings.py::test_cdl_with_extra_nmos``; the ``_checked`` counts of the ``decks`` bench,
       ``tests/test_check.py::test_summary_figures``
   * - 12
     - Peak current times 45 ps reads the injected charge 30% low.
     - minor
     - The charge is compared with the EXP amplitude times (fall - rise).
     - not built yet: ``plan:qcrit``
   * - 13
     - CRIT.a and COL.a are never run on the routed block, and their rows pass with nothing checked.
     - serious
     - Both decks run on the routed GDS through the kit LVS against the block CDL, and compare the groups
       they checked with the generator's list. The row ``block_groups`` binds the difference to zero.
     - ``make decks`` on tmr_chain (108 node pairs and 108 triples, no group differs); signoff spec row
       ``block_groups``; ``tests/test_block_decks.py::test_groups_checked_against_the_list`` (a renamed,
       shortened, widened and missing group each counted)
   * - 14
     - A group of one node per copy misses an ion that upsets two copies through unlike nodes.
     - serious
     - A group is a list of copies, each with every node between two votes, and both decks compare every
       node of one copy with every node of the others.
     - ``tests/test_critical.py::test_pair_across_positions`` (M1 of copy 1 1.5 um from D2 of copy 2, where
       D1-D2 and M1-M2 are over 2 um); signoff fault ``critical_pair``
   * - 15
     - Nothing shows that HTSFF_X1 rejects a transient on D, so a shared sampling phase ships.
     - serious
     - A gating bench with running clocks that moves a D transient across each sampling edge, and a
       shared-phase fault.
     - not built yet: ``plan:htsff:transient``
   * - 16
     - Setup and hold found on Q let one of the three samples of a voted cell be wrong.
     - serious
     - A constraint step of a voted cell passes only when all three sampling latches hold the right value.
     - not built yet: ``plan:htsff:constraints``
   * - 17
     - The template leaves Wn + Wp of about 2.1 to 2.3 um.
     - note
     - Measured on the template: 0.80 um of NMOS and 1.48 um of PMOS per finger, 2.28 um in all, with each
       gate contact between its device and the inner ring side. HINV_X1 uses 0.80 and 1.48 um.
     - ``tests/test_fit.py`` (0.80 and 1.48 um fit, 0.81 and 1.49 um are refused); signoff drc on HINV_X1 and HBUF_X2
   * - 18
     - A ptap ring side of 0.15 um carries only 0.21 um of pSD, under pSD.a (0.31 um).
     - minor
     - ptap sides are 0.25 um of Activ. ntap sides need no pSD and stay at 0.15 um.
     - signoff drc on all five cells
   * - 19
     - A one-site cell leaves a ring hole narrower than Act.b, and an open notch in the tap.
     - minor
     - A cell too narrow for a hole, and TAP, gets solid tap Activ.
     - signoff drc and abutment on FILL and TAP
   * - 20
     - A mirror majority gate cannot be wired in Metal1 alone in this row, because its internal nets and its
       inputs cross.
     - minor
     - HMAJ3_X1 puts its inputs in series pairs, so each internal node is a single contact column. The
       columns of xn rise to a track under the PMOS, the NMOS gates of B hang from a GatPoly bar under the
       row, A crosses the channel in GatPoly between the two inner ring sides, and C passes in the bar of
       two NMOS gates.
     - signoff lvs and logic on HMAJ3_X1
   * - 21
     - The supply-current bench of TAP and FILL reads 0 nA on any layout that passes LVS, because the
       extraction holds only rail capacitance, and signoff's extraction refuses a cell whose supplies are
       shorted.
     - minor
     - A short is caught by signoff's extraction before any bench runs. The supply-current bench was
       replaced by a supply-capacitance bench, bound on both sides to a hand calculation of Magic's
       extraction from the rails and tap columns, which a cut in TAP's VDD rail fails.
     - signoff spec rows ``tap_cap`` and ``fill_cap``; signoff fault ``rail_cut``;
       ``tests/test_railcap.py``
   * - 22
     - HMAJ3_X1's AOI222 stage is small (0.42 um NMOS, 0.80 um PMOS), so the critical charge of its inner
       node XN may fall below HINV_X1's.
     - serious
     - HMAJ3_X1 is redrawn as two copies of three series pairs (0.52 / 1.14 um) and a two-finger inverter,
       at 18 sites instead of 14, and the PMOS of HINV_X1 and HBUF_X2 fill the band (1.48 um). ``make qcrit``
       on the extracted netlists gives the voter's least node 36.65 fC at tt (xn) and 25.71 fC at ss (X),
       against HINV_X1's 31.48 and 21.55 fC, margins of +15.8 % and +19.2 % (``doc/reports/qcrit.md``).
     - signoff row ``voter_margin`` (qcrit bench at tt and ss); signoff drc, lvs and abutment on HMAJ3_X1
   * - 23
     - The kit's LVS deck purges every circuit without devices, so its database has no tap nets for TAP and
       FILL, and RING.c could not be read there.
     - minor
     - For a cell whose LVS database has no circuit, the supply deck extracts the tap nets with klayout.db
       (taps, wells, contacts, metals and labels) and says so in the report.
     - ``tests/test_supply.py::test_cell_without_devices``
   * - 24
     - Poly across a ptap ring is a gate over p Activ, and it was counted as a PMOS, so a ring break also
       gave a false RING.b count.
     - minor
     - Only gates on MOS active are counted against the CDL.
     - ``tests/test_rings.py::test_poly_across_ptap_ring_is_no_pmos``
   * - 25
     - Leakage read from VDD alone gave HMAJ3_X1 with every input high 54 pW at tt, where VDD and the
       input drivers together give 119 pW, because gate leakage is fed through the inputs.
     - minor
     - The characteriser counts the power of every source, VDD and each held input, as signoff's arcs
       check does.
     - ``tests/test_characterise.py::test_leakage_against_a_held_transient``; signoff arcs, leakage items
   * - 26
     - The floorplan hook set dont_touch before the PDN step, whose ``global_connect`` skips dont_touch
       instances (ODB-0383), so no cell of tmr_chain had its VDD and VSS pins on the supply nets.
     - serious
     - The hook joins VDD and VSS with ``global_connect`` before it sets dont_touch.
     - signoff routed, lvs item (128 devices match); ``tests/test_block.py::test_every_instance_and_net_is_dont_touch``
       (the supplies are joined before the first dont_touch)
   * - 27
     - Two sides of a ring that meet only at a corner point were merged into one polygon with a hole, so
       all 19 such rings in a random draw of ring faults on HINV_X1, HBUF_X2 and HMAJ3_X1 passed as closed.
     - serious
     - The rings deck merges tap Activ with minimum coherence, so the two sides stay apart and the ring
       is open.
     - ``tests/test_rings.py::test_sides_meeting_at_a_point_open_both_rings`` (CORNER_POINT, a ptap1 and an
       ntap1 ring) and ``test_corner_notch_one_step_wide_keeps_rings_closed`` (CORNER_NOTCH, 5 nm left)
   * - 28
     - On the kit's 84 cells placed once each in one flat cell, the taps deck took 558 s on one core
       against 111 s for the kit's ``run_drc.py``, because each active was measured against every
       contacted tap of its well.
     - minor
     - Each active is measured inside a window of its box grown by four times TAP.a, against the taps of
       its well found through a box tree and clipped to the window.
     - ``make bench-decks`` (not part of CI, its ratio in the README); ``tests/test_taps.py`` (NEAR_NMOS,
       FAR_NMOS, DIAGONAL and hlib read as before); the committed kit report, which signoff's rebuilt
       check holds equal
   * - 29
     - A window grown until it holds the first tap reads 1.8 um for a 1.6 x 0.5 um PMOS between ntap
       strips 0.2 and 0.3 um away, whose farthest point is 1.05 um from tap.
     - serious
     - One window for each active, of a fixed cap, inside which the figure is exact. An active with a
       point past the cap is a finding with the outcome 'over the cap' and no figure.
     - ``tests/test_taps.py::test_farthest_point_between_two_taps`` (both mirror images) and
       ``test_one_step_inside_the_cap_has_a_figure`` and ``test_past_the_cap_has_no_figure``
   * - 30
     - The net-list check read the final DEF with about 500 lines of reader of our own, which refused
       statements that the flow may write (BEGINEXT, MUSTJOIN).
     - minor
     - The check reads the final ODB through OpenDB (``openroad -python``). Our DEF reader is gone.
     - ``tests/test_block_netlist.py`` (every change above, built from the DEF fixture through OpenDB; a
       missing, truncated or foreign ODB and a failing openroad); ``make block`` on tmr_chain
   * - 31
     - The README's first command in a shell without FLOW_HOME stopped at the platform step, because the
       Makefile's default did not reach the script.
     - minor
     - The Makefile gives PDK_ROOT and FLOW_HOME defaults and exports them.
     - ``tests/test_platform.py::test_makefile_exports_its_default``
   * - 32
     - Copy regions as a staircase put each driver at the corner nearest its voter, and one line passes
       within 0.1 um of all three. Regions that touch put two copies 1.4 um apart.
     - serious
     - The regions of tmr_chain stand at the corners of a triangle. Before placement ``make block`` checks
       that they keep CRIT.a apart and that no line comes within COL.a of all three boxes, and the decks
       measure the routed junctions.
     - ``make block`` (region check: boxes 42.07 um apart, margin 15.12 um); ``make decks`` on the routed block
       (least junction spacing 46.12 um, least collinear margin 18.37 um);
       ``tests/test_block_decks.py::test_junctions_lie_in_their_copy_region``;
       ``tests/test_critical.py::test_triple_on_a_diagonal``
   * - 33
     - A block group of one net per copy never compares copy a's inverter output or buffer inner node with
       copy b's, and a count of groups typed into the configuration passes when the block changes.
     - serious
     - A copy names its instances, the decks take every diffusion net of those instances through the
       block's cross-reference, inner nets included, and compare the groups they checked with the
       generator's list.
     - ``tests/test_block_decks.py::test_copy_takes_every_diffusion_net_of_its_instances`` (``n_S_C``,
       ``x_S_C`` and the buffer's inner net in every copy) and ``test_groups_checked_against_the_list``
   * - 34
     - Two alike copies with unlabelled nodes match in LVS only by ambiguity, so the cross-reference may
       give copy 1's node the junctions of copy 2.
     - serious
     - A node must be matched as a sure net (status Match), or the deck stops.
     - ``tests/test_critical.py::test_node_matched_only_by_ambiguity_stops_the_deck``
   * - 35
     - With the block stale, ``make -j8 decks`` ran the flow under the parallel make, and the flow's
       Makefile stopped at the floorplan with no rule for ``2_1_floorplan.sdc``.
     - minor
     - The flow runs with ``-j1``, its tools taking the cores, and the decks bench names the block's final
       files as old, so that a fault copy never reruns the flow.
     - ``make -j8 decks`` with the block stale, run here on 2026-12-20; signoff faults ``critical_pair``
       and ``collinear`` (their builds remake only the test cell and its report)
   * - 36
     - Two instances of one cell on the same nets are reported by the kit LVS as matched, each to one
       schematic instance, although either could be either copy.
     - serious
     - The block decks refuse a copy's instance that has the nets of another instance of its cell on every
       pin, or a pin on a net matched only by ambiguity.
     - ``tests/test_critical.py::test_alike_instances_stop_the_block_deck`` (TWIN_STACKS)
   * - 37
     - KLayout's LEF/DEF reader only warns of a cell or via that its LEF lacks, and reads on, so a DEF read
       over the wrong LEF gives a block whose pins and via pads are missing.
     - serious
     - The separation deck catches what the reader prints on either output stream, where the warnings go
       to standard output, and stops on any line.
     - ``tests/test_separation.py::test_reader_warning_stops``
   * - 38
     - KLayout reads a DEF that ends before ``END DESIGN`` without complaint.
     - serious
     - The deck also reads the DEF through OpenDB, which refuses it, before KLayout reads the geometry.
     - ``tests/test_separation.py::test_unreadable_input_fails_with_no_report`` (``def without its end``,
       and truncated and garbled DEF and LEF)
   * - 39
     - KLayout's DEF reader gives a via no net, so a via pad that reaches past its wire toward another
       copy would be left out.
     - minor
     - Each via takes the one net whose metal its pads overlap, a via stacked on another in a further pass,
       and a via that overlaps two nets stops the deck.
     - ``tests/test_separation.py::test_via_pad_past_its_wire`` (0.21 um at 0.975 um, against the hand
       calculation from the technology LEF) and ``test_stacked_via_takes_its_net``
   * - 40
     - The platform's technology LEF is copied with the kit's date of 1970, so a make rule that named it as
       a target would remake the platform, and then route the block again, on every make.
     - minor
     - The separation report depends on the platform's ``config.mk``, which the platform step writes, and
       reads the LEF files by name. The decks bench names the platform as old, as it does the block.
     - ``make -q block`` after ``make block`` exits 0, run here on 2026-12-20
   * - 41
     - HMAJ3_X1 has no kit counterpart, so no row held it, and its inner AOI node upsets at about half of
       HINV_X1's charge, which defeats all three copies of a voted net.
     - serious
     - The qcrit bench prints the voter's least node over HINV_X1's from the same run, and the binding row
       ``voter_margin`` holds it at or above zero. An upset below Qmin prints no margin, so the row fails.
       HMAJ3_X1 is redrawn to meet it (row 22).
     - signoff row ``voter_margin``; ``tests/test_qcrit.py::test_bench_prints_the_least_node_in_both_orders``
       and ``test_bench_prints_no_margin_for_an_upset_below_qmin``
   * - 42
     - ``pytest.approx`` allows 1e-12 absolute by default, even with ``rel`` given, so a charge compared in
       coulombs passes whatever its value. A test of a rectangular pulse against the double exponential
       passed at 15.3 against 28.3 fC, and eleven checks of the characteriser's energy, charge, leakage,
       time and units could not fail. Held to their relative tolerance, three missed by 0.5 %, because a
       current on the open interval of 100 ps holds on 199 points 0.5 ps apart, 99.5 ps to trapezoids.
     - serious
     - Charges are compared in fC, and every small figure with ``abs=0``. The three hand figures take
       99.5 ps.
     - ``tests/test_qcrit.py`` (``FEMTO``); ``tests/test_measure.py``, ``tests/test_datasheet.py`` and
       ``tests/test_characterise.py::test_leakage_against_a_held_transient``
   * - 43
     - A rectangular pulse of the same charge upsets HINV_X1 at 15.3 fC against 28.3 fC for the double
       exponential (tt), and its figure follows its width, so it cannot check a figure to within a factor
       of 2. A rerun of the search's own deck would share a lost load or a wrong node with it (G2).
     - serious
     - Two checks. A batch run of its own, with the double exponential as a behavioural source and no
       bisection, must hold at 0.97 times the figure and upset at 1.03 times it. A hand estimate, C times
       VDD/2 plus the restoring current over the 50 ps fall, with C from four times the committed Liberty's
       pin capacitance and the current from a DC run, must lie at 0.5 to 0.85 of the figure (0.69 measured),
       which a doubled or halved figure or a lost load leaves.
     - ``tests/test_qcrit.py::test_figure_against_a_second_simulation`` and
       ``test_figure_against_a_hand_estimate``
   * - 44
     - A parameter named ``sgn`` in the strike's amplitude left the EXP source at zero with no message,
       because ``sgn`` is a function of ngspice's expressions, so no charge ever upset a node.
     - serious
     - The sense is named ``sense``, and the injected charge is checked by integrating the source current.
     - ``tests/test_qcrit.py::test_injected_charge_is_amplitude_times_fall_less_rise``
   * - 45
     - Reading ngspice's pipe through a text stream hid buffered lines from ``select``, and one search
       waited 600 s for a reply that had already come.
     - minor
     - The session reads the pipe's bytes itself, and a search with no reply within 300 s fails.
     - every search of ``make qcrit`` and of the qcrit bench
   * - 46
     - The supply capacitance of TAP does not change when every contact of its tap columns is deleted,
       because Magic joins ntap to NWell and ptap to the substrate, so a TAP that ties nothing passes (G1).
     - medium
     - The supply deck reads TAP's tap nets at their contacts, so a TAP whose contacts are all gone has
       both rings on no supply (two RING.c findings), and that is now a fault. A TAP that loses only its
       column contacts still ties both wells through the contacts under its rails, so it stays a tap,
       though a weaker one, and no row counts its contacts.
     - signoff fault ``tap_untied`` (spec row supply_findings)
   * - 47
     - The report must name the run that made it, yet signoff's rebuilt check holds it equal to each CI
       run's own, so a run number or date in it fails every clean clone (G3).
     - minor
     - None needed. The report names the command that made it and the netlists of the commit that holds
       it, which stays true at every commit because the rebuilt check remakes it. Times and dates of runs
       are in the README's build section.
     - signoff check ``rebuilt`` (``doc/reports/qcrit.md``)
   * - 48
     - The sense follows the node's level, so a PMOS-only stack node at 1 has charge removed, which a p+
       junction cannot collect (sg13g2_a21oi_1 net2 at A1 = A2 = B1 = 0, 94.6 fC) (G4).
     - minor
     - None. The level rule is the requirement's, and it errs toward a lower figure, so a cell it passes
       is at least as hard. The report's node table shows every node that sets a figure, with its sense.
     - ``doc/reports/qcrit.md``
   * - 49
     - Both cells' figures lie on one bisection grid, so a voter up to 0.56 % weaker than HINV_X1 printed
       a margin of 0 and passed, and a study started from another bracket could decide otherwise (G5).
     - medium
     - Margins set a cell's greatest charge seen not to upset against the other's least charge seen to
       upset, so a margin of zero or more proves the cell at least as hard, and the least node is picked
       by that low end.
     - ``tests/test_qcrit.py::test_margin_counts_from_the_low_end`` and
       ``test_least_by_the_low_end_in_both_orders``
   * - 50
     - A single sizing of the taps by TAP.a cannot decide it: a PMOS corner at (0.88, 0.88) um from the end
       of a contacted ntap strip is 1.245 um away and must fail, but a square sizing covers it, and other
       modes reach 1.25 um or stop at 0.85 um (E1).
     - serious
     - The taps deck decides every active by a branch and bound with exact point-to-edge distances, until
       its bounds lie within 0.5 nm and on one side of the limit and the cap; an active still undecided
       after 20000 cuts is a finding with the outcome 'undecided'. No sizing clears actives before the
       search, because the deck gives each active's figure and the decks cost 0.032 of the kit DRC on gcd.
     - ``tests/test_taps.py::test_strip_end`` (corners at 1.191 and 1.209 um, each as drawn and mirrored
       about either axis, against the hand calculation), ``test_strip_end_pmos`` (the case of E1) and
       ``test_undecided_is_a_finding``
   * - 51
     - On the flow's gcd example (3804 MOS actives) the taps deck took 111.7 s of CPU against 83.5 s for
       the kit's run_drc.py on one core, 1.35 where the plan asks for 0.5, because it ran a bisection of
       Minkowski sums for every active.
     - serious
     - The branch and bound: the distance to the taps is 1-Lipschitz and, over a convex piece, greatest at a
       vertex for one tap edge, so a piece's upper bound is the least over the edges of the greatest vertex
       distance; a piece is cut across x or y at its middle or halfway between two parallel tap edges,
       whichever lowers its halves' bounds most. Figures are the upper bound rounded up to 0.1 nm.
     - ``make bench-decks`` on 2026-12-20: gcd 0.032 (rings 1.1 s, taps 1.7 s, kit DRC 89.1 s), flat kit
       cells 0.052 (README); ``tests/test_taps.py::test_against_minkowski_on_the_test_layouts``,
       ``test_against_minkowski_on_hlib`` and ``test_against_minkowski_on_the_kit`` (every active, within
       the earlier method's stated error)
   * - 52
     - ``write_cdl`` without ``-include_fillers`` leaves out the decap fillers, which hold MOS devices, so the
       rings deck's device count fails on gcd (4334 gates against 1813) and a ratio would be timed on a
       failed run (E4).
     - medium
     - The bench writes gcd's CDL with ``write_cdl -include_fillers`` after the kit's CDL, and a device-count
       finding, a failed flow run or a missing ``write_cdl`` output stops it with no ratio.
     - ``tests/test_bench_decks.py::test_a_device_count_finding_stops_the_bench``,
       ``test_a_failed_flow_run_stops_the_bench``, ``test_a_flow_run_without_final_files_stops_the_bench``
       and ``test_a_missing_write_cdl_output_stops_the_bench`` (runs of stand-in tools, no timing)
   * - 53
     - run_drc.py's defaults use every core, and the same flat layout took 111 s of its time at one review
       and 25.0 s at the next, so the ratio had no fixed denominator (E5).
     - medium
     - One fixed command line, ``--run_mode=deep --mp=1 --density_thr=1`` with the default rule set, printed
       with the ratios, and CPU time with child processes included on both sides.
     - ``make bench-decks`` (its printed command line); ``tests/test_bench_decks.py`` (the DRC run's
       markers, a failed or inconsistent run, a deck that did not finish)
   * - 54
     - The taps deck merged tap Activ with maximum coherence before its contact test, so an uncontacted
       tap piece that meets a contacted one only at a corner point counted as contacted.
     - medium
     - Tap Activ is merged with minimum coherence before the contact test, as in the rings deck.
     - ``tests/test_taps.py::test_piece_meeting_at_a_point_is_not_contacted`` (1.749 um to the strip's end,
       a hand calculation) and ``test_piece_sharing_an_edge_is_contacted`` (a 5 nm shared edge, 1.082 um)
   * - 55
     - Twice the collection radius guards only tracks square to the die: two junctions 4.5 um apart, under
       a first draft's CRIT.a of 4.0 um, both upset from a track that enters 1.8 um from the first and
       leans 45 degrees toward the second (H1).
     - serious
     - CRIT.a is derived for tracks up to ANGLE.max (60 degrees) from the normal, as the collection radius
       times 1 + 1/cos(angle), 6.0 um. The note says that no spacing guards a track closer to the die's
       plane, and leaves those to the layout's geometry.
     - ``tests/test_rules.py::test_derivations_by_hand`` (2 and 3 times the radius at 0 and 60 degrees) and
       ``test_rounding_limit``; ``make rule-study``
   * - 56
     - COL.a stayed at the stated 0.5 um, although a track grazing the die along a line 0.6 um from
       junctions of all three copies frees well over the critical charge in each (H2).
     - serious
     - COL.a is derived from the grazing chord through a junction's hemisphere, 2.0 um, which tightens the
       stated 0.5 um. The test layouts follow the table, and ``signoff/pending`` says that the planned
       double-height variant no longer meets it.
     - ``tests/test_rules.py::test_derivations_by_hand`` and ``test_rounding_limit``;
       ``tests/test_critical.py::test_margin_one_grid_step_inside`` and ``..._outside``;
       ``plan:template:double_height``
   * - 57
     - A first draft derived TAP.a from the collection radius, but a tap on the far side of a device from
       a track lies outside that track's collection region, and a milder design LET tightened TAP.a below
       HBUF_X2's 1.135 um (H3).
     - medium
     - No derivation of TAP.a: the collection model has no term for a tap, and its stated 1.2 um stands
       with the reason in the table and the note.
     - ``tests/test_rules.py::test_shipped_derivations``
   * - 58
     - A first draft copied the least critical charge, the depth and the design LET into each derived row,
       so two rows could disagree and the table loaded whatever the report said (H4).
     - medium
     - Each input is one row of the table (DEPTH.c, LET.design, ANGLE.max, QCRIT.least), and the derived
       rows name them. ``make rule-study``, which signoff's rebuilt check runs, stops while QCRIT.least and
       the report differ.
     - ``tests/test_rules.py::test_broken_derived_row`` (an unknown or missing input row) and
       ``tests/test_rule_study.py::test_table_input_unlike_the_report``
   * - 59
     - A node that upsets below Qmin beside nodes with figures would have left the cell's least figure
       overstated (H5).
     - low
     - Any node that upsets below Qmin stops the study, and a node with no upset up to Qmax is left out of
       the least, as the note says.
     - ``tests/test_rule_study.py::test_broken_report`` (upset below, no upset, missing cell or corner,
       garbled row)
   * - 60
     - One collection depth serves NMOS and PMOS drains, so a node whose charge a PMOS drain collects shows
       up to half its threshold LET (H6).
     - low
     - The study marks each least node's sense, and the note says that the 2 um understates the threshold
       LET of the nodes marked "added". The least figure of hlib, from which the limits derive, is an NMOS
       drain's. No well depth is among the inputs, so no second depth is used.
     - ``tests/test_rule_study.py::test_least_of_hlib_at_ss`` and ``test_written_study``
   * - 61
     - With HINV_X4 at the output and no inverter in the tree, tmr_xor would leave out HINV_X1, and signoff's
       routed check, which needs every row cell in the block, would fail (D1).
     - serious
     - Each copy drives its parity to the last voter through an HINV_X1, and the generator stops with a
       message when its netlist lacks a row cell that ``signoff/hlib.toml`` names.
     - ``tests/test_block.py::test_generator_stops_on_a_row_cell_it_does_not_use`` and
       ``test_verilog_instances_are_the_list``; signoff routed on tmr_xor
   * - 62
     - The example regions could not hold a copy of tmr_xor: about 90 um of hlib row in an 18 um by 4-row
       region, 89 % or more against a placement density of 0.65 (D4).
     - medium
     - The generator sizes each copy's region from the copy's cell area in the committed LEF at the flow's
       density (``PLACE_DENSITY = 0.65``, written into ``config.mk`` and the region file), and the region
       check before placement confirms the size with the spacing and collinear margins.
     - ``tests/test_block.py::test_regions_hold_their_copies_and_pass_the_limits``;
       ``tests/test_block_regions.py::test_region_just_big_enough_or_not`` and
       ``test_missing_lef_or_instance_fails``; the region check of ``make block``
   * - 63
     - Characterisation was under-budgeted: 16 of release 1's 44 arcs took 256 s on two cores (D5).
     - medium
     - ``.ci/run`` prints each step's time, and the README's build table is measured again on two cores
       with the new cells. The characterisation step is inside its 12 minutes on the machine of that table.
     - the README's build table
   * - 64
     - The characteriser's check that a quiet edge leaves the output where it is starts from a settled
       state. In HAOI21_X1, an A1 rise with B1 high leaves net2 at 1.2 to 1.37 V, and a B1 fall after it
       moves Y by 14.9 % of VDD at ss, which no run sees.
     - minor
     - None yet, and the case is open. From rest, a B1 fall with A1 and A2 high already moves Y by 12.2 %
       of VDD at ss.
     - ``plan:char:quiet_history``; ``char:quiet:HAOI21_X1/B1/fall``, held by ``tests/test_quiet_edges.py``
   * - 65
     - With A1 and A2 high, HAOI21_X1 has no path from VDD. signoff's arcs check measured 1.575 fJ for a B1
       rise and fall at tt, where the Liberty's signed rise and fall energies summed to almost nothing.
     - minor
     - The Liberty was at fault (row 71): its B1 fall followed the rise in one run. From rest the fall also
       feeds net2's junction from the NWell, rise and fall come to 1.44 fJ at tt, and the arcs items pass.
     - ``tests/test_characterise.py::test_quiet_energy_of_an_edge_with_no_path_from_vdd``; signoff's arcs
       check
   * - 66
     - The tie cells had nothing to drive: an eight-input parity has no constant input, the floorplan
       step's dead-logic pass removed an unloaded tie pair, and its tie repair replaced a loaded TIELO
       with a new instance (D2).
     - serious
     - Each copy of tmr_xor has a configuration stage, an HAOI21_X1 with A2 on the copy's own TIEHI and
       B1 on its own TIELO. dont_touch is set on every instance and net in ``PRE_FLOORPLAN_TCL``,
       ``SKIP_REPAIR_TIE_FANOUT = 1`` stays, and the net-list check names a tie cell that the flow
       added, removed or moved, or whose fan-out differs from the generator's.
     - ``tests/test_block.py::test_each_copy_ties_its_own_configuration_stage``;
       ``tests/test_block_netlist.py::test_tie_change_is_found`` (added, removed, moved, fan-out);
       ``make block`` on tmr_xor
   * - 67
     - A prune that skips a triple whenever its hull bound exceeds the least margin found drops failing
       triples. With triple 1 at 0.10 um, and triple 2 at 0.30 um with a bound of 0.25 um, both under
       COL.a, the report holds one finding when triple 1 is measured first and two otherwise (E2).
     - serious
     - The collinear deck passes over a combination of node sets only when the margin of their hulls,
       rounded toward a finding, exceeds both COL.a and the least margin measured so far. Every other
       triple is measured exactly as before, and the findings are reported in the order of the triples.
     - ``tests/test_collinear.py::test_bound_between_least_and_limit`` (the case of E2 in both orders),
       ``test_hull_of_a_set_between_least_and_limit``, ``test_passed_over_only_past_both``,
       ``test_synthetic_group`` and ``test_test_cells_against_every_triple`` (against every triple
       measured); the block's collinear report before and after the search (README)
   * - 68
     - The separation report's figure did not show the margin that SEP.a leaves: nothing within 1.0 um gave 0,
       and a least distance ranks a block that runs two copies 0.95 um apart for 12 um (a finding) above one
       that runs them 0.9 um apart for 2 um (no finding) (E3).
     - serious
     - The figure is, over every pair of nets and layer, the least distance at which the summed facing length
       of the pair's runs closer than it exceeds 10 um, found from one check at five times SEP.a's distance,
       so it lies under 1.0 um exactly when there is a finding. No shared layer, or no excess within the
       reach, is an outcome. tmr_xor: 1.06 um (``l2_0_b`` and ``l2_0_c`` on Metal3).
     - ``tests/test_separation.py::test_short_near_run_does_not_set_the_margin``,
       ``test_long_run_inside_the_distance_is_a_finding``,
       ``test_margin_takes_the_nearer_of_two_runs_in_either_order``, ``test_reach_one_step_either_side``,
       ``test_nets_on_separate_layers_have_no_margin``, ``test_block_margin_against_a_bisection``
   * - 69
     - OpenROAD's ``write_cdl`` takes the masters' CDL for pin order only and writes calls of masters that it
       does not define (``Xi1 ... sg13g2_inv_1``), so a reader of one file stops on a routed block's netlist,
       the gcd bench's and a user's alike (F5).
     - medium
     - ``--cdl`` may be given more than once, and the reader takes its files as one netlist, so a block's
       netlist is read with its masters' CDL. Only a call of a name that is a subcircuit of none of the files
       and no device of the kit stops it, with the file and line, and a subcircuit defined in two files stops
       it too. The decks that run the kit's LVS join the files into one schematic.
     - ``tests/test_cdl.py::test_routed_netlist_with_its_masters`` (in either order),
       ``test_routed_netlist_alone_stops_at_its_first_call``,
       ``test_unknown_call_in_the_second_file_names_its_line``, ``test_subcircuit_in_two_files_fails``;
       ``tests/test_check.py::test_routed_cell_read_with_its_masters`` and
       ``test_routed_cell_without_its_masters_fails``
   * - 70
     - The reader refused both netlists of the kit's sg13g2_io: its CDL with "no .SUBCKT ptap1", because taps
       are calls (``XR0 vss sub! / ptap1 ...``), and its SPICE netlist with "no .SUBCKT dantenna", so no deck
       ran on the one kit library whose cells carry drawn guard rings.
     - serious
     - A call may name a device class that the kit's LVS rule decks extract, read from ``$PDK_ROOT``, and a
       MOS called so counts by its well terminal. A ``/`` may stand before a call's model, and a resistor
       line may carry ``$SUB=`` and ``$[model]``; a garbled tag stops the read. ``make kit-report`` runs the
       rings and taps decks on the kit's cell list of sg13g2_io with its CDL, and the rings deck again with
       its SPICE netlist, which must give the same table, into ``doc/reports/sg13g2_io.txt``. RING.c stays
       unchecked there.
     - ``tests/test_cdl.py::test_io_netlists_of_the_kit`` (MOS, taps and diodes of three cells in both
       netlists against their text), ``test_io_netlists_read_whole``, ``test_cdl_forms``, ``test_spice_forms``,
       ``test_garbled_dialect``, ``test_garbled_kit_classes_fail``; the rebuilt check of
       ``doc/reports/sg13g2_io.txt``; ``plan:kit:io_supply`` for RING.c
   * - 71
     - Edges after a run's first kept the earlier edge's inner charge, so HAOI21_X1, HMAJ3_X1 and HTAG2_X1
       tables missed re-simulation from rest by up to 17.2 ps.
     - serious
     - One transient an edge, from its vector's operating point.
     - ``tests/test_from_rest.py``
   * - 72
     - HTAG2_X1's datasheet gave Y = !A and its held-level times without load or start state, and the voter
       sentence named no pulse shape, so each read wider than what was measured.
     - minor
     - Each names its condition.
     - ``tests/test_datasheet.py``
   * - 73
     - HNOR2_X1's Y pin and wire merged into Metal1 0.315 um wide, 0.18 um from pin B over 1.3 um, against
       M1.e, in the cell, every abutted pair and tmr_xor. The kit's deck judges each edge pair's run alone.
     - serious
     - Y pin 0.24 um wide; our own check joins the runs.
     - ``tests/test_wide_space.py``
