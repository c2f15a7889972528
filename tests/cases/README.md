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

The eight edited copies were made from sweep_good.txt with sed, one change each. The inserted ngspice lines are in the form ngspice 45 prints them. A window past the stop time has no log case, because ngspice clips such a window without a message (an integ to 3.5 ns over a 3 ns run reports to=3e-09), so the runner refuses it before ngspice starts.

| file | what it is |
|---|---|
| diode_pair.spice | two kit diodes, one of each kind, written in the form of Magic's extraction (area in um2, perimeter in um), for the rounding case of the diode rewrite |
