Design review
=============

Failing cases of the first plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With PAD at VDD/2 or VDD, leak_pad reads 1.6 to 17 uA at tt and ff, because the kit diode's internal resistance (about 1e-11 Ohm with Magic's um2 areas) leaves rounding error of tens of uA in ngspice's current sums.
     - high
     - Every bench on a cell with diodes is a command bench that sets ``rs_int=0`` on each kit diode in its own copy of the sign-off netlist (31 to 92 pA then).
     - ``test_unrewritten_pair_loses_its_leakage_to_rounding`` and ``test_rewritten_pair_leaks_as_its_junctions`` in ``tests/test_benches.py``, and the padcap and bw benches rewrite their own copy. The leak bench rewrites its own copy too, and the rows leak_pad and leak_vdd are met in the sign-off run at every corner at -40, 27 and 85 C (191 pA and 95.5 nA at most, ff and 85 C). ``test_hand_figure_matches_the_bench_at_ff_and_85_c`` in ``tests/test_leak.py`` holds the bench's six signed currents within 10 % of Js times area plus Jsw times perimeter from the kit's cards with ngspice's gmin and the clamp's off current (0.13 % apart), with Dn left out, Dn's area doubled, Dp's edge doubled, the biases swapped and one clamp finger as neighbours that fail; ``test_cold_hand_figure_matches_the_bench_where_it_leaks_most`` holds it at ff and -40 C, where gmin carries the figure. ``test_leak_copy_is_within_a_tenth_of_a_percent_of_the_unreduced_netlist`` and ``python3 -m gasketpad.zap_reduction`` hold the bench's copy to the whole netlist. Listed miss: ``test_hand_figure_with_dp_area_doubled_is_caught``, because Dp's area part is 0.2 % of its current.
   * - 2
     - hbm_ps_pad passes only because the diode model has no series resistance (5.05 to 6.03 V at PAD with the kit's ESD diode form or with the anode's licons), and a "c" extraction hides it.
     - high
     - ``zap_budget`` in slot_budget.py adds every contact, via and metal square from PAD to VSS, Dp's junction and on-resistance over its tap-facing edge, and the clamp at ss and 85 C with Ctimer 12 % low, against 5.0 V, and ``make build`` fails over it. gp_ain_top is extracted "rc". The hbm_ps bench rewrites each kit diode (rs_int=0, its well joined to its port through the on-resistance and tap side over its own edge).
     - The hbm_ps, hbm_pd and hbm_rail rows on the rc netlist in the sign-off run. ``test_pad_to_vdd_budget_matches_its_bench`` and ``test_rail_budget_matches_its_bench`` (one hbm_pd and one hbm_rail run against the split budget) in ``tests/test_slot.py``. ``test_pad_side_matches_the_rc_netlist`` (a DC run of the rewritten slot, PAD to Dp's anodes), ``test_tap_fingers_match_the_rc_network`` (a DC run of Magic's rc network of the VDD net), ``test_tap_contacts_match_the_gds`` and ``test_on_resistance_matches_the_kit_cards``, each with its neighbours that must fail, and the listed miss ``test_tap_metal_matches_the_rc_network``, ``test_junction_matches_a_single_diode_run`` and the budget's limit cases in ``tests/test_slot.py``. ``test_diode_rewrite_of_the_case_netlist`` in ``tests/test_hbm.py``. For the capacitance, the pad_cap row on gp_ain and ``test_pad_capacitance_matches_the_hand_budget`` in ``tests/test_pad.py``.
   * - 3
     - At ff and -40 C a timer under 0.4 us lets the clamp go at about 1 us while 1.5 mA still flows, so PAD creeps from 3.63 V to 5.05 V, and a 400 ns window passes the failing row.
     - high
     - The timer constant is at least 1 us at the low-resistor corner, and every HBM deck runs until the zap current is under 1 mA and prints end_ratio, held by a window row.
     - ``test_timer_meets_its_limit_at_low_r_and_low_c`` and ``test_timer_one_grid_step_shorter_misses_its_limit`` in ``tests/test_sizing.py``, and ``test_clamp_matches_its_hand_timer`` in ``tests/test_clamp_cell.py``. The hbm_ps_window rows in the sign-off run, and the bench's refusals of a run that stopped short or whose zap current is still over 1 mA, and end_ratio on a climbing and a decaying waveform, in ``tests/test_hbm.py``. The hbm_pd_window, hbm_rail_window, hbm_ns_window and hbm_nd_window rows in the sign-off run too. The runs at the crossings are open, and hbm_rail_window misses at one of them, as the pending row for the crossings states.
   * - 4
     - The CI budget sums to 63 minutes on 2 cores, because signoff shares runs only between equal conditions, loads the kit for every run and gives a fault's nested run one core.
     - medium
     - Each HBM run is held to 20 s on the extracted gp_ain_top, three rebuilds are budgeted, and the budget is corrected from a timed 2-core run.
     - The timed CI run on 2 cores in each closing note, and the budget table in ``doc/ci_budget.rst`` from a whole run on 2 cores with the benches on the slot and the rows with the on-resistance doubled (4606 s, over the 60 minutes at about half the earlier speed of one HBM run). The cut of one HBM run to 20 s is open.
   * - 5
     - Dp's 88 um of perimeter counted every strip edge, but only 28 um faces n+, which carries 0.56 A at 20 mA per um.
     - medium
     - A tap finger of the opposite type lies between every pair of strips, and pad_sizing.py counts only tap-facing edge.
     - ``test_tap_facing_edge_of_a_small_block`` in ``tests/test_diode_strip.py``, and ``test_primaries_carry_the_hbm_peak_on_their_tap_facing_edge`` in ``tests/test_pad.py``.
   * - 6
     - The plan's 184 MHz bandwidth needs about 860 Ohm, while the named res_high_po_5p73 gives 250 to 380 Ohm, and the CORE peak rested on an unstated Riso.
     - medium
     - pad_sizing.py states Riso by its length (3.1 um) and its value at each corner (221 to 275 Ohm), and computes the zap current from it.
     - ``test_bandwidth_matches_the_hand_figure`` in ``tests/test_pad.py``, and the bandwidth row met in the sign-off run.
   * - 7
     - hbm_pd_rail printed max(VDD - VSS), which is negative (about -0.6 mV) because Dn lifts the floating VSS above VDD.
     - medium
     - rail_peak_v is the largest magnitude of VDD minus VSS.
     - ``test_rail_peak_takes_a_larger_negative_swing``, ``test_rail_peak_takes_a_larger_positive_swing``, ``test_rail_peak_of_two_moving_rails`` and ``test_pad_to_vdd_zap_figures`` in ``tests/test_hbm.py``, on hand-built waveforms. The hbm_pd_rail rows met in the sign-off run at 0.136 to 0.185 V, with VDD minus VSS negative over each whole run.
   * - 8
     - glitch.clamp_peak_ma (0.006 to 0.016 mA) and leak.pad_ua (about 1e-4 uA) are so small that signoff takes them for misprinted units, and about 7 uA of the glitch figure is Vgate/Rtimer.
     - medium
     - as_printed lists the small-current figures, and each bench also prints its current in A under a second name.
     - ``test_glitch_floor_is_the_timer_current`` in ``tests/test_clamp_cell.py``, and the glitch and power-up rows met in the sign-off run with their figures in ``as_printed``. The leak bench prints pad_ua and vdd_ua with pad_a and vdd_a in A, all in ``as_printed``, and ``test_good_log_gives_each_current_and_the_largest`` and ``test_figures_are_the_largest_magnitudes_of_a_hand_built_log`` in ``tests/test_leak.py`` read them from a log of each sign.
   * - 9
     - The batch runner trusted exit status and printed figures, although ngspice -b exits 0 after an aborted transient, a window past the stop time prints 0, and a failed measure keeps the last value.
     - medium
     - Each point prints its last time point with its measure vectors cleared first, and fails on a short transient, a late window, a non-zero exit or a failure word in its log.
     - One garbled-log test for each case in ``tests/test_sweep.py``, for the batch runner ``gasketpad/sweep.py``.

Failing cases of the clamp change
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - One 1.2 us HBM run on the extracted clamp array alone takes 2 to 4.6 minutes on one core, most of it netlist loading, against 20 s in the budget.
     - high
     - The HBM benches reduce their own copy of the netlist by a stated conductance rule, checked against the unreduced netlist at one point, and the step grows after the edge.
     - ``test_reduction_of_the_case_netlist`` and the ratio's limit cases in ``tests/test_hbm.py``. One hbm_ps run on the extracted gp_ain_top timed before and after, and the reduced run against the unreduced one, in the closing note of the slot's change, with the whole CI timed on 2 cores.
   * - 11
     - ``coupling()`` derived the gate load from the two-thirds ratio itself, so it printed 0.643 for any Ctimer and any width.
     - high
     - The coupling is derived from the drawn gate (oxide and overlaps, the drain side lifting the gate), and the clamp is sized at its own coupling.
     - ``test_coupling_matches_ac_of_extracted_array``, ``test_halving_ctimer_lowers_the_coupling`` and ``test_halving_the_width_raises_the_coupling`` in ``tests/test_sizing.py``.
   * - 12
     - Growing Ctimer to 15 to 20 pF is not needed, and the 1 us timer rule counted on Ctimer alone at low R and low C gives 0.86 us.
     - medium
     - The timer rule counts the gate load. Ctimer was 12.7 pF for a 2.5 V clamp share. The positive zap's budget leaves the clamp 2.05 V, so Ctimer is now 32 pF, drawn as cap_mim_m3_2 stacked on cap_mim_m3_1 in the area of 16 pF.
     - ``test_timer_counts_the_gate_load`` in ``tests/test_sizing.py`` and ``test_clamp_matches_its_hand_timer`` in ``tests/test_clamp_cell.py``.
   * - 13
     - Only about 5 pF of MIM fits over the clamp, in four strips between the via2 bands (capm.8 and capm.11), not 10 pF.
     - medium
     - 12.7 pF over the clamp in six strips of both MIM layers and the rest beside and above it inside gp_clamp, and the opened-Ctimer fault opens every part.
     - gp_clamp passes drc, lvs and pex in the sign-off run, and ``test_drawn_ctimer_is_the_sized_one`` in ``tests/test_clamp_cell.py``. The sign-off run's faults check plants timer_cap_open, which removes every MIM plate of Ctimer, and clamp_width_tenth, which leaves a tenth of the clamp's fingers. hbm_ps_pad catches both at every corner and rise, with PAD at 6.99 to 8.71 V and at 8.18 to 9.62 V.

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - An HBM run that aborts early can pass its peak and window rows, because end_ratio reads the last sample whatever its time.
     - high
     - Every transient sign-off bench prints its last time point and exits non-zero with no figure unless it reached its stop time and, for HBM, the zap current fell under 1 mA.
     - ``test_run_that_stopped_short_is_refused``, ``test_zap_current_just_above_the_limit_is_refused`` and their neighbours on committed logs and waveforms in ``tests/test_hbm.py``, for hbm_ps, and ``test_other_zaps_refuse_a_run_that_stopped_short``, ``test_other_zaps_refuse_a_current_just_above_the_limit`` and ``test_other_zaps_accept_a_current_just_below_the_limit`` for hbm_pd and hbm_rail. The rule stands in the reasons of the negative zaps' pending window rows.
   * - C2
     - No HBM zap runs with slow transistors and a low Ctimer, where the clamp is weakest, because the locked corners pair ss with high capacitors.
     - high
     - The clamp is sized at the weaker of the specification's slow corners (ss at 85 C) with Ctimer 10 % low, and hbm_ps and hbm_nd run at the corner crossings.
     - ``test_weakest_corner_in_either_order`` and ``test_extracted_clamp_carries_the_hbm_peak`` in ``tests/test_sizing.py``. The crossing runs are open, as the pending row for the crossings states.
   * - C3
     - The pad capacitance is measured only on gp_ain, but gp_ain_top can run met4 and met5 rails under the met5 pad (about 40 fF for one 10 um rail).
     - medium
     - padcap also runs on the extracted gp_ain_top against the same 300 fF.
     - The pad_cap row is met on gp_ain. The pad_cap_top row runs padcap on gp_ain_top in the sign-off run and stands in ``signoff/pending`` at 313.6 fF (ss_hot), because CORE's wire down the slot adds about 23 fF through Riso. The rails themselves stay clear of the pad (``test_rails_stay_clear_of_the_pad_and_its_landing``).

Failing cases of the slot
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The diodes' on-resistance that the HBM benches add (68.5 Ohm um on p+) is a fit that reads the number in each kit ESD diode card's name as um of edge, and the margin of the PAD to VSS zap is gone at about 1.5 times it.
     - high
     - Rows hbm_ps_pad_ron2x and hbm_nd_pad_ron2x repeat the zaps with each diode's on-resistance doubled. The HBM benches read the row's scale, multiply the on-resistance part alone by it and print it. The fit is compared with the kit's cards read from its model files.
     - The hbm_ps_pad_ron2x row in the sign-off run, open in ``signoff/pending`` at 5.137 to 5.251 V (worst ss_cold, 2 ns). ``test_doubled_on_resistance_raises_pad_by_one_more_on_resistance_drop`` in ``tests/test_hbm.py`` (one zap at scale 1 and 2, PAD rises by the peak current times Dp's on-resistance within 10 %), with the scale's own cases beside it. ``test_on_resistance_matches_the_kit_cards`` and ``test_on_resistance_check_catches_a_doubled_fit`` in ``tests/test_slot.py``. hbm_nd_pad_ron2x is open with the negative zaps.
   * - 15
     - The clamp's 0.18 um channel sits on a bin edge of the kit's nfet model, and the kit's simulator mode picks the bin 13 % stronger, while the HBM benches, probes and tests ran in the other mode.
     - medium
     - Every simulation runs in the kit's mode, taken from the kit's spinit by the one ngspice runner, and every deck echoes the mode into its log. The channel stays at 0.18 um with the weaker bin as a stated derating of 1.065 in the model margin (the kit steps by 1.060 at the sizing bias).
     - ``test_probe_runs_in_the_kit_mode``, ``test_hbm_zap_runs_in_the_kit_mode``, ``test_sweep_runs_in_the_kit_mode``, the refusals of a log without the kit's mode beside them, ``test_every_deck_echoes_the_simulator_mode`` and ``test_only_the_runner_starts_ngspice`` in ``tests/test_ngspice.py``. ``test_drawn_length_sits_on_the_step_between_the_kit_bins``, ``test_model_margin_covers_the_fit_in_the_kit_mode`` and their cases just past the limits in ``tests/test_sizing.py``. The sign-off run's HBM rows now come from benches in the kit's mode. In that mode the hbm_rail bench at ss_hot reads 1.817 V against the VDD to VSS budget's 2.190 V, which carries the model margin with the bin derating. ``test_rail_budget_matches_its_bench`` in ``tests/test_slot.py`` holds that pair one-sided (+20.6 %, inside the 25 % over the bench that the check allows), and ``test_rail_budget_at_the_benchs_corner_matches_its_bench`` holds the budget at the bench's corner (1.984 V) to it with a halved clamp as the neighbour that must fail.
   * - 16
     - The diode fingers carry their strip current from one end, so at 1.33 A Dn's cathode finger is at 13.7 times the metal rule and Dp's anode finger at 4.7 times.
     - high
     - The metal rule holds for every conductor of every zap path, checked in the build, with a list of the conductors over it that must equal the drawn ones, and a current per cut for every contact and via array on those paths.
     - ``make build`` runs ``python3 -m gasketpad.metal_rule`` after the layouts, over the five zap modes, and fails unless ``signoff/metal_over_rule.txt`` holds exactly the drawn conductors and cut arrays over the rule with their ratios. ``tests/test_metal_rule.py`` holds a conductor at the rule and one grid step narrower, a new entry, a grown and a fallen ratio (both fail), garbled lists, the worst picks in both orders, hand figures of Dn's cathode finger (13.72 times the rule), Dp's tap finger, Dn's strap and each layer's current per cut, and the pending rows against the list. The planted fault ``vss_channel_via_one_block`` (the channel's via2 drawn as one block) fails ``make metalcheck`` at 14.67 times the rule. Still open: 18 conductors and cut arrays are over the rule (Dn's strap 46.9 times, Dn's cathode fingers 13.7, Dp's anode fingers 4.7, the channel 3.9), each an ``unbuilt:metal:*`` row in ``signoff/pending`` until the pad cell's redraw; the cut rule is the project's own (the metal rule on a cut's edge), compared with no measurement; a removal of 21 of the clamp's 661 via1 blocks in one window stays within it (0.19 of the rule), because the check judges each array whole.
   * - 17
     - The negative zap against VDD puts PAD 6.01 V below VDD in a square-pulse probe, and the rewrite joins each well straight to its port, so Dn's real way to VSS is never simulated.
     - high
     - The negative zaps are built and measured, each diode's wiring from its taps to its port is in its join, and the pad cell is redrawn where they miss. The sign-off netlist has no node of a diode's tap metal to join instead (its reduction keeps the nearest VSS node about 100 um from Dn's wells), so the wiring is counted in the hand budget and held to Magic's unreduced network.
     - The hbm_ns and hbm_nd benches run at all five corners and both rises in the sign-off run, and hbm_nd_pad_ron2x at its three corners: PAD 8.67 to 9.23 V below VSS and 10.41 to 10.95 V below VDD (11.25 to 11.32 V with the on-resistance doubled), all open in ``signoff/pending`` with the parts of the path that take the volts; hbm_ns_window and hbm_nd_window are met (0.094 and 0.215). ``tests/test_negative_budget.py`` holds Dn's wiring (3.87 against 3.82 Ohm on Magic's network, with a narrowed strap that must fail), its PAD side (1.439 against 1.484 Ohm) and junction against single-diode runs, and each budget against its bench at ss_hot, one-sided: PAD below VSS and below VDD with Dn's joins taken out of both (+11.8 % and +11.0 %), with a doubled junction, the PAD side, the cathode licons and the clamp left out and the clamp halved as neighbours that fail; the rail's own check (1.98 against 1.81 V) catches the halved clamp too. The abort rule and the magnitude figures are in ``tests/test_hbm.py``. Still open: the redesign of the pad cell.
   * - 18
     - The slot's PAD capacitance is 313.6 fF against 300 fF, because CORE runs 175 um of met2 past the clamp.
     - high
     - Rows pad_cap_top and bandwidth_top on the slot, with CORE's port at the slot's core edge.
     - The padcap_top and bw_top benches in the sign-off run (the padcap and bw scripts on gp_ain_top). pad_cap_top stands in ``signoff/pending`` at 313.6 fF (ss_hot). bandwidth_top is met at 391.4 to 493.9 MHz (worst ss_hot).
   * - 19
     - Own checks that cannot fail on their defect: the PAD to VDD comparisons read back the on-resistance that the budget injected, the coupling's 20 % tolerance passes a formula with the gate load's sides swapped, and NaN passes the zap budget and ``agree``.
     - high
     - Each part of the path is compared with something that does not contain it, the coupling is held to 5 %, and non-finite figures are refused.
     - The repairs 1 to 3 below.
   * - 20
     - The locked rows ask for 61 HBM runs and 25 runs on the slot's full netlist, which at 45 to 58 s a run do not fit 60 minutes on 2 cores.
     - high
     - One HBM run at most 20 s of one core, by stated reduction rules each checked against the unreduced netlist.
     - A conductance rule at 1e-3 that splits no net, and each run of equal clamp fingers along a row lumped into one instance, take one zap at ss_cold from 65 s of one core (7,882 equations) to 4.7 s (1,321). ``python3 -m gasketpad.zap_reduction`` and ``tests/test_reduction.py`` check each step at hbm_ps_pad's smallest margin (ss_cold, 2 ns) against the copy without it: the rule within 0.1 % of every resistor (a ten times stronger rule is caught), the lumping within 0.5 %, the raised chgtol within 0.1 % of the default; each step also on small fixed networks against a DC solve and a kit-model run, with a weak bridge between two meshes kept. ``doc/ci_budget.rst`` holds the whole CI on two cores.
   * - 21
     - The primitives' tests ran Magic's full DRC and an extraction of their own, a second sign-off beside the sign-off.
     - medium
     - Those asserts go, and the comparisons of drawn values move onto the netlists that ``signoff extract`` writes.
     - Repair 7 below.
   * - 22
     - Every clone installed itself as the machine's editable gasketpad, so a second clone moved the first one's imports.
     - medium
     - Only the packages that the project imports are installed, and every command runs from the clone's root with ``python3 -m``.
     - ``test_each_clone_imports_its_own_code`` and ``test_setup_installs_the_packages_and_not_the_project`` in ``tests/test_clone.py``.

Failing cases of the second floorplan
-------------------------------------

A review of the plan's second floorplan recomputed its budgets with the kit's tables and ran a search of its own over strip sizes, before anything of it was drawn. Its findings and where each is covered:

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - The PAD wiring was one figure of 78 fF, taken for the landing and its drops, while most of it lies inside the diode blocks, about 0.2 fF per um of tap-facing edge. The budget could not tell whether the rows close together.
     - high
     - The PAD capacitance goes by part and follows the drawing (``gasketpad/pad_cap.py``): the junctions from the kit's cards, each block's fingers per um of edge, the bond pad over the substrate and over metal beneath it, the landing, the strip buses, CORE's wiring and CORE's run, from the kit's Magic tables. The search runs on it before anything is drawn.
     - ``tests/test_pad_cap.py``: each pair of nets against the extracted gp_ain and gp_ain_top within 15 % (CORE on the slot at -24 % and PAD to CORE at -23 % are listed misses), Dp's and Dn's edge doubled fail, the plate over a met4 rail against an extracted case with the part left out failing, and the slot's whole PAD capacitance one-sided against padcap_top (315.4 fF by part against 313.6 fF), with the old 284.8 fF failing. The study's table is in ``doc/pad_study.rst``.
   * - 24
     - Fingers fed from one end stay over the metal rule, so the search must refuse every point that keeps them.
     - high
     - The planned point (``gasketpad/plan.py``) has a via stack from the plate on every strip along its length, two mcon columns on every finger and the tap current on stacked straps to the rails, and its every conductor and cut array meets the rule or the point is refused.
     - ``tests/test_plan.py`` (the stacks' cuts against their arithmetic, Dn's tap straps just past the rule, the side rails of the die_edge order over it) and ``tests/test_pad_study.py`` (a point with one load over the rule is refused). The metal rule with an empty list on a drawing waits for the pad cell's second floorplan.
   * - 25
     - CORE's run grows with the clamp in the slot's order of today, about 82 aF per um at its narrowest width.
     - high
     - CORE's run is a part of the capacitance, and the search charges it per um over three orders of the slot: the clamp in an abutted slot of its own, the clamp toward the die edge, and the clamp between the pad and the core edge as today.
     - ``test_cores_run_is_only_on_the_slot`` in ``tests/test_pad_cap.py`` holds the drawn run to its per-um figure; ``test_core_run_grows_with_the_clamp_only_in_short_clamp`` in ``tests/test_plan.py``. pad_cap_top in the sign-off run waits for the drawing.
   * - 26
     - The clamp's hand model held its source allowance and the capacitor block's met3 fixed, so a larger clamp read too good a rail share.
     - medium
     - The source allowance follows the drawn array: the source sheets' run between the trunks and the trunks' squares, each weighted by its share of the current, over and above their figure on the fitted array. The capacitor block's met3 and the drain plate are read from the drawing, and ``slot_budget.planned_clamp`` lays out a clamp of any rows and trunks in Python for the search, with Ctimer following the rows.
     - ``tests/test_clamp_rows.py`` (the trunks', sheets' and plate's hand figures, the drawn allowance equal to the planned one at 10 and 20 rows and at 12 um trunks, today's budget unchanged). In ``tests/test_sizing.py`` the hand current meets the extracted gp_clamp_fet at 10 rows (1.525 against 1.552 A), and a copy at 20 rows is built and extracted with ``signoff extract`` in the test. There the hand current reads 22.5 % under the extraction (1.540 against 1.986 A), a listed miss, and the allowance left fixed at 0.12 Ohm reads 5.3 % under it and passes, a listed miss too. Magic's rc network puts 0.062 Ohm along the left trunk, whose met2 and met3 give at least 0.27 Ohm, so the extraction does not grow with the trunks. KLayout's resistance extraction of the trunk in a scratch run gave 0.553 Ohm against the hand model's 0.542 Ohm. With Ctimer following the rows, the clamp cell's share of the rail levels off near 1.95 V at 20 rows with today's trunks and near 1.82 V with trunks twice as wide.
   * - 27
     - The checks could not see a miss of the margins they protect: the PAD capacitance passed within 10 % either way, and each zap budget within 20 % either way.
     - medium
     - One-sided checks: the extracted PAD capacitance at most 5 % over the hand figure and at most 20 % under it, and each zap budget at or above its bench point and at most 25 % above it.
     - ``test_total_just_over_the_hand_figure_fails`` and ``test_total_just_under_the_hand_figure_fails`` in ``tests/test_pad_cap.py``, the cases of ``probes.budget_covers`` just past each side in ``tests/test_zap_hand.py``, and the five zaps' comparisons in ``tests/test_zap_hand.py``, ``tests/test_slot.py`` and ``tests/test_negative_budget.py``, whose neighbours fail on the new check (Dp's junction and Dn's cathode licons left out now fail too).

Repairs of the own checks
-------------------------

The review of the slot also changed the code of the project's own checks in a copy to see which tests notice. Each repair below names the test that now fails on the defect. Where the defect was a missing test, the test was run against the defect applied to a copy of the code.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Repair
     - Test
   * - 0
     - The specification's new rows: pad_cap_top, bandwidth_top and pad_cap_half read the slot, the negative zaps run at all five corners, two rows repeat the zaps with the on-resistance doubled, and ``unbuilt:lef`` stands in the pending list.
     - The sign-off run. ``test_on_resistance_scale_reaches_the_bench``, ``test_on_resistance_scale_that_is_no_positive_number_fails``, ``test_on_resistance_scale_that_is_no_positive_number_fails_at_the_command_line``, ``test_garbled_hbm_setting_fails``, ``test_on_resistance_scale_leaves_the_contacts_and_metal`` and ``test_doubled_on_resistance_raises_pad_by_one_more_on_resistance_drop`` in ``tests/test_hbm.py``.
   * - 1
     - The PAD to VDD comparisons no longer read back what the budget injected. The PAD side is compared with a DC run from PAD to Dp's anodes, the tap fingers with Magic's rc network of the VDD net, the tap cuts with the GDS and the on-resistance fit with the kit's cards. The hbm_pd bench point takes the injected drop out of both sides.
     - ``test_pad_side_matches_the_rc_netlist``, ``test_tap_fingers_match_the_rc_network``, ``test_tap_contacts_match_the_gds``, ``test_on_resistance_matches_the_kit_cards`` and their neighbours (an item deleted, doubled or halved) in ``tests/test_slot.py``. The tap metal from the fingers to the VDD port is the listed miss ``test_tap_metal_matches_the_rc_network``, 0.077 Ohm in Magic's network against 0.0555 Ohm in the budget.
   * - 2
     - The coupling is held to 5 % of the AC and transient runs.
     - ``test_coupling_with_the_sides_swapped_or_ctimer_halved_is_caught`` in ``tests/test_sizing.py`` and ``test_hand_coupling_with_the_sides_swapped_or_ctimer_halved_is_caught`` in ``tests/test_clamp_cell.py``.
   * - 3
     - Every limit test refuses NaN, and ``agree`` and ``checked_zap`` refuse non-finite figures.
     - ``test_agreement_with_a_non_finite_figure_fails``, ``test_budget_with_a_non_finite_zap_fails`` and ``test_budget_with_a_nan_clamp_drop_fails``, with the NaN cases of the other limit tests.
   * - 4
     - Missing cases: the padcap bench's largest of three, the bw bench's stopped sweep, the HBM window at 2 and 4 kV, the sweep's stop tolerance at 1.2 and 0.8 of it, the gate a millivolt either side of the threshold, and three sweep logs.
     - ``test_pad_capacitance_is_the_largest_of_the_three_biases``, ``test_bandwidth_sweep_stopped_short_is_refused``, ``test_bandwidth_sweep_at_its_stop_is_accepted``, ``test_window_at_2kv_is_the_floor``, ``test_window_at_4kv_outlasts_the_source_decay``, ``test_stop_time_tolerance``, ``test_gate_just_under_threshold_is_refused``, ``test_gate_just_over_threshold_is_accepted`` and the three new cases of ``test_garbled_log_fails``.
   * - 5
     - Hand figures of the positive zap that nothing simulated: PAD, VDD, CORE and Riso's current, each against an hbm_ps run.
     - ``test_pad_budget_matches_its_bench``, ``test_vdd_matches_its_bench``, ``test_core_matches_its_bench_at_the_rows_worst_corner`` and ``test_riso_current_matches_its_bench_at_the_zaps_peak`` in ``tests/test_zap_hand.py``, each with neighbours that must fail. Riso's largest current falls on the zap's first 0.15 ns, which no hand figure covers yet, so ``test_riso_current_matches_the_largest_simulated`` is a listed miss. ``test_rating_figure_covers_the_largest_simulated_current`` was one too until the source's step rose in 100 ps for the negative zaps: that edge's current fell from 10.38 to 10.02 mA, under the rating check's 10.20 mA bound.
   * - 6
     - The listed misses catch only a failed assert, so a crash no longer shows as the known miss, and the source's short-circuit peak is held to the band of the human-body-model test standard for 2 kV.
     - ``test_source_into_a_short_peaks_within_the_standard_band`` in ``tests/test_hbm.py``. The slot's PAD capacitance left the tests for the pad_cap_top row.
   * - 7
     - The tests run no DRC or extraction of their own. Ctimer, Rtimer, Riso and the pad's diodes are compared with their hand figures on the netlists that ``signoff extract`` writes.
     - ``test_ctimer_in_the_signed_off_clamp_is_the_drawn_and_sized_one``, ``test_rtimer_in_the_signed_off_clamp_is_the_drawn_and_sized_one``, ``test_riso_in_the_signed_off_pad_is_the_drawn_and_sized_one``, ``test_each_strip_of_the_signed_off_pad_is_one_kit_diode_of_the_sized_shape`` and ``test_missing_netlist_or_device_line_fails``.
   * - 8
     - No run of the project stops after a number of seconds, and the sweep's pool takes the cores that the process may use.
     - No test, because a time-out shows only on a loaded machine. No module or test of the project passes a time-out.
   * - 9
     - The project installs the packages it imports, never itself.
     - ``test_each_clone_imports_its_own_code`` and ``test_setup_installs_the_packages_and_not_the_project`` in ``tests/test_clone.py``.
   * - 10
     - The HBM benches, the ring check, the slot and the diode strips open with one line each, and their modes, rules and geometry are in the hand analysis.
     - No test.
   * - 11
     - The metal rule only noted a ratio that fell, so a conductor's current halved, its section taken too wide or a cut count doubled passed. The committed list must now equal the drawn loads over the rule, name by name and ratio by ratio.
     - ``test_a_drawn_ratio_that_fell_fails`` with ``clamp_left_trunk``'s current halved, ``dn_tap_bus``'s section doubled and ``dn_strap_via2``'s cuts doubled, a listed name that is not drawn and garbled lines, in ``tests/test_metal_rule.py``.
   * - 12
     - A zap mode could lose its path through the clamp without a test noticing.
     - ``test_pad_below_vdd_walks_the_clamp`` and its neighbour, a walk without that mode, in ``tests/test_metal_rule.py``. The list does not catch it, because the clamp's loads are under the rule.
   * - 13
     - Dn's VSS wiring was held within 20 %, so its met3 rail item doubled passed.
     - ``test_vss_wiring_check_catches_a_doubled_term`` at 10 % with that item, in ``tests/test_negative_budget.py``.
   * - 14
     - The runner's mode check could be moved below the early return of a run that reads several figures.
     - The stand-in ngspice with two figures and no mode line, and the padcap and bw benches without the mode line, in ``tests/test_ngspice.py``.

How the cases were found
------------------------

The cases came from simulation with ngspice and the sky130A models and from the kit's files, and each was checked against a second probe or the kit's files before the plan changed. No fix eases a limit, and the HBM window rows make the specification stricter.
