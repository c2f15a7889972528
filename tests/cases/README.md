# Test inputs

| file | what it is |
|---|---|
| ngspice_good.txt | ngspice 45's output for the drain-current deck of `gasketpad.probes.drain_deck(1.6071, 2.5)` at tt and 27 C, as printed |
| ngspice_garbled.txt | the same with its figure line made unreadable |
| ngspice_no_figure.txt | the same with its figure line removed |
| ngspice_error.txt | the same with an ngspice error line in place of the row count |
| ngspice_two_figures.txt | the same with a second figure line added |

The four edited copies were made from ngspice_good.txt with sed, one change each.

| file | what it is |
|---|---|
| sweep_good.txt | ngspice 45's log (`ngspice -b -o`) of `gasketpad.sweep.deck(glitch_study(), tt, points)` with the clamp at 720 fingers and two points, Rtimer 19.02 um with Ctimer 66.93 um and Rtimer 38.04 um with Ctimer 86.455 um, each with clamp_peak_a, glitch_charge_c and drain_peak_a, as written |
| sweep_short.txt | the same with point 1's last time point made 2.107e-09 s |
| sweep_aborted.txt | the same with ngspice's `tran simulation(s) aborted` in place of point 1's row count |
| sweep_timestep.txt | the same with ngspice's `Timestep too small` line in place of point 1's row count |
| sweep_error.txt | the same with ngspice's `Error: RHS ... invalid` line in place of point 1's first measure line |
| sweep_failed.txt | the same with ngspice's `meas ... failed!` line in place of point 1's second measure line |
| sweep_missing.txt | the same with point 1's glitch_charge_c line removed |
| sweep_repeated.txt | the same with point 1's clamp_peak_a line printed twice |
| sweep_unparsed.txt | the same with a unit appended to point 1's clamp_peak_a line |
| sweep_never_started.txt | the same with point 1's lines removed, from ngspice's reset to its last_time line |
| sweep_out_of_order.txt | the same with point 1's `point = 1` line made `point = 2` |
| sweep_no_first_point.txt | the same with point 0's `point = 0` line removed |
| sweep_no_mode.txt | the same with its `simulator mode ngbehavior hsa` line removed |
| sweep_other_mode.txt | the same with that line made `simulator mode ngbehavior`, which is what ngspice echoes when the mode is unset (it then also prints `Error: ngbehavior: no such variable.`, left out here so that the mode check alone must refuse the log) |

The thirteen edited copies were made from sweep_good.txt with sed, one change each. The log itself is of a run made before the runner set the kit's mode, as its `Note: No compatibility mode selected!` line shows. The line `simulator mode ngbehavior hsa`, which every deck now echoes, was then inserted with sed into sweep_good.txt and each copy, before the `point = 0` line (after the first `Circuit:` line in sweep_no_first_point.txt). The inserted ngspice lines are in the form ngspice 45 prints them. A window past the stop time has no log case, because ngspice clips such a window without a message (an integ to 3.5 ns over a 3 ns run reports to=3e-09), so the runner refuses it before ngspice starts.

| file | what it is |
|---|---|
| diode_pair.spice | two kit diodes, one of each kind, written in the form of Magic's extraction (area in um2, perimeter in um), for the rounding case of the diode rewrite |

| file | what it is |
|---|---|
| hbm_diodes.spice | a kit diode of each kind in Magic's form on a well node of its own with resistors there, one with a continuation line, one whose well is the port itself, with a metal resistor and a poly resistor, for the diode rewrite of the hbm_ps bench |
| hbm_diodes_expected.spice | the expected diode rewrite of hbm_diodes.spice at 60 Ohm um (p+ in n-well) and 40 Ohm um (n+ in p-well), over a tap-facing edge of 8 um for every diode (4 um by 3 um and 4 um by 1 um) |
| hbm_reduce.spice | resistors exactly at, just under and under at one node only of the drop ratio, in subcircuits that repeat their node names, with scale suffixes and a continuation line |
| hbm_reduce_expected.spice | the expected reduction of hbm_reduce.spice, without R2 of the subcircuits under and wide |

| file | what it is |
|---|---|
| hbm_run_log.txt | ngspice 45's log (`ngspice -b -o`) of an earlier form of `python3 -m gasketpad.benches hbm_ps` (its diode resistors in their anodes) at ss_hot, 2 ns and 2 kV, on a stand-in gp_ain_top that joins the extracted gp_ain and gp_clamp, as written |
| hbm_run.dat | the waveforms that run wrote (time, v(pad), v(vdd), v(core) and i(lhbm)), as written |
| hbm_timestep_log.txt | hbm_run_log.txt with ngspice's `Timestep too small` line in place of the row count |
| hbm_stopped_short.dat | hbm_run.dat with its last time point made 1.1999987e-06 s, just past the tolerance of the 1.2 us stop time |
| hbm_zap_above.dat | hbm_run.dat with its last zap current made 1.0001 mA |
| hbm_zap_below.dat | hbm_run.dat with its last zap current made 0.9999 mA |
| hbm_garbled.dat | hbm_run.dat with one v(pad) value of row 99 made unreadable |
| hbm_nan.dat | hbm_run.dat with the same value made nan |
| hbm_row_missing.dat | hbm_run.dat without row 99 |

The edited copies were made from hbm_run_log.txt and hbm_run.dat with sed, one change each.

| file | what it is |
|---|---|
| leak_good.txt | ngspice 45's log (`ngspice -b -o`) of `python3 -m gasketpad.benches leak` on the extracted gp_ain_top at ff_hot and 85 C (`signoff sim signoff/gasketpad.toml leak`), as written |
| leak_no_dc.spice | a cell with the leak bench's ports whose CORE has no DC path and is driven by a current source, so that it has no operating point |
| leak_fallback.spice | the cell of leak_no_dc.spice with ngspice's gmin and source stepping turned off by an `.option` line, so that only the transient fallback is left |
| leak_singular.txt | ngspice 45's log of `gasketpad.leak.deck` on leak_no_dc.spice at tt and 27 C, 1.8 V, as written: a singular matrix, then dynamic gmin stepping that ngspice reports as completed |
| leak_fallback.txt | the same on leak_fallback.spice, as written: a singular matrix, then the transient fallback |
| leak_fallback_only.txt | leak_fallback.txt without its singular-matrix lines, so that the transient fallback alone must refuse it |
| leak_aborted.txt | leak_good.txt with ngspice's `op simulation(s) aborted` in place of the second bias's row count |
| leak_no_plot.txt | leak_good.txt with the second bias's plot line made `leak_op half op1`, as where an op makes no plot of its own |
| leak_missing_op.txt | leak_good.txt without the second bias's plot line |
| leak_order.txt | leak_good.txt with the names of the second and third biases' plot lines exchanged |
| leak_missing.txt | leak_good.txt without its pad_a_half line |
| leak_nan.txt | leak_good.txt with its vdd_a_vdd value made nan |
| leak_garbled.txt | leak_good.txt with its pad_a_vss value made unreadable |
| leak_bias.txt | leak_good.txt with its pad_v_half value made 0, a bias that did not reach PAD |

The edited copies were made from leak_good.txt and leak_fallback.txt with sed, grep and awk, one change each.

| file | what it is |
|---|---|
| plate_over_rail.patch | a patch to `gasketpad/cells/ain.py` that draws a 6 um met4 rail, a net of its own labelled RAIL, under gp_ain's bond pad; a case of the PAD capacitance by part, never applied to the product |
| plate_over_rail.sh | the generator of plate_over_rail_lumped.txt: it applies the patch in a scratch clone of the commit checked out, builds the layouts, runs `signoff extract signoff/gasketpad.toml gp_ain` and prints the netlist's lumped capacitances by pair of nets with `pad_cap.lumped_ff` |
| plate_over_rail_lumped.txt | what plate_over_rail.sh wrote, with the commit it ran at in its first line |
