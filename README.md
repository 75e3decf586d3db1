# pulse-warden

pulse-warden is a set of KLayout decks, written in Python 3.11, that check what a radiation-hardened cell library needs beyond the kit's DRC and LVS: closed tap rings on the right supply, tap distance, spacing and collinearity of redundant nodes, and separation of redundant nets. The decks are proved on hlib, a guard-ringed library for IHP SG13G2 that we draw, characterise and route ourselves.

This step holds the hlib row template, its first twelve cells, the whole of release 1, with their LEF, Liberty, timed Verilog and datasheets, the rule table with its study, all six decks, the critical charge of every node of hlib and of the kit's counterparts at tt and ss, and tmr_xor, a triplicated block that routes every row cell through OpenROAD-flow-scripts. The later cells are not built yet, and `signoff/pending` lists each of them.

## The hlib template

Every cell puts a closed ptap1 ring around its NMOS and a closed ntap1 ring around its PMOS, so that each device sits inside a tap of its own well. The kit's 3.78 um row has no room for two rings, so hlib has a row of its own.

| item | value |
| --- | --- |
| height | 5.04 um (12 Metal1 tracks of 0.42 um) |
| site | `hlib_site`, 0.48 x 5.04 um, symmetry Y |
| rails | VSS at y = 0 and VDD at y = 5.04, Metal1, 0.44 um wide |
| outer ring sides | 0.30 um of tap Activ centred under each rail, one contact per site |
| ptap1 ring | sides and inner side 0.25 um (pSD.a needs 0.31 um of pSD over them), inner side at y = 1.74 to 1.99 um |
| ntap1 ring | sides and inner side 0.15 um, inner side at y = 2.47 to 2.62 um |
| NWell | y = 2.23 to 5.43 um in every cell, 0.24 um past each side |
| NMOS band | Activ from y = 0.48 um, at most 0.80 um per finger with its gate contact above it |
| PMOS band | Activ up to y = 4.56 um, at most 1.48 um per finger with its gate contact below it |
| pins | Metal1, centred on multiples of 0.48 um |
| Metal2 | none in any cell; it is left to the router |

GatPoly cannot cross a ring, because poly over tap Activ would be a gate. Each transistor therefore has its own poly contact inside its ring, and Metal1 joins the NMOS and PMOS gates over the two inner ring sides. The inner sides carry no contacts, so signal Metal1 is free to cross them. Two abutting cells put their ring sides together, which then merge into one wider tap of the same net.

## Cells

| cell | function | devices (W per finger) | sites | area (um2) |
| --- | --- | --- | --- | --- |
| HINV_X1 | Y = !A | NMOS 0.80, PMOS 1.48 | 4 | 9.68 |
| HBUF_X2 | X = A | first stage 0.80 / 1.48, output two fingers of 0.80 / 1.48 | 7 | 16.93 |
| HMAJ3_X1 | X = A&B \| B&C \| A&C | two copies of three series pairs of 0.52 / 1.14, output inverter of two fingers of 0.52 / 1.14 | 18 | 43.55 |
| HNAND2_X1 | Y = !(A&B) | two series NMOS stacks of 0.57 in parallel, A next to Y in one and B in the other, PMOS A and B of 1.48 | 7 | 16.93 |
| HNOR2_X1 | Y = !(A\|B) | NMOS A and B of 0.80, series PMOS of 1.48 | 5 | 12.10 |
| HAOI21_X1 | Y = !(A1&A2 \| B1) | NMOS 0.57 (B1, and two A1 and A2 stacks in opposite order), PMOS A1 and A2 of 1.48 and B1 of two fingers of 0.80 | 9 | 21.77 |
| HINV_X4 | Y = !A | NMOS and PMOS of four fingers, 0.80 / 1.48 | 7 | 16.93 |
| HTAG2_X1 | Y = !A where A equals B, else Y floats | two series stacks of each kind in parallel, A next to Y in all four, NMOS 0.80, PMOS 1.48 | 7 | 16.93 |
| TIEHI | HI = 1 | output PMOS 1.48, holding NMOS 0.30 (gate on HI, drain on the PMOS gate) | 4 | 9.68 |
| TIELO | LO = 0 | output NMOS of two fingers of 0.80, holding PMOS 0.30 (gate on LO, drain on the NMOS gate) | 5 | 12.10 |
| TAP | solid ptap1 and ntap1, each with a column of contacts to its rail | none | 2 | 4.84 |
| FILL | solid uncontacted tap Activ | none | 1 | 2.42 |

HINV_X1 and HBUF_X2 are at least as wide as sg13g2_inv_1 (0.74 / 1.12 um) and the output stage of sg13g2_buf_2 (two fingers of 0.74 / 1.12 um). Their PMOS fill the band's 1.48 um, because a strike that pulls their output down against the PMOS is their weaker sense, and the wider PMOS costs no site. It lifts HINV_X1's least critical charge from 27.04 to 31.48 fC at tt and HBUF_X2's from 28.50 to 33.18 fC (`doc/reports/qcrit.md`). The areas are those that signoff's lvs check reports.

HMAJ3_X1 votes three copies of a net, so a strike of QCRIT.pulse on any of its nodes must take at least the charge that upsets HINV_X1. Its inner node xn is pulled down through two copies of the series pairs of A and B, B and C, and C and A, and pulled up through the same pairs of PMOS, so every input vector holds xn through at least two stacks of two. A two-finger inverter drives X. Each NMOS column of xn rises through the channel to a Metal1 track under the PMOS and so forms a wall across it. The NMOS gates of B hang from a GatPoly bar under the NMOS row, A runs along the channel in a GatPoly jumper, and C passes the middle wall in the bar of its two NMOS gates there. A gate contact next to a wall has Metal1 0.16 um wide and sits 0.34 um from it. The A, B and C pins lie at least 1.18 um apart.

HNAND2_X1, HNOR2_X1 and HAOI21_X1 must hold more charge than their kit counterparts (sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_a21oi_1) at tt and ss. Every device starts at the band's limits, 0.80 um of NMOS and 1.48 um of PMOS, and a finger or a second stack is added where the weakest node and vector of the extracted cell needed one. Two limits of the characteriser also shaped them: an input edge that leaves the output where it is may move it by no more than 10 % of VDD, and a wide inner node or a wide device next to the output breaks that.

- sg13g2_nand2_1 is weakest with its output low, held by its NMOS stack, and one stack of 0.80 um came to about 6 % over it on a hand-written netlist, so HNAND2_X1 puts two stacks in parallel. With A next to Y in both, an edge on A with B low shared Y with both inner nodes and moved it by 10.3 % of VDD at tt, so each stack puts a different input next to Y. The two A gates then meet in a GatPoly bar under the NMOS row, which raises the NMOS and leaves them 0.57 um wide.
- HNOR2_X1 at the band's limits beats sg13g2_nor2_1 by about 14 %, and a second PMOS finger would have cost two more sites.
- HINV_X4 has four fingers of the HINV_X1 widths in one device of each kind. Six sites cannot hold the 2.34 um of Activ with its clearance to the rings, so it takes seven.
- HAOI21_X1's output high is held through one A PMOS and B1. A first draft with B1 of two 1.48 um fingers coupled a quiet B1 edge into Y by 15.7 % of VDD at ss, so B1 has two fingers of 0.80 um, and the NMOS are two A1 and A2 stacks in opposite order beside B1, at 0.57 um for the bar under the row that joins the A1 gates. From rest, a B1 fall with A1 and A2 high still moves Y by 10.4 % of VDD at tt and 12.2 % at ss (`make lib` of the commit that brings this sentence), past the characteriser's limit. While B1 is high, net2 between the A PMOS and B1 leaks up to about 1.17 V at tt (`tests/test_characterise.py`), and B1's PMOS share that charge with Y as they turn on. The miss stands in `signoff/pending` until the cell is redrawn.

No gate of a tie cell is tied to a rail. Each is a held pair: the output device's gate is the drain of a small device whose gate is the output, so the output holds the pair on, and the inner node has no path to the other rail, so the operating point has no second state. `tests/cases/ties/ties_dc.sp` forces each output to the wrong rail for 1 ns and checks that it returns. The output device is sized for critical charge, because the output is the node that a strike can move. TIELO's NMOS has two fingers, since one finger of 0.80 um came to only 3 % over sg13g2_tielo at tt on a hand-written netlist.

The figures are in `doc/reports/qcrit.md` and the datasheets, and the cells' area, delay, energy and critical charge against the kit's in `doc/reports/kit_compare.md`.

Each cell folder holds its sources.

| file | content |
| --- | --- |
| `cells/CELL/CELL.cdl` | the schematic, written as a netlist |
| `cells/CELL/layout.py` | the placement recipe: devices, gate contacts, poly bars, straps, wires and pins |
| `cells/CELL/CELL.guard.toml` | the side file: ring supplies (no cell here has a critical group yet) |
| `cells/CELL/CELL.v` | the functional Verilog model, from which the characteriser also reads the function |

## How a cell is drawn

`pulse_warden.layout.build` writes one Magic Tcl script per cell that calls the kit's device generators (`sg13g2::sg13_lv_nmos` and `sg13_lv_pmos`) in batch, with gate contacts and vias turned off. klayout.db then takes Activ, GatPoly, Cont and Metal1 of each transistor, places it, and adds the template, the gate contacts, the wires and the pins, and writes `build/gds/CELL.gds`. Devices in series share a contact column by overlapping their Magic layouts. The rings, TAP and FILL are drawn by klayout.db directly, because Magic's guard-ring generator contacts every side of a ring, which leaves no room for signal Metal1 over the inner sides. The kit's KLayout PCells are not used, and no kit cell is copied.

LEF views are written from the layout by `pulse_warden.layout.lef`. The labelled Metal1 pin shapes become pins and every other piece of Metal1 becomes OBS. The port directions come from the `*.PININFO` line of the CDL.

## Characterisation and views

The Liberty of each corner of the locked limits file, `lib/hlib_tt_1p20V_25C.lib` (1.2 V, 25 C) and `lib/hlib_ss_1p08V_125C.lib` (1.08 V, 125 C), comes from our own ngspice runs on the netlists that `signoff extract` writes into `build/extracted/`, with the kit's `cornerMOSlv.lib` section of the corner and its OSDI models, as signoff loads them. `pulse_warden.views.characterise` reads each cell's function from the `assign` lines of its Verilog model, finds every arc and the side states that sensitise it, and writes one ngspice deck an arc. The deck runs every point of the table in one ngspice process, with `alterparam` and `reset` between points, and each point's waveform is measured in Python (`pulse_warden/views/measure.py`). The arcs run in a process pool of as many workers as the process may use cores (`nproc`), one ngspice thread each, each worker in its own run folder under `build/char/work/`. `make lib` prints the time that the characterisation took.

| item | value |
| --- | --- |
| delay thresholds | 50 % of VDD at input and output |
| transition thresholds | 20 % and 80 %, `slew_derate_from_library` 1 |
| input | a straight ramp from rail to rail whose 20 to 80 % time is the index slew |
| slew index | 10 ps to 1 ns, geometric |
| load index | 1 fF to 100 fF times the drive that the name ends in (X2: 2 to 200 fF, X4: 4 to 400 fF), geometric; a cell with arcs whose name has no `_Xn` stops the run |
| grid | 9 points an axis are simulated; every other one, the ends included, forms the 5 x 5 grid, and a midpoint joins it where linear interpolation of its neighbours misses its delay by more than 2 % and 1 ps |
| side state | at each point and edge, the slowest of the states that sensitise the arc, because the arcs carry no `when` |
| window | every measured edge has a transient of its own, which starts from the operating point of the edge's first input vector, so the cell is at rest when the input starts to move (at 50 ps, or at 150 ps for an enable edge, whose output is first held); the run ends 2 ramps + 400 ps + load x 40 kOhm / drive later, and the output must end within 1 % of its rail |
| pin capacitance | charge from the input source over a whole edge divided by VDD, at 100 ps and the least load, the greatest over the side states; `capacitance` is the mean of rise and fall |
| leakage | power of every source at the operating point of each input vector, VDD and the held inputs, because gate leakage is fed through the inputs; `cell_leakage_power` is the mean |
| internal energy | energy from VDD over the edge's window, less leakage and, for a rising output, the load's C V^2 |
| quiet energy | an input edge that switches no output (HMAJ3_X1 with the other two inputs equal), in the costliest such state, as the input pin's `internal_power` with its `when`; the record keeps each state's greatest move of an output at the least load, `make lib` prints every move of more than 10 % of VDD, and `tests/test_quiet_edges.py` fails on such a move unless `signoff/pending` lists it |
| three-state outputs | a model that assigns `(cond) ? value : 1'bz` gives the output `three_state` where cond is false, and every edge that turns the driver on or off is an arc: `three_state_enable` from the other rail (the floating output is held there through 2 mS x drive from the operating point of the floating vector until 100 ps before the edge, so an inner node that the off devices cut from both supplies has settled against that rail), `three_state_disable` from the operating point of the driven vector against a pull of 40 kOhm / drive toward the other rail, its delay to a move of 10 % of VDD and its transition over 20 to 80 % of the swing from there; the sense is that of the driver turning on or off against the pin's edge, so non_unate where both edges of a pin do it; the output's `capacitance` is read with the driver off and the output held at VDD/2, the mean over the vectors that float it; the energy of an edge that turns the driver off is measured in the pulled run and kept in the record, but not written to Liberty |
| tie cells | a model that assigns `1'b1` or `1'b0` has no arc; its Liberty has the function (`1` or `0`), area, `cell_leakage_power` of its one state and the output's `capacitance`, the imaginary part of the admittance at 100 MHz with the output held at its own level, so the driver's conductance does not enter |

Leakage is split at the input's 50 % point, the old state's current before it and the new state's after. The energy of an edge counts VDD alone, so the charge that a rising input pushes into VDD through the PMOS gate shows up as a small negative fall energy of HINV_X1 (about -0.5 fJ). Rise plus fall is the energy of a whole cycle whose edges lie far enough apart for the cell to come to rest, and that sum is what signoff's arcs check compares.

Every failure stops the run with a message that names the cell, pin, corner and point: a missing or garbled netlist, an ngspice error line or exit code, a waveform that is missing or garbled, an output that does not cross a threshold or does not settle in its window, and a charge of the wrong sign. No table is written with a missing point.

`pulse_warden.views.liberty` writes the Liberty with liberty-parser's group and attribute classes, and prints the tree with the same package. We chose it over a template engine because the same package reads Liberty back, so one library both writes ours and reads ours and the kit's for the specify blocks, the datasheets and the kit comparison, and because OpenSTA and Yosys read its output without a warning. The version is pinned in `pyproject.toml`, because its number format is part of the committed files.

The Verilog views are the functional models with a specify block from the tt Liberty. Each path delay is the middle entry of its `cell_rise` and `cell_fall` tables, so it lies within the tables' range.

Each cell has a one-page datasheet in `doc/datasheets/` with a layout picture rendered by KLayout in the kit's layer colours, made by `make docs` from the committed Liberty, the LEF, the side file, the deck reports and the critical-charge study of `make qcrit`, whose least node it sets against the kit counterpart's (HINV_X1's for the voter). `doc/reports/kit_compare.md` sets each of HINV_X1, HBUF_X2, HNAND2_X1, HNOR2_X1, HAOI21_X1 and HINV_X4 against its kit counterpart in area, delay at 50 ps and 10 fF, internal energy and leakage, at tt and ss, from the kit's Liberty of each corner, and TIEHI and TIELO against sg13g2_tiehi and sg13g2_tielo in area and leakage (a tie cell has no arc). Each pair also gets its least critical charge and every node's least figure at tt and ss from the study of `make qcrit`. signoff's rebuilt check holds the committed Liberty, Verilog, datasheets and kit comparison equal to the ones just built.

In the kit comparison made by `make docs` from the Liberty of the commit that widened their PMOS to 1.48 um, HINV_X1 is 0.89 times sg13g2_inv_1's worse delay at tt and 0.87 times at ss, at 1.78 times its area, and HBUF_X2 is 0.86 times sg13g2_buf_2's at both corners, at 1.87 times its area. The wider PMOS leaks more, so the leakage ratios lie between 1.12 and 1.31.

## The decks

Each deck is a module of `pulse_warden/decks/` that reads a GDS with klayout.db, takes its limits from `rules/rule_table.toml`, and writes a report. Tap layers are derived as the kit's LVS derives them (`general_derivations.lvs`): ptap is Activ under pSD outside NWell, ntap is Activ without pSD inside NWell, and GatPoly and nSD:block are taken out of both, so a poly line across a ring opens it for the deck as it does for LVS. A MOS active is a piece of n or p Activ that holds a gate.

| deck | rule | limit | method |
| --- | --- | --- | --- |
| rings | RING.a, RING.b | no opening | tap Activ of each kind is merged with minimum coherence, so two sides that touch only at a corner point stay apart and leave the ring open; every NMOS active must lie inside a hole of a ptap ring, and every PMOS active inside a hole of an ntap ring, in the cell alone; the gate count of each kind must equal the CDL's fingers (ng times m) |
| supply | RING.c | the side file's supply | the kit's LVS deck (`sg13g2.lvs`, deep mode, one KLayout process a cell) extracts and compares the cell, and the net of each tap polygon is read from its LVS database; it must carry the named port and no other supply |
| taps | TAP.a | 1.2 um | the farthest point of each MOS active from contacted tap Activ in its own well, by a branch and bound over the active with exact point-to-edge distances, against the tap edges inside a window of the active's box grown by four times TAP.a (4.8 um); tap pieces that meet only at a corner point stay apart before the contact test |
| spacing | CRIT.a | 6.0 um | the least edge distance between the junctions of every node of one copy of a critical group and every node of each other copy; a pair closer than the limit is a finding |
| collinear | COL.a | 2.0 um | for every triple that takes one node from each copy of a triplicated group, the least over all straight lines of the largest distance from the line to the three nodes' junctions; a triple at or below the limit is a finding |
| separation | SEP.a | 1.0 um for 10 um | on a routed block's DEF, per metal layer, the edges of a net of one copy that face a net of another copy of the same group closer than 1.0 um; their facing lengths are summed per net pair and layer, and a sum over 10 um is a finding; the block's margin is the least distance at which a pair's runs on one layer face for more than 10 um, searched up to 5.0 um |

The spacing and collinear decks read the side file's groups, where each copy lists every node that it holds between two votes. They run the kit's LVS deck on the cell against its CDL and map each node to its layout net through the LVS cross-reference, never by a label, so an unlabelled inner net is found as surely as a port. A node's junctions are the source and drain Activ on its net (the kit's `nsd_fet` and `psd_fet`). The deck stops when the LVS does not match, when a node has no layout net, or when it is matched only by ambiguity, because a net that LVS could swap may belong to another copy. On a block it also stops on a copy's instance that has the same nets on every pin as another instance of its cell, or a pin on an ambiguous net, because LVS reports such instances as matched although either could be either. A cell whose side file names no group has nothing to check, and its report says so.

Notes on the methods:
- The distance from a point to the contacted taps changes by at most the distance that the point moves, and over a convex piece of an active the distance to one tap edge is greatest at a vertex. The deck cuts each active into convex pieces. Its lower bound is the greatest distance found at a vertex, and a piece's upper bound is, over the tap edges, the least of that edge's greatest distance to the piece's vertices. The piece of greatest upper bound is cut in two, across x or y, at its middle or halfway between two parallel tap edges, whichever lowers the bounds of its halves most, until the bounds lie within 0.5 nm of each other and on one side of the limit and of the cap. The figure is the upper bound rounded up to 0.1 nm, so it is never short and at most 1 nm long, and a finding is taken only when the lower bound is past the limit. An active whose bounds still straddle the limit or the cap after 20000 cuts is a finding with the outcome `undecided` and no value. A well with MOS actives and no contacted tap is a finding of its own, with the outcome `no contacted tap` and no value.
- Tap Activ is merged with minimum coherence before the contact test, as in the rings deck, so an uncontacted piece that meets a contacted one only at a corner point is not contacted, and a piece that shares an edge of any length with a contacted one is.
- Each active is measured against the edges of the contacted taps of its well that touch its window, found through a box tree, so the deck's time grows with the number of actives. Every point of an active lies at least 4.8 um inside its window, so a distance up to that cap is the same as against every tap of the well. An active with a point farther than the cap from every tap in its window is a finding with the outcome `over the cap` and no value, and the cell's greatest distance leaves it out, with a note.
- The kit's LVS deck purges every circuit that holds no device, so its database has no nets for TAP and FILL. For such a cell the supply deck extracts the tap nets with klayout.db itself (taps, wells, contacts, metals and their labels, connected as the kit connects them), and the report says so in a note.
- The spacing is measured between polygons, so two junctions corner to corner are as far apart as their nearest corners. A finding gives the box between the two junctions and both nodes with their copies.
- The collinear margin is exact. For three convex junctions and one direction of the line, the best line lies halfway between the largest lower end and the least upper end of their projections on the line's normal. Between two directions at which a pair of vertices lines up along the normal, that gap is one sinusoid whose least value lies at an end, so the deck evaluates every such direction and needs no sweep or error bound. A node with several junctions takes the one nearest the line. The figure is rounded down to 1e-6 um, and a finding is taken at or below the limit with 1e-9 um allowed for float error, so the deck errs toward reporting.
- The collinear deck does not measure every triple. Each copy's nodes are halved by the position of their centres, across the wider spread, down to single nodes, and each set keeps the hull of all its junctions. A line comes no closer to a junction than to the hull of a set that holds it, so the margin of three hulls is a lower bound for every triple drawn from the three sets. The search takes the combination of sets with the least bound first and halves its widest set. It passes over a combination only when the bound, less 1e-9 um and rounded as a figure is, exceeds both COL.a and the least margin measured so far, so neither a finding nor the least margin can lie among the triples passed over, whatever the order of the search (design review row 67). Every other triple is measured exactly as above. The report counts every triple as checked, a note gives how many were measured, and the findings keep the order of the triples.
- Each cell is checked flat. Only the kit LVS runs in deep mode.
- A deck that cannot read its GDS, CDL, side file or rule table, or that meets a layer the kit does not know, stops with exit 2 and leaves no report.

Each run writes, per deck, `DECK.json` (one record a finding with rule, cell, location in um, value, limit and objects, and per cell the objects checked), `DECK.lyrdb` (a marker database that opens over the GDS in KLayout) and `DECK.txt`. `make decks` checks every cell into `build/reports/cells/CELL/` and merges them into `build/reports/summary.txt`, which ends with the counts that the `decks` bench prints.

```
python -m pulse_warden.cli check my_lib.gds --cdl my_lib.cdl --sidefile 'sides/{cell}.guard.toml' --out build/reports
python -m pulse_warden.cli check my_lib.gds --cdl my_lib.cdl --default-sidefiles --decks rings,taps
```

The package also installs the same command as `pulse-warden`. `--cell` limits the run to some cells, `--cell-list` takes them from a file (one name a line) and lists every other cell of the GDS as not checked, `{cell}` in a path stands for the cell name, and `--fail-on-findings` turns any finding into exit 1. `--default-sidefiles` puts the ptap1 ring on VSS and the ntap1 ring on VDD of every cell, with case aside (vss and vdd in the kit's IO cells), and stops with the cell's ports where it has neither. A cell with no closed ring is then listed for RING.c as not checked, with no LVS run.

### Netlists

The netlist reader (`pulse_warden/cdl.py`) takes our own CDL and the kit's CDL and SPICE dialects.

- A call (an X line) names a subcircuit or a device of the kit, such as a tap (`XR0 vss sub! / ptap1 r=22.472 ...`), a diode, a resistor (`XR pad core sub! rppd ...`) or a MOS (`Xnmos vss i nq vss sg13_lv_nmos ...`). A MOS called through an X line counts for the rings deck as an M line does, ng times m.
- The kit's devices are the classes that its LVS rule decks extract (the `*_extraction.lvs` files that `sg13g2.lvs` includes), read from `$PDK_ROOT` when a call or an M line needs them. A MOS class is NMOS or PMOS by the well of its bulk terminal. A run that needs them and cannot read them stops.
- A `/` may stand between a call's nets and its model name, and nowhere else.
- A resistor line may carry `$SUB=net`, which becomes its third net, and `$[model]` (`RR29 net15 net16 5.239K $SUB=sub! $[res_rppd] m=1 ...`). A tag that does not close, is empty or is given twice stops the read.

`--cdl` may be given more than once, and its files are then read as one. A routed block's netlist from OpenROAD's `write_cdl` calls its masters without defining them, so it is read with the masters' CDL (`--cdl block.cdl --cdl masters.cdl`). A call of a name that is neither a subcircuit of the files nor a kit device, and a subcircuit defined in two files, stop the deck with the file and line. The supply, spacing and collinear decks hand the kit's LVS one schematic, so they join several files, in the order given, into `CELL.joined.cdl` in the cell's LVS folder.

### The rule table

`rules/rule_table.toml` holds every limit of the decks once, each with its derivation or its written reason, and `pulse_warden/rules.py` recomputes every derived value from the inputs in the table. The table refuses to load where a value differs from its recomputation on the stated grid, or where a derived limit with a stated one is not the tighter of the two. A derived value looser than the stated one leaves the stated one in force, with its reason.

The rule study (`doc/rules.rst`) derives CRIT.a and COL.a from LET.q, a collection depth of 2 um, a design LET of 37 MeV cm2/mg and the least critical charge of hlib at ss, HTAG2_X1's 10.10 fC at its floating output, each a row of the table that the derived rows name. A junction is taken to collect all the charge that a track frees within a hemisphere of the collection depth around it, so a track square to the die at the design LET upsets a node from up to 2.000 um away. A track that leans up to 60 degrees from the die's normal reaches two junctions up to three times that apart, 6.0 um on the 5 nm grid, and a track grazing the die upsets every junction within 2.0 um of its line. Both tighten the stated limits, CRIT.a from 2.0 um and COL.a from 0.5 um. The model has no term for a tap, so TAP.a stays at its stated 1.2 um. `make rule-study` writes the figures that the note uses, the threshold LET of every cell (0.47 MeV cm2/mg for HTAG2_X1 at ss) and the template's own tap distance (0.795 um for NMOS, 1.135 um for PMOS), to `build/reports/rule_study.md`, and signoff's rebuilt check holds the committed `doc/reports/rule_study.md` equal to it. A missing critical-charge report, a cell missing from it, a node that upsets below Qmin, or a table figure unlike the report's least stops the study.

### The kit's cells

`make kit-report` runs the rings, supply and taps decks on the kit's sg13g2_stdcell GDS and CDL, read from `$PDK_ROOT`, with default side files, and writes one row a cell. The committed copy is `doc/reports/sg13g2_stdcell.txt`, and signoff's rebuilt check holds it equal to the one that each CI run builds. In the committed report, made by `make kit-report` on 2026-12-19, no kit cell has a closed ring. Every MOS active of the kit (174 NMOS and 153 PMOS) is therefore a finding for RING.a or RING.b, and no cell is checked for RING.c. 207 of the 327 MOS actives lie farther than TAP.a from a contacted tap, the farthest 1.725 um (sg13g2_dlhq_1). The kit names no critical groups, so the spacing and collinear decks are not run on it. The taps deck's branch and bound leaves every figure of that report as it was (`make kit-report` on 2026-12-20 wrote the same file), so the report was not made again.

The same target runs the rings and taps decks on the kit's IO library, sg13g2_io, whose ESD clamps carry drawn guard rings. It reads the library's GDS and CDL from `$PDK_ROOT` and checks the 45 cells of the kit's cell list (`sg13g2_io.celllist`). The GDS also holds sg12g2_Gallery, which places the other cells and is not in the list, so the report lists it as not checked. The rings deck then runs again on the kit's SPICE netlist of the library, and the report is written only when both netlists give the same RING.a and RING.b table. Neither deck reads a side file. The committed copy is `doc/reports/sg13g2_io.txt`, made by `make kit-report` on 2026-12-21, and signoff's rebuilt check holds it equal to the one that each CI run builds. On cores 6 and 7 of the development machine, `make kit-report` took 22 s for both libraries.

| rule | findings | objects checked |
| --- | --- | --- |
| RING.a | 106 | 138 NMOS actives |
| RING.b | 106 | 137 PMOS actives |
| TAP.a | 275 | 275 MOS actives, 168 of them measured from 2.48 to 4.735 um and 107 past the cap |

Every clamp holds its MOS inside closed rings, the NMOS of sg13g2_Clamp_N2N2D, N8N8D, N15N15D, N20N0D and N43N43D4R in ptap1 rings and the PMOS of the four P clamps in ntap1 rings, and so does sg13g2_RCClampInverter. The output pads and sg13g2_IOPadAnalog place those clamps, and the supply pads sg13g2_IOPadVdd and sg13g2_IOPadIOVdd place sg13g2_Clamp_N43N43D4R and sg13g2_RCClampInverter. The level shifters, the gate decoders and the core cells (sg13g2_io_inv_x1, sg13g2_io_nand2_x1 and sg13g2_io_nor2_x1) have no rings, and every pad that places them has findings for them. Every MOS active of the library is a TAP.a finding. The NMOS of four of the N clamps reach 2.81 um from contacted tap inside their rings, the core cells' actives 4.735 um, and the actives of the P clamps, sg13g2_Clamp_N43N43D4R and sg13g2_RCClampInverter reach past the cap. RING.c is not checked on the IO library. The kit's LVS stops at the first rppd resistor of its CDL (`Can't find a value for a R, C or L device`, line 242), and it reports the SPICE netlist as not matching the layout of sg13g2_Clamp_N15N15D (both runs of the kit's deck on that cell, on 2026-12-21). The supply deck on the IO library stands in `signoff/pending` as `plan:kit:io_supply`.

`make bench-decks` (`scripts/bench_decks.py`) weighs the cost of the decks against the kit's DRC on the same shapes, on two layouts that we did not draw. The first is every top cell of the kit's sg13g2_stdcell GDS placed once, 5 um from its neighbours, in one flat cell `sg13g2_stdcell_flat`, whose CDL holds a copy of the kit's CDL and a top subcircuit with one instance of each cell. The second is the flow's own example design for ihp-sg13g2, gcd, which the bench runs from `$FLOW_HOME` as the flow ships it into `build/bench/gcd/flow/`, on every core. OpenROAD's `write_cdl -include_fillers` then writes its CDL from the final ODB over the kit's CDL, because the flow's decap fillers hold MOS devices that the rings deck counts, and the bench puts the kit's CDL before it. Nothing of either layout is committed. On each layout the rings deck, the taps deck and the kit's `run_drc.py` run one after the other, each held to core 0 by `taskset`. `run_drc.py` keeps its default rule set and gets one fixed command line, `--run_mode=deep --mp=1 --density_thr=1`, which the bench prints, because its defaults use every core and its time changes severalfold with its options. The bench prints the wall and CPU time of each run (child processes included), the deck counts and the DRC markers, and the ratio of the rings and taps CPU time to the kit DRC's for each layout, and writes the same lines to `build/bench/bench_decks.txt`. We take the ratio in CPU time because other jobs may share the core. The target is a ratio of at most 0.5 on each layout. On the flat layout the deck counts must equal the totals of the committed kit report. A failed flow run, a missing tool or `write_cdl` output, a deck that stops on an error, a device-count finding of the rings deck, or a failed DRC run stops the bench with no ratio. The bench is not part of `make test`.

The bench was run on 2026-12-20 as `make bench-decks` on the commit that brings this paragraph (taps.py md5 f3019aa11d147c6f42412fd92f8f6d30, rings.py md5 b2632f3b379269cc7ee049786045f91a). Every count of the committed kit report was read on the flat layout, and on gcd the rings deck counted as many gates as its CDL.

| layout | MOS actives | rings | taps | kit DRC | ratio |
| --- | --- | --- | --- | --- | --- |
| kit cells 5 um apart (91.84 x 98.29 um) | 327 | 0.6 s | 0.7 s | 26.7 s | 0.052 |
| gcd, routed by the flow (186.2 x 186.2 um) | 3804 | 1.1 s | 1.7 s | 89.1 s | 0.032 |

Before the branch and bound, the taps deck measured each active by a bisection over Minkowski sums with a 64-point circle. The review of the decks' cost measured 111.7 s for it on gcd against 83.5 s for the kit DRC (1.35), and 0.40 on the flat layout. On this machine the same deck (the taps.py of 32abaea, run once outside the bench on one core, on the final GDS of an earlier run of the same flow) took 92 s of CPU, and gave the same 2059 findings of 3804 actives as the new deck on that GDS, with figures within 0.1 nm of the new ones. The taps deck of f55d443, before the window of the cap, took 575 s of CPU on the flat layout.

### Timing of the collinear search

The collinear deck was timed before its search (the `collinear.py` of 8e5faab) and with it (f7d5dbf), each run held to one core with `taskset -c 2`, on 2026-12-20 and 2026-12-21. `scripts/bench_collinear.py` makes one triplicated group of each size, seed 1, in three regions placed as tmr_xor's copies (a and c side by side, b above the gap). Each node has one to three random junction rectangles, the last three nodes of each copy lie in rows under the regions, where many of their triples fail COL.a, and one triple sits exactly at COL.a. The script times the deck's search, and with `--before` the check of an earlier `collinear.py` on the same group, in CPU seconds. It fails when the findings, the least margin or the count differ.

```
git show 8e5faab:pulse_warden/decks/collinear.py > build/bench_before_collinear.py
taskset -c 2 python scripts/bench_collinear.py --before build/bench_before_collinear.py
```

The block was timed by the command of the Makefile's `BLOCK_REPORTS` rule under `taskset -c 2 /usr/bin/time`, once from a worktree of 8e5faab and once from f7d5dbf, on the same `build/block/tmr_xor/6_final.gds` from `make block` in this clone. Its times are the wall time of the whole command, which also runs the kit LVS (13.2 s and 12.0 s) and the spacing deck.

| layout | triples | measured | findings | least margin | before | search |
| --- | --- | --- | --- | --- | --- | --- |
| synthetic, 10 nodes a copy | 1000 | 94 | 94 | 0 um | 0.59 s | 0.19 s |
| synthetic, 20 nodes a copy | 8000 | 171 | 171 | 0 um | 9.38 s | 0.42 s |
| synthetic, 40 nodes a copy | 64000 | 380 | 380 | 0 um | 80.24 s | 1.49 s |
| tmr_xor, spacing and collinear decks | 518483 | 81 | 0 | 8.04 um | 455.0 s | 23.0 s |

On the block's groups alone the search took 0.55 s of CPU, against 419.7 s to measure every triple. The block's two collinear reports are the same but for the search's note, and each synthetic group gave the same findings, least margin and count both ways. A separate run, not committed, measured all 518483 triples of the block and compared them with the search at limits of 2.0, 8.04, 8.5, 9.0, 10.0 and 12.0 um, which are not rules and only stand in for a block with findings. The search gave the same 0, 81, 869, 1842, 5531 and 21694 findings with the same values.

In every run above the search measured only the triples at or below the larger of the limit and the least margin. A bound above zero has equalled the least margin of the triples in its three sets, as expected, because the best line for three hulls that no line crosses keeps outside all of them and comes nearest each at a vertex, which is a corner of one of its junctions. Sets whose hulls one line crosses have a bound of zero and are halved until they part.

## Critical charge

`pulse_warden/see/` measures the least charge that upsets each node of a cell, on the netlist that `signoff extract` writes. A node is every net on a MOS source or drain, VDD and VSS aside, and every node is struck at every input vector. The strike is the double exponential of QCRIT.pulse, an ngspice EXP current of rise 5 ps and fall 50 ps with both delays at 50 ps, so its charge is the amplitude times 45 ps. Only the sense that the node's level allows is struck: charge is removed from a node above VDD/2 at the operating point and added to one below it. The cell's output drives the A inputs of four HINV_X1, and the inputs are held by ideal sources.

| item | value |
| --- | --- |
| bracket | 0.5 fC to 200 fC, both ends simulated first |
| bisection | 10 geometric steps, so a figure lies within 0.59 % of the true one over the whole bracket |
| start at ss | 2 times either side of the tt figure of the same node and vector, widened to the bracket's end where an end does not hold (0.14 % steps) |
| upset | the output crosses VDD/2 in a transient of 1.5 ns with steps of at most 5 ps |
| figure | the least charge seen to upset; a cell's figure is that of its node and vector with the least charge seen not to upset |
| margin | a cell's greatest charge seen not to upset over the other cell's least charge seen to upset, so a margin of zero or more proves the first at least as hard whatever the bisection's steps |
| outcomes | "no upset up to Qmax" and "upset below Qmin", never a figure; the first counts as above every figure and the second below |

One ngspice process runs the whole search of a node and vector. It is driven through a pipe, so the models load once and each trial is an `alterparam` of the charge, a `reset` and a transient, with one thread. The searches run in a pool of one worker a core, each worker in its own folder. An ngspice error line, a measure that is missing or printed twice, an output that does not sit within 10 % of a rail at the operating point, a netlist that is missing, cut short, or holds a device other than the kit's LV MOS and capacitors, and a search with no reply within 300 s each stop the run with a message and no figure.

The kit's eight counterparts (sg13g2_inv_1, sg13g2_buf_2, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_inv_4, sg13g2_tiehi and sg13g2_tielo) are extracted by the same command, `signoff extract signoff/hlib.toml sg13g2_inv_1`, which reads the kit's GDS and CDL under `$PDK_ROOT` and writes `build/extracted/sg13g2_inv_1.spice`. Nothing of the kit is copied. They are struck the same way under the same four HINV_X1.

`make qcrit` runs the study at tt, then each ss search from its tt figure, and writes `build/reports/qcrit.json` (every search with its trials) and `build/reports/qcrit.md`, which it prints. `make update-qcrit` copies the report to `doc/reports/qcrit.md`, and signoff's rebuilt check holds the two equal. The report gives every node of hlib and of the kit's cells at each corner, the eight pairs side by side with a miss marked and a pair without an hlib cell marked as not built, the voter's margin, and the figures before and after the sizes below, the earlier ones kept in `doc/reports/qcrit_before.json`.

The `qcrit` bench of `signoff/hlib.toml` runs the same searches at each of signoff's corners on the netlists that signoff passes in (`$SIGNOFF_NETLIST`, with `$SIGNOFF_HEADER` for the models) and on the kit's extracted netlists. It prints each cell's least figure in fC (`hinv_x1_fc`) with its node and vector, the voter's margin over HINV_X1 (`voter_margin_pct`) and each built cell's margin over its kit counterpart (`hinv_x1_over_kit_pct`). signoff runs the two corners at the same time, so the ss run starts from the tt figures of `make qcrit` where that study measured the same netlist, and from the whole bracket otherwise, and says which.

| row | figure | bound | gates |
| --- | --- | --- | --- |
| `voter_margin` | HMAJ3_X1's least node over HINV_X1's | at least 0 % | yes |
| `hinv_over_kit` | HINV_X1's least node over sg13g2_inv_1's | at least 0 % | no (stretch) |
| `hbuf_over_kit` | HBUF_X2's least node over sg13g2_buf_2's | at least 0 % | no (stretch) |
| `hnand2_over_kit` | HNAND2_X1's least node over sg13g2_nand2_1's | at least 0 % | no (stretch) |
| `hnor2_over_kit` | HNOR2_X1's least node over sg13g2_nor2_1's | at least 0 % | no (stretch) |
| `haoi21_over_kit` | HAOI21_X1's least node over sg13g2_a21oi_1's | at least 0 % | no (stretch) |

HMAJ3_X1 meets the voter row. Its least node is xn at tt, at 36.65 fC against HINV_X1's 31.48 fC (+15.8 %), and its output X at ss, at 25.71 fC against 21.55 fC (+19.2 %) (`doc/reports/qcrit.md`, `make qcrit` of the commit that holds it). The AOI222 of 0.42 / 0.80 um that it replaces upset at 14.37 and 11.37 fC on xn, because its pull-up was three PMOS deep. The redraw costs area and input load and buys speed. The figures are read from the Liberty committed with each, at 50 ps input slew and 10 fF load, and the AOI222's was characterised before every edge started from rest:

| HMAJ3_X1 | AOI222 (14 sites) | series pairs (18 sites) |
| --- | --- | --- |
| area | 33.87 um2 | 43.55 um2 |
| slowest arc at tt (rise / fall) | 191.0 / 212.8 ps from A | 157.9 / 155.9 ps from A |
| slowest arc at ss (rise / fall) | 308.9 / 330.9 ps from A | 251.9 / 240.9 ps from A |
| input capacitance at tt | 4.2 to 5.8 fF | 12.3 to 13.0 fF |
| leakage at tt | 161 pW | 397 pW |

The injected charge is checked by integrating the source current in ngspice (10 fC within 1 %, in both senses). The figure of HINV_X1 is checked against a batch run of its own, in which the double exponential is a behavioural source and no bisection is used, at 0.97 and 1.03 times the figure, and against a hand estimate, C times VDD/2 plus the restoring current over the 50 ps fall, with C from four times the committed Liberty's pin capacitance and the current from a DC run with the output held at VDD/2. The estimate comes to 0.69 of the figure on the tests' hand-written netlist and must lie between 0.5 and 0.85, which a doubled or halved figure or a lost load leaves. A rectangular pulse of the same charge does not serve as a second method, because its figure follows its width (15.3 fC against 28.3 fC for the double exponential at 45 ps).

### Held outputs

An output that floats in some input vectors, such as HTAG2_X1's (`assign Y = (A == B) ? ~A : 1'bz;`), has no operating point there. The study therefore reads the model `cells/CELL/CELL.v` of every cell that is not the kit's, and a kit cell, which has none, is driven in every vector. For each vector in which the output floats, and for each level that one input edge from a driven vector leaves on it, the search runs a transient in place of the operating point.

| item | value |
| --- | --- |
| start | the driven vector, at its operating point |
| split | the one input moves with a 20 ps ramp whose midpoint is at 200 ps |
| strike | starts 200 ps after the split, with the same pulse, bracket and steps |
| levels | the struck node's level, and so the sense, and the output's held level are read at the strike's start |
| upset | the output crosses VDD/2 at any time after the strike's start, within 1.45 ns as for a driven vector |
| hold time | a run with no strike, 1 ms from the split in steps of at most 50 ns (20000), gives the time after the split at which the output first moves more than 10 % of VDD from its held rail, or "held past 1000 us" |

Every node is struck in every held case as well as in every driven vector, and the case is written after the vector (`A:0 B:1 held 1`), so the report's node table and the rule study read it as they read a vector. The level of a case comes from the first input, in port order, whose edge reaches it. The cell's figure stays the least over all its nodes and cases. The hold time is measured on the waveform by `pulse_warden.see.hold.hold_time`, which interpolates between samples, and the study writes it per cell, case and corner under `holds` in `build/reports/qcrit.json`. For each cell with a floating output, the report sets the output's least figure over its driven vectors beside its least over its held cases, and lists each case's hold time, at tt and ss. The `qcrit` bench runs the same held cases and hold runs at signoff's corner, starts their ss searches from the study's tt figures as it does a vector's, and prints each hold time as a comment, which no spec row reads. A held output that is not within 10 % of VDD of its rail at the strike's start, a model that is missing, does not parse or names other ports than the netlist, and a waveform of the hold run that is missing or garbled each stop the run.

On the tests' hand-written TTAG (series PMOS of 1.2 um and NMOS of 0.8 um) the held output upsets at about half the driven figure, 10.36 against 20.06 fC at tt. Its held 1 stays within 10 % of VDD for the whole millisecond at ss, because the leakage of its off NMOS and off PMOS balances near 1.02 V, while a held 0 leaves within 3 to 5 us there.

## The routed block

tmr_xor proves that the row cells place, route and pass the kit's DRC and LVS in a real block. It is the parity of eight inputs in three copies. Each copy buffers the eight inputs through its own HBUF_X2 and builds a tree of seven XOR2 in three levels. Level 1 builds its XOR2 from four HNAND2_X1, levels 2 and 3 from an HNOR2_X1 into the B1 input of an HAOI21_X1 (`!(a&b | !(a|b))`). After level 2 each copy has its own HMAJ3_X1 for each of the two voted nets, which reads all three copies and drives only its own copy, so no single voter feeds all three. Each copy then passes its parity through a configuration stage, an HAOI21_X1 with A2 on the copy's own TIEHI and B1 on its own TIELO, and an HINV_X1 to the last HMAJ3_X1, which drives the output port through HINV_X4, so `dout` is the inverted parity. HTAG2_X1 compares the parity of copies a and b (`cpar_a` and `cpar_b`) and drives the second output port `dtag` through an HBUF_X2, as a TAG output feeds a gate input in the TAG latches, so `dtag` equals `dout` while the copies agree, and where they differ `tag` floats at its last level, which the buffer keeps driving. Every tie cell so has a real load, and none is shared by two copies. TAP and FILL are placed by the flow. The generator stops with a message when its netlist lacks a row cell that `signoff/hlib.toml` names.

| item | value |
| --- | --- |
| ports | `din0` to `din7` (inputs), `dout` and `dtag` (outputs), VDD and VSS |
| instances of copy C (a, b, c) | input buffers `u_ibI_C`, level 1 `u_l1xK_nJ_C`, level 2 `u_l2xK_nor_C` and `u_l2xK_aoi_C`, voters `u_v0_C` and `u_v1_C`, level 3 `u_l3x_nor_C` and `u_l3x_aoi_C`, tie cells `u_tiehi_C` and `u_tielo_C`, configuration stage `u_cfg_C`, inverter `u_inv_C` |
| shared instances | the last voter `u_vote`, the output inverter `u_out` (HINV_X4), the transition gate `u_tag` (HTAG2_X1) and its buffer `u_tagbuf` |
| groups | `tree` (the input buffers and levels 1 and 2 of each copy) and `parity` (the voters, level 3, the tie cells, the configuration stage and the inverter of each copy, so the tie nets `hi_C` and `lo_C` are group nets) |
| voted nets | `l2_0_C` and `l2_1_C`, read by the voters of all three copies |
| die and core | 171.36 x 136.08 um die, 131.04 x 95.76 um core (19 rows, 273 sites) 20.16 um inside it |
| copy regions | 71 sites by 6 rows each: a at x = 29.76 to 63.84 um and c at x = 107.52 to 141.60 um, rows 2 to 7; b at x = 68.64 to 102.72 um, rows 11 to 16, above the gap between them; the last voter and the output inverter in the gap under b |
| group rule | `sep`, hard spacing of SEP.a's distance (1.0 um) on Metal2 to Metal5, on the 108 nets that touch one copy of one group |
| taps | TAP every 20 um of row (the kit's latch-up distance LU.b), since every hlib cell taps its wells through its own rings |

`block/tmr_xor/generate.py` writes the structural Verilog, the block's list of instances, nets and rules (`tmr_xor.list.toml`), its list of groups (`tmr_xor.groups.toml`), its side file and CDL, the region file, the SDC, `config.mk` and the two flow hooks. Each written file says that it is generated, and `tests/test_block.py` holds the committed files equal to what the generator writes, checks both XOR2 forms and the whole block against their truth tables through the cells' Verilog models, and checks that each voter reads all three copies and drives only its own. The side file names, for each group, the instances of each copy by pattern (`u_ib*_a`), and the list of groups names the same instances as the generator builds the netlist. The copy regions and the `sep` rule take their copies from that list. The generator sizes each copy's region from the copy's cell area in the committed LEF at the flow's placement density of 0.65 (written into `config.mk` and the region file), with two sites to spare, and places b above the gap between a and c, never over either, so that no straight line comes near all three. The block CDL holds the top and a copy of the CDL of every cell that it uses, so the kit LVS reads one file.

`scripts/platform.py` copies the flow's ihp-sg13g2 platform to `build/platform/hlib` with hlib's LEF (site `hlib_site` and the twelve cells), with TIEHI and TIELO named as its tie cells, Liberty and GDS in place of the kit's cells. Its own `config.mk`, `pdn.tcl` (followpins at 10.08 um, the kit's TopMetal ring and straps), `make_tracks.tcl` (0.42 um horizontal and 0.48 um vertical pitch) and `tapcell.tcl` are written by the same script. Nothing under `$FLOW_HOME` is changed.

The flow takes the netlist as written. Synthesis is skipped through `SYNTH_NETLIST_FILES`, and `GPL_TIMING_DRIVEN = 0`, `DONT_BUFFER_PORTS = 1`, `SKIP_INCREMENTAL_REPAIR = 1`, `SKIP_CTS_REPAIR_TIMING = 1` and `SKIP_REPAIR_TIE_FANOUT = 1` keep the later steps from adding, removing or resizing cells. The platform names TIEHI and TIELO as the tie cells, and `SKIP_REPAIR_TIE_FANOUT = 1` stays because the floorplan step's repair would replace the netlist's own tie cells, and its dead-logic pass would remove an unloaded one (design review row 66). The floorplan hook sets dont_touch on every instance and net before the floorplan's timing repair and creates the four placement regions. It joins the supplies first, because `global_connect` skips instances that are already dont_touch. The hook before global routing gives every net of a single copy the `sep` rule.

`make block` runs four steps, and each one stops the build when it fails. A finding of the separation deck does not stop it, because the spec row judges the findings and the markers are wanted.

1. `pulse_warden.block.regions` checks the copy regions before anything is placed. The boxes must stay at least CRIT.a apart, and no straight line may pass within COL.a of all three. The collinear margin is the least, over all lines, of the largest distance from the line to a box. It is found by sampling the line's direction and refining, with a bound on the sampling error, and a result inside that bound fails as undecided.
2. The flow runs in `build/block/tmr_xor` with `NUM_CORES` from `nproc` and `OR_SEED` = 1, and prints its time.
3. `pulse_warden.block.netlist` compares the final ODB with the generator's list, and only when it passes are the final ODB, DEF, GDS and Verilog copied to `build/block/tmr_xor/`, where signoff reads them. The ODB is opened by OpenDB in `openroad -python`, which prints the block's instances, ports and nets for the check to compare, so whatever the flow writes is read by the flow's own database. It fails on any instance or net that the flow added, removed or renamed, on a changed master, connection, port or supply, on a TAP or FILL on a signal net, on a group net without its rule and on a net that gained one. A tie cell that the flow added, removed or moved, or whose fan-out differs from the generator's, is named as such. TAP and FILL cells may be added, tie cells never. A missing, truncated or unreadable ODB is an error, and so are a missing `openroad`, a failed or timed-out run and output that is not the expected record.

4. The separation deck reads the final DEF and writes `build/reports/block/tmr_xor/separation.json` beside the spacing and collinear reports (see below).

`make decks` then runs the spacing and collinear decks on the routed GDS (`--block`). The kit's LVS compares it with the block CDL, and every diffusion net of a copy's instances is taken from the cross-reference, nets inside the cells included, so copy a's inner NAND2 nodes are measured against copy b's buffers as well as against its outputs. A net that reaches a pin is named by the block net on that pin, and supplies (nets that hold a tap) are left out. Each copy of tmr_xor holds 76 nodes in the tree and 43 in the parity stage, so the spacing deck checks 22875 node pairs and the collinear deck 518483 triples, of which its search measures 81 (see Timing of the collinear search). Each deck then compares the groups it checked, with every copy's instances, against the generator's list, and reports the groups that differ. The decks step prints the time of the block's kit LVS (see Build times).

The separation deck reads the final DEF twice. OpenDB (`openroad -python`) reads it over the platform's technology and cell LEF and gives the block's nets with their connections, which must match the generator's list exactly as in the net-list check above. The nets of a copy are the signal nets of its instances, from the side file's patterns. A net that reaches every copy of a group (`din0`, or the voted net `l2_0_a` within the parity group, whose three voters all read it) is left out and named in a note, and a net that joins some copies but not all stops the deck. The net pairs so found must equal those that the generator's lists of groups and nets give. On tmr_xor they are 2544.

klayout.db then reads the DEF with the same LEF and keeps each wire's net. A net's metal on a layer is its wires, its block pins, the LEF pins of the cells that it connects (the voter's A, B and C pins among them) and the pads of its vias. The reader gives vias no net, so each via goes to the one net whose metal its pads overlap, and a stacked via to the net of the via below it. Each pair of nets is measured per layer with one KLayout separation check in projection metrics, below 5.0 um. The facing length of each edge pair is the shorter of its two clipped edges. The lengths of the edge pairs closer than 1.0 um are summed per pair and layer, and a sum over 10 um is a finding with both nets, the layer, the sum, the least distance and the box of the runs. The markers open over `6_final.gds`. On tmr_xor, with the `sep` rule, no two nets of different copies come closer than 1.0 um on any layer (`make block` of the commit that brought tmr_xor).

The same edge pairs give the block's margin under SEP.a. For one pair of nets on one layer, it is the least distance d at which the pair's runs at d or closer face for more than 10 um, so it lies under 1.0 um exactly when the pair has a finding. A short run close by does not set it. Runs of 2 um at 0.9 um beside 12 um at 1.5 um give 1.5 um, while 12 um at 0.95 um gives 0.95 um and a finding. The search reaches 5.0 um, five times SEP.a's distance. The block's figure is the least over every pair and layer, and the report names its group, nets and layer. A pair that shares no layer, or whose runs never pass 10 um within the reach, has the outcome `no shared layer` or `over the reach` and no figure. A block in which no pair has a figure reports that outcome in place of a margin, and the decks bench then prints no margin.

The margin is exact with one check a pair and layer. The routed metal is Manhattan (wires, via pads and the cells' pin rectangles), and in projection metrics two Manhattan edges form a pair only when they are parallel and face each other. Such a pair, its distance and its clipped edges are then the same in every check whose distance exceeds theirs, so the summed facing length is a step function of d, and sorting the edge pairs of the check at the reach by distance gives every step. A slanted edge would be clipped by the check's distance, so a net with slanted metal stops the deck. The tests hold the figure of every test block to a bisection that runs a check of its own at each trial distance, and the same bisection over the 2544 pairs of tmr_xor gives the report's figure.

On tmr_xor the margin is 1.06 um, between l2_0_b and l2_0_c of the tree group on Metal3, whose runs at 1.06 um or closer face for 18.53 um. Eight pairs have a figure, and the other 2536 have no runs that pass 10 um within 5.0 um. These figures come from `make cells extract lib update-views` and then `make block` (OR_SEED 1, two cores) on the commit that brings this paragraph.

The deck stops, and writes no report, on any reader error or warning, on a net or net pair unlike the lists, on a group net without routing, and on two copies' nets that touch. KLayout's reader only warns of a cell or via that its LEF lacks and reads on, and it reads a DEF that stops short of `END DESIGN` without complaint, so the deck catches its output and needs OpenDB's read as well.

```
python -m pulse_warden.cli separation build/block/tmr_xor/6_final.def \
    --lef build/platform/hlib/lef/sg13g2_tech.lef --lef build/platform/hlib/lef/hlib.lef \
    --sidefile block/tmr_xor/tmr_xor.guard.toml --list block/tmr_xor/tmr_xor.list.toml \
    --groups block/tmr_xor/tmr_xor.groups.toml --gds build/block/tmr_xor/6_final.gds --out build/reports/block/tmr_xor
```

signoff's routed check reads the final ODB and GDS named under `[routed]` in `signoff/hlib.toml`. It requires every row cell to be used as now drawn, and runs the kit's DRC and LVS on the block.

## Sign-off

The project needs the machine's `signoff` command. It is the project's sign-off, and only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/hlib.toml` configures it for the library and includes the locked specification `signoff/hlib.limits.toml`. Everything that fails today is listed in `signoff/pending`. No item that signoff checks fails now, so the run ends in `SIGNOFF PASS`. The same file lists every cell, rule, fault and figure of the plan that is not built yet and the quiet edge of HAOI21_X1 over the characteriser's limit, and no release is cut while it holds a row.

| check | state |
| --- | --- |
| lock, drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt | pass for all twelve cells, at tt and ss where a corner applies |
| spec | the two supply-capacitance rows of TAP and FILL, the ring, supply, tap, spacing, collinear and separation rows and the block's group row pass, and the voter row and the stretch rows of HINV_X1 and HBUF_X2 over their kit counterparts are met |
| routed | pass on tmr_xor: every row cell used as drawn, the kit's KLayout DRC clean, and LVS matching (`make test` on the commit that brought tmr_xor) |
| faults | ring_gap, ring_supply, tap_distance, critical_pair, collinear, parallel_nets, tap_untied and rail_cut are caught |

The kit's KLayout deck holds M1.e (0.22 um of space beside Metal1 wider than 0.3 um, over a parallel run of more than 1.0 um) to the projection of each edge pair alone. A line that faces two wide parts of one polygon in turn, such as a pin beside the wire it sits on, then passes however long the two runs are together, and signoff's drc, abutment and routed checks do not report it. `pulse_warden.layout.wide_space` joins the edge pairs that touch and holds the longest run on either side to the rule. It takes the rule's three values from the kit's DRC value file that the kit's `run_drc.py` reads. `tests/test_wide_space.py` runs it on every cell, on every ordered pair of cells abutted in each of the four flips, and on tmr_xor's final GDS, and fails on any finding. All three have none (`make test` of the commit that brings this paragraph).

```
python -m pulse_warden.layout.wide_space build/gds/*.gds --abut
python -m pulse_warden.layout.wide_space build/block/tmr_xor/6_final.gds
```

The `decks` bench (`benches/decks.sh`) runs `make decks` on the cells whose extracted netlists signoff passes to it and on the routed block, and prints `ring_findings`, `supply_findings`, `tap_findings`, `spacing_findings`, `collinear_findings` and `separation_findings` with their `_checked` counts (net pairs for SEP.a), the block's own counts (`block_spacing_checked`), `group_mismatch`, the groups of the block that differ from the generator's list, and `block_separation_margin_um`, the block's SEP.a margin, where it has one. No spec row binds the margin, because the findings row is the rule. The locked spec rows bind the findings to zero, and the row `block_groups` of `signoff/hlib.toml` binds `group_mismatch` to zero. The figure is missing, so the row fails, when the block was not checked against the list. The bench takes the routed block and its platform as they stand (`make -o`), so that a fault copy never reruns the flow. The separation figures are missing, so their row fails, when no block was read.

| fault | planted by | caught by |
| --- | --- | --- |
| ring_gap | `tests/faults/ring_gap.patch`: HINV_X1's recipe cuts a 0.16 um gap through the inner side of its ptap1 ring | spec row ring_findings |
| ring_supply | `tests/faults/ring_supply.patch`: HINV_X1's recipe moves its ptap1 ring contacts from VSS to a wire to VDD | spec row supply_findings |
| tap_distance | `tests/faults/tap_distance.patch`: the test cell FAR_NMOS of `tests/cases/layouts.py`, whose ring hole is 2.6 um high, joins the taps deck with an NMOS 1.205 um from its ring | spec row tap_findings |
| critical_pair | `tests/faults/critical_pair.patch`: the test cell SPACE_INSIDE of `tests/cases/critical.py`, whose two copies' junctions lie one grid step inside CRIT.a (5.995 um apart), joins the spacing deck | spec row spacing_findings |
| collinear | `tests/faults/collinear.patch`: the test cell COL_DIAGONAL of `tests/cases/critical.py`, whose three copies' junctions lie on one diagonal, joins the collinear deck | spec row collinear_findings |
| parallel_nets | `tests/faults/parallel_nets.patch`: the separation deck reads a copy of the final DEF in which l1_0_a and l1_0_b, the first level-1 XOR2 outputs of copies a and b, gain 15 um of Metal4 side by side, 0.4 um apart edge to edge | spec row separation_findings |
| tap_untied | `tests/faults/tap_untied.patch`: TAP's recipe takes away every contact of its taps, so its ptap1 and ntap1 tie nothing | spec row supply_findings |
| rail_cut | `tests/faults/rail_cut.patch`: TAP's recipe cuts its VDD rail through beside the tap column, 0.18 um wide from x = 0.61 um, and takes away the rail contact of the far end, which is left on no net | spec row tap_cap |

Each patch rebuilds only its own cell and that cell's deck reports, or for parallel_nets the DEF copy and the separation report, without routing the block again. rail_cut names no deck, so its entry remakes TAP's GDS itself (`build = "make build/gds/TAP.gds"`) before signoff extracts the cell.

TAP and FILL have no logic. Their Liberty holds area and leakage only, and the testbench `benches/supply_cap.sp` stands in for logic and arcs. It drives VDD of each extracted cell with 1 V of AC at 1 GHz, VSS grounded, and reads the capacitance between the rails from the current (C = Im(I) / 2 pi f V) at tt and ss. The extracted cells hold only capacitors, so the figure is the same at both corners. The spec rows tap_cap and fill_cap bind it to within 1 % of a hand calculation, and `tests/test_railcap.py` holds their bounds equal to it. A short between the rails never reaches the testbench, because signoff's extraction refuses a cell whose supplies are shorted.

| cell | hand calculation | extracted and measured | bounds |
| --- | --- | --- | --- |
| TAP | 0.18784 fF | 0.18784 fF | 0.18596 to 0.18972 fF |
| FILL | 0.04516 fF | 0.04516 fF | 0.04471 to 0.04561 fF |
| TAP with rail_cut | | 0.18292 fF | fails tap_cap |

The hand calculation is `pulse_warden.layout.railcap`. It takes the rails, taps and NWell from the template, the tap columns from the recipe, and the Metal1 coefficients of the nominal style of the kit's Magic technology (extract section). Magic extracts no capacitance from Activ or NWell to the substrate, so the whole figure comes from Metal1 edges of one supply facing the other supply's metal, ntap, NWell, ptap or substrate. Magic's fringe model has four features that the calculation must follow.

- An edge carries 39.585 aF/um of fringe, spread over the distance d from the edge as (2 / pi) atan(0.02 A d), with A the area cap of the layer below (35.015 aF/um2 for substrate and NWell, 58.168 aF/um2 for diffusion) and a halo of 8 um.
- The share over a layer of the same net is taken off the substrate once for each such layer, so an edge over both the ntap and the NWell loses it twice. The underside of the VDD rail therefore gives a negative term.
- A facing Metal1 edge of the other supply cuts the fringe at its near edge, and the sidewall cap (28.735 aF/um divided by the spacing less 0.05 um) takes over.
- ptap counts as substrate in the nominal style, so VDD's fringe over it gains only the difference between the diffusion and the substrate perimeter caps (44.749 and 39.585 aF/um).

| part, in aF | FILL | TAP |
| --- | --- | --- |
| VDD rail top edge, past the NWell | 17.57 | 35.14 |
| VDD rail ends | 31.14 | 31.14 |
| VDD rail underside | -9.68 | -14.12 |
| VSS rail top edge, onto the ntap and NWell | 3.10 | 4.51 |
| sidewall between the rails | 3.03 | 4.42 |
| sides of the VDD tap column, past the NWell | | 110.23 |
| ends of the two tap columns, 0.58 um apart, with their sidewall | | 16.52 |
| total | 45.16 | 187.84 |

The calculation gives the extracted figure of TAP, of FILL and of solid test cells of 1 to 6 sites, with and without a tap column pair, to within 0.01 %. The tap column dominates TAP, so a cut in its rail moves the figure by only a few percent, and the bounds are set tight for that reason. A cut through the middle of TAP's rail would cross the tap column, which joins both halves, and the VDD label, so rail_cut cuts beside the column.

## Use

Both commands do all the set-up on a fresh machine of this kind (Magic, ngspice, netgen, KLayout, signoff and the kit come with the machine; `scripts/setup.sh` checks them and installs the rest).

| job | command |
| --- | --- |
| build hlib and print the sign-off summary | `bash scripts/setup.sh && make signoff` |
| run the tests | `bash scripts/setup.sh && make test` |

`make test` prints the pending list, runs the unit tests and then `signoff run signoff/hlib.toml`, whole, and fails when signoff fails. CI runs `.ci/run`, which calls the same set-up and `make test` and prints the time of each step.

| make target | what it does |
| --- | --- |
| `cells` | `build/gds/CELL.gds` from each recipe |
| `extract` | `signoff extract`, into `build/extracted/` |
| `lib` | the characterisation, into `build/char/`, and the Liberty of each corner, into `build/lib/` |
| `views` | `build/lef/`, `build/lib/` and `build/verilog/` |
| `update-views` | copies the built views over the committed `lef/`, `lib/` and `verilog/` |
| `docs` | the datasheets into `build/datasheets/` and the kit comparison into `build/reports/` |
| `update-docs` | copies them over `doc/datasheets/` and `doc/reports/kit_compare.md` |
| `decks` | every deck on every cell, and the spacing, collinear and separation decks on the routed block, into `build/reports/` |
| `kit-report` | the decks on the kit's standard and IO cells, into `build/reports/kit/` |
| `update-kit-report` | copies the kit reports over `doc/reports/sg13g2_stdcell.txt` and `doc/reports/sg13g2_io.txt` |
| `bench-decks` | times the rings and taps decks against the kit's DRC on the kit's cells placed flat, into `build/bench/` (`BENCH_GAP` sets the space between the cells, 5 um by default) |
| `signoff` | the whole sign-off run |
| `block` | the platform, the region check, the flow on tmr_xor and the net-list check, into `build/block/tmr_xor/`, and the separation deck |
| `qcrit` | the critical-charge study at tt and ss on hlib's and the kit's extracted cells, into `build/reports/qcrit.md`, which it prints |
| `update-qcrit` | copies the study's report over `doc/reports/qcrit.md` |
| `rule-study` | the rule study's figures (threshold LET of every cell, TAP.a and CRIT.a derived, the template's tap distance), into `build/reports/rule_study.md` |
| `update-rule-study` | copies them over `doc/reports/rule_study.md` |

After a change to a cell, run `make update-views`, then `make update-docs`, and commit the views and documents, because signoff's rebuilt check holds them equal to the ones just built.

## Build times

These are the step times that `.ci/run` printed on a clean clone of 446fd7d on 2026-12-24, held to two cores of the development machine with `taskset -c 0,1` while nothing else ran on it (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, exit 0 in 1528 s). The characterisation of the twelve cells took 427 s on two processes. The same step took 835 s in the clean-clone run of 02d99be and 605 s in that of 398abee, on earlier days, so its time varies between machines and days by up to a factor of two. The critical-charge study runs 524 searches and 8 hold runs over the two corners, and signoff's qcrit bench runs the same again at each corner inside the test step. The collinear search measures 81 of tmr_xor's 518483 triples (see Timing of the collinear search). The flow on tmr_xor runs nearly all of its steps on one core and took 53 s.

| step | two cores |
| --- | --- |
| setup | 5 s |
| cells | 6 s |
| extract | 12 s |
| characterisation (two corners) | 432 s |
| views | 7 s |
| block (platform, region check, flow, net-list check, separation deck) | 56 s |
| decks (hlib, twelve kit LVS runs for the cells and one for the block, and the block's spacing and collinear decks) | 48 s |
| kit (the decks on the kit's 84 standard cells and 45 IO cells, no LVS) | 16 s |
| qcrit (the study at tt and ss on hlib's ten cells with logic and the kit's eight) | 274 s |
| docs | 4 s |
| test (965 unit tests and the whole signoff run, eight faults) | 667 s |
| total | 1528 s |

The run is inside the 56 minutes of the plan's budget for release 1, and every step is inside its row. Of the test step, the unit tests took 281 s and the signoff run with its make prerequisites the other 386 s, inside the 18 minutes of its row.

The kit LVS of the routed block, which the decks step prints, took 10.4 s.
