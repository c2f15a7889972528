# Test inputs

| file | what it is |
|---|---|
| ngspice_good.txt | ngspice 45's output for the drain-current deck of `gasketpad.probes.drain_deck(1.6071, 2.5)` at tt and 27 C, as printed |
| ngspice_garbled.txt | the same with its figure line made unreadable |
| ngspice_no_figure.txt | the same with its figure line removed |
| ngspice_error.txt | the same with an ngspice error line in place of the row count |
| ngspice_two_figures.txt | the same with a second figure line added |

The four edited copies were made from ngspice_good.txt with sed, one change each.
