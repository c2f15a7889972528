# gasketpad

gasketpad is an ESD-protected analog input pad with its RC-triggered rail clamp for the sky130A process, on the 1.8 V core supply. Its layouts are drawn by a Python library of layout primitives that writes Magic Tcl, and its schematics and benches are rendered from Jinja2 templates.

The rail clamp `gp_clamp` (VDD, VSS) is built. It holds `gp_clamp_fet`, the clamp's multi-finger nfet_01v8 array inside a closed p+ guard ring tied to VSS, with the timer capacitor Ctimer (cap_mim_m3_1 plates with cap_mim_m3_2 plates stacked on them, over the array, beside it and above it) from VDD to the gate, and the timer resistor Rtimer (res_xhigh_po_0p69) from the gate to VSS. Its sizes come from the hand analysis in `gasketpad/clamp_sizing.py`, described in `doc/hand_analysis.rst`. The benches `powerup` and `glitch` hold it in the sign-off run. The pad cell `gp_ain` (PAD, CORE, VDD, VSS) holds the bond pad, the primary diodes from PAD to both rails, the isolation resistor Riso (res_high_po_5p73) to CORE and the secondary diodes at CORE, every diode in its guard ring. The benches `padcap` and `bw` hold it; they are command benches (`python3 -m gasketpad.benches`) that rewrite their own copy of the sign-off netlist. The padcap bench measures PAD with CORE open. A load on CORE adds to the PAD capacitance through Riso. The same two scripts run again on the slot as `padcap_top` and `bw_top`, because a chip places the pad there. The slot `gp_ain_top` (PAD, CORE, VDD, VSS) places gp_ain and gp_clamp in one 75 um wide slot with the VDD and VSS rails on met4 and met5 across its full width. The command bench `leak` holds the powered slot's PAD at VSS, VDD/2 and VDD and prints the largest PAD and VDD currents, and `python3 -m gasketpad.leak` prints their hand figure from the kit's diode cards and one clamp finger. The command benches `hbm_ps`, `hbm_pd` and `hbm_rail` zap its PAD against VSS, its PAD against VDD and its VDD against VSS, and `hbm_ns` and `hbm_nd` pull its PAD negative against VSS and against VDD (100 pF at 2 kV through 1.5 kOhm, with the inductance for a 2 ns or 10 ns rise), each on a rewritten, reduced and lumped copy of its rc netlist with the third port floating; `python3 -m gasketpad.zap_reduction` checks each reduction against the copy without it, and the leak bench's copy against the whole netlist. They read the on-resistance scale of a row (`diode_ron_scale`, 1 unless a row sets it), multiply the diodes' on-resistance by it and print it, so two rows hold the zaps again with that resistance doubled. The sign-off run plants four faults, each a patch in `tests/faults/` applied to a copy of the project: the clamp's guard ring deleted, the clamp cut to a tenth of its fingers, Ctimer's MIM plates removed so that no part of Ctimer reaches the gate, and the via2 of the VSS channel at the slot's left edge drawn as one block, which the metal and cut rule of the build must catch.

## Use

Two commands do all set-up (they install the Python packages of `requirements.txt` on first use, never the project itself, so that every command runs from the clone's root as `python3 -m` and each clone imports its own code) and the work:

```
make signoff    # builds every layout and netlist, then runs the sign-off
make test       # builds, extracts the cells, runs the ring check and the tests
```

`make build` alone writes the Tcl of each cell to `build/tcl/`, runs Magic in batch to write `build/gds/` and `build/mag/`, renders the schematics into `build/cells/` and the benches into `build/benches/`. It then holds every conductor and cut array of the zap paths to the HBM metal rule and fails unless `signoff/metal_over_rule.txt` lists exactly the ones over the rule, each at its drawn ratio as printed, so a ratio that grew or fell fails until `python3 -m gasketpad.metal_rule --write` writes the list anew (`make metalcheck` runs that check alone, `make layouts` the layouts and views without it). `make views` copies them into `cells/`, where they are committed, and the sign-off run holds the two equal. `python3 -m gasketpad.slot_budget` prints the hand analysis, with the positive zap's PAD to VSS budget on the drawn slot and the PAD capacitance part by part (`gasketpad/pad_cap.py`, from the kit's diode cards and Magic's tables), and `python3 -m gasketpad.probes` compares it with the kit model and, after `make extract`, with the extracted clamp cells. `make ringcheck` checks on the GDS that every diode and the clamp transistor sit in a closed guard ring of the right type, contacted along its length and tied to its rail; `make test` runs it too. `python3 -m gasketpad.pad_study` runs the pad cell's trade study, a search of the second floorplan's sizes over the hand figures of `gasketpad/plan.py`, and writes `doc/pad_study.rst`; it exits 1 when no point is accepted, after writing the page with the nearest points. `make sweep` runs the glitch study over Rtimer, Ctimer and the corners with the batch runner `gasketpad/sweep.py` and writes `doc/glitch_study.rst`. Every simulation of the project, bench, probe or study, goes through `gasketpad/ngspice.py`, which writes the kit's own ngspice settings (its spinit, with `ngbehavior=hsa`) into the run's folder and refuses a log that does not state that mode, because each deck echoes it.

## What the project needs

| tool | used for |
|---|---|
| Python 3.11 with Jinja2, the klayout module and pytest | generators, templates, tests (`make` installs them) |
| Magic 8.3 and the sky130A kit under `PDK_ROOT` | layouts, GDS |
| ngspice | device and bench simulation |
| Netgen and KLayout | used by the sign-off run |
| `signoff` | the project's sign-off |

`signoff run signoff/gasketpad.toml` is the sign-off. Its last line gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of figures, cells and checks not met or not built yet. CI prints that list on every run.

## Layout of the repository

| folder | contents |
|---|---|
| `gasketpad/` | technology rules, Magic writer, primitives, cells, hand analysis, the ngspice runner, benches and probes |
| `templates/` | Jinja2 templates of schematics, benches, probes and studies |
| `cells/` | rendered schematics, committed with a generated-by line |
| `signoff/` | the sign-off configuration, the copied specification and the pending list |
| `doc/` | design review, hand analysis, glitch study, the pad cell's trade study and CI budget notes |
| `tests/` | pytest; `cases/` holds own inputs, `fixtures/` files taken from elsewhere |
