# Working on pulse-warden

## Drawing a cell

A cell is a folder under `cells/` with its CDL, its recipe, its side file and its Verilog model. The recipe `layout.py` is plain Python that sets module-level names, which `pulse_warden.layout.recipe` reads and checks before anything is drawn.

| name | content |
| --- | --- |
| `SITES` | width in 0.48 um sites (required) |
| `DEVICES` | `Mos(name, kind, x, w, nf, pad, side, y, gap, pad_width)`: x is the centre of the first gate, w the width of one finger, pad the x of the gate contact, pad_width the width of its Metal1 across the gate |
| `BARS` | `PolyBar(devices, y, width)`: joins the gates of several devices on the side of their gate contacts, where at least one has a pad and all pads lie in one band, or with y in a band of its own, such as one under the NMOS row |
| `STRAPS` | `Strap(device, column, rail)`: Metal1 from a contact column to VDD or VSS |
| `WIRES` | `Wire(net, width, points)`: Manhattan Metal1 paths |
| `JUMPERS` | `Jumper(net, x1, x2)`: GatPoly between the inner ring sides, so that one net can pass under others |
| `PINS` | `Pin(net, x, y1, y2, width)`: Metal1 pins, centred on multiples of 0.48 um |
| `TAPS`, `SOLID` | contact columns in a solid tap, for TAP |

Contact columns lie 0.255 um either side of a gate and gates of one strip 0.51 um apart, so two devices of equal width placed 0.51 um apart share a column. The net names in `WIRES` are for the reader; LVS is what proves the wiring.

The builder refuses a device or gate contact that would reach its tap ring (pSD.c, pSD.d, pSD.i, pSD.j, Gat.d), with the rule's limit in the message. It also refuses a bar of its own band that would reach a ring, or that comes within 0.36 um (Gat.c and Gat.b) of the Activ of a device that it does not join. Everything else is left to the kit's DRC, which signoff runs on every cell. `tests/test_wide_space.py` also holds M1.e over whole runs, on every cell, every abutted pair and the routed block (see the README's Sign-off section). A pin laid over a wire merges with it, so the two together count toward M1.e's 0.3 um of a wide line.

After a change, run `make update-views` and `make update-docs`, commit `lef/`, `lib/`, `verilog/`, `doc/datasheets/` and `doc/reports/kit_compare.md` with the sources, then run `make test`.

The spec rows tap_cap and fill_cap bind the rail capacitance of TAP and FILL to the hand calculation of `pulse_warden.layout.railcap`, within 1 %. It reads the template, the tap columns of the recipe and `build.column_reach`, so a change to any of them moves the figure. After such a change, print the new bounds with `python -m pulse_warden.layout.railcap TAP FILL` and write them into `signoff/hlib.toml`. `tests/test_railcap.py` fails until they match. The calculation covers solid cells without devices and with at most one pair of tap columns, and refuses anything else.

## Characterisation

The characteriser takes a cell's logic from the `assign` lines of `cells/CELL/CELL.v`, which may use `~`, `&`, `|`, `^` and parentheses over the module's inputs. A cell whose name ends in `_X2` gets twice the load index of an `_X1` cell, and a cell without that suffix counts as drive 1. `make lib` writes one record a cell and corner into `build/char/CORNER/CELL.json` (every simulated point, the chosen grid and the side state picked at each point), and `pulse_warden.views.liberty` writes the Liberty from those records and the LEF's size. A cell without logic is written with area and leakage only, and `--filler` (FILL in the Makefile) marks it as a filler.

Each worker of the pool runs in `build/char/work/worker-PID/`, which keeps the decks (`PIN_OUTPUT.sp`), the ngspice logs and, until the arc is measured, the waveforms. A failed run leaves its folder in place for a look, and `make lib` removes the whole work folder once every arc has passed.

## Critical charge

The search lives in `pulse_warden/see/`: `netlist.py` finds a cell's nodes, inputs and output in the extracted netlist, `search.py` holds the bracket and bisection over any trial, `simulator.py` drives one ngspice process a search through a pipe, `study.py` runs the pool for `make qcrit`, `bench.py` is signoff's qcrit bench and `report.py` writes `doc/reports/qcrit.md`. A cell joins the study through `QCRIT_CELLS` in the Makefile, `study.HLIB` and the bench's `cell` list in `signoff/hlib.toml`, and it must have exactly one output. After a change to a cell, run `make update-qcrit` as well as the views and documents, and commit the report.

`hold.py` finds the held cases of a three-state output from the cell's model and measures how long a held level lasts. The study and the bench read `cells/CELL/CELL.v` of every cell outside `study.KIT`, so a new cell needs its model before it joins the study, and a cell whose output floats somewhere gets held cases and hold runs without further settings.

The strike's sense is the ngspice parameter `sense`, never `sgn`, which ngspice takes as its sign function and leaves the source at zero without a word. Tests compare charges in fC, because `pytest.approx` allows 1e-12 absolute by default.

## The routed block

Change tmr_xor in `block/tmr_xor/generate.py` and run it, which rewrites every other file of the folder. Commit them together, because `tests/test_block.py` holds the committed files equal to the generator's. The flow's own files land in `build/block/tmr_xor/` (`logs/`, `reports/` and `results/` under `ihp-sg13g2/tmr_xor/base/`, and the whole output in `flow.log`), and `make block` removes that folder before each run, so a stale step is never reused.

A flow setting that could touch the netlist belongs in the generator's `config.mk`, and a platform setting in `scripts/platform.py`. After any change to either, `make block` must still end with the net-list check's line "matches the generator's list". When it reports a difference, find the step in the flow log that made it, and keep the netlist as written rather than widening the list.

## Open items

`signoff/pending` is the single list of what is not met. A row keyed `hlib:CHECK` or `hlib:CHECK:ITEM` covers a signoff item that fails today, and must go once nothing fails under it. A row keyed `plan:...` is the project's own and names a part of the plan that is not built yet. A row keyed `char:quiet:CELL/PIN/EDGE` is a quiet edge that moves an output by more than 10 % of VDD at some corner, and `tests/test_quiet_edges.py` fails on such an edge without a row and on a row whose edge no longer misses.

## Rules and decks

Every limit of the decks lives once in `rules/rule_table.toml`. A row has an id, the words of its rule, a value and a unit, and either a derivation (a function of `pulse_warden/rules.py` with its inputs and rounding step) or a written reason. `rules.load` recomputes every derived row and refuses a table whose value has drifted from its recomputation by more than half a rounding step, so a deck never runs on a stale limit.

An input of a derivation may name another rule (`let_q = "LET.q"`), which lends its value. A derived row with a `stated` value and a `bound` (`most` for a greatest allowed value, `least` for a least one) rounds its derivation toward the tighter side and must hold the tighter of the two; where the derivation is looser, the row keeps the stated value and needs a reason. TAP.a and CRIT.a take `qcrit_fc`, the least critical charge of hlib at ss. After `make update-qcrit` moves that figure, write the new one into both rows, then run `make update-rule-study` and commit `doc/reports/rule_study.md`, whose study stops while the table and the report differ. A limit that tightens reruns every deck through the Makefile's dependence on the table, and the test layouts of `tests/cases/critical.py` follow CRIT.a.

A cell's side file `cells/CELL/CELL.guard.toml` names the supply of each ring and, once a cell has them, its critical groups as lists of copies. `pulse_warden/sidefile.py` refuses a missing or unknown key, a supply that is not a port, a node that the CDL does not have, a node in two copies, and a group with the wrong number of copies.

The netlist reader `pulse_warden/cdl.py` learns the kit's device classes from the `extract_devices` calls of the rule decks that the kit's `sg13g2.lvs` includes, so a class that the kit adds needs no change here. A new dialect form gets a line in `tests/cases/netlists/dialects.cdl` and a garbled variant in `tests/test_cdl.py::test_garbled_dialect`. After a change to the reader, run `make kit-report` and compare both kit reports with the committed ones, because the rings deck counts MOS through it.

A deck module takes the derived layers of one cell (`decks/layers.py`) and returns a `CellResult` with its findings and its count of objects checked. A finding that has no figure gives its outcome instead (`no contacted tap`, `over the cap`), and never a value that was not measured. `decks/run.py` runs the decks asked for, writes nothing until every cell has been read, and removes a stale report first. A new deck gets a prefix in `report.FIGURES`, so the bench prints its `_findings` and `_checked`.

The spacing and collinear decks need the kit's LVS to match, so their test cells in `tests/cases/critical.py` are drawn LVS-clean against `tests/cases/critical.cdl`. Each node junction is the drain or inner diffusion of an NMOS stack whose source is butted to a ptap, gates float, and only the port nodes and one VSS tap carry a contact and a label. `critical.JUNCTIONS` gives every junction box for the tests. `decks/lvs.py` runs the kit's deck as it is and records the layer names of the taps and junctions, and `decks/junctions.py` maps the side file's nodes, or a block's instances, to junctions through the cross-reference. The nets handed out by the cross-reference have lost their circuit, so they are looked up again in the layout netlist before their shapes are read.

The separation deck (`decks/separation.py`) is not a `check` deck, because it reads a routed block's DEF rather than a GDS, and `pulse-warden separation` runs it. Its test blocks come from `tests/cases/separation.py`, which writes a small DEF of three HBUF_X2 copies voted by HMAJ3_X1 over the kit's technology LEF and hlib's LEF, with the case's wires and vias drawn between the copies' nets (`CASES`). The list, side file and list of groups of that block are committed beside it in `tests/cases/separation/`. Each test reads its block through OpenDB and KLayout, about a second a case. KLayout's LEF/DEF reader prints its warnings on standard output and goes on, so the deck catches both output streams while it reads and stops on any line.

A fault is a patch under `tests/faults/` whose first lines say that it is a deliberate test bug, applied by signoff to a copy of the project. It changes one cell's recipe, adds one test cell to one deck's run in the Makefile, or, for parallel_nets, points the separation deck at a changed copy of the final DEF, never the template or the deck code.
