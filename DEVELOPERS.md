# Working on pulse-warden

## Drawing a cell

A cell is a folder under `cells/` with its CDL, its recipe, its side file and its Verilog model. The recipe `layout.py` is plain Python that sets module-level names, which `pulse_warden.layout.recipe` reads and checks before anything is drawn.

| name | content |
| --- | --- |
| `SITES` | width in 0.48 um sites (required) |
| `DEVICES` | `Mos(name, kind, x, w, nf, pad, side, y, gap)`: x is the centre of the first gate, w the width of one finger, pad the x of the gate contact |
| `BARS` | `PolyBar(devices)`: joins the gates of several devices on the side of their gate contacts, one of which has a pad |
| `STRAPS` | `Strap(device, column, rail)`: Metal1 from a contact column to VDD or VSS |
| `WIRES` | `Wire(net, width, points)`: Manhattan Metal1 paths |
| `JUMPERS` | `Jumper(net, x1, x2)`: GatPoly between the inner ring sides, so that one net can pass under others |
| `PINS` | `Pin(net, x, y1, y2, width)`: Metal1 pins, centred on multiples of 0.48 um |
| `TAPS`, `SOLID` | contact columns in a solid tap, for TAP |

Contact columns lie 0.255 um either side of a gate and gates of one strip 0.51 um apart, so two devices of equal width placed 0.51 um apart share a column. The net names in `WIRES` are for the reader; LVS is what proves the wiring.

The builder refuses a device or gate contact that would reach its tap ring (pSD.c, pSD.d, pSD.i, pSD.j, Gat.d), with the rule's limit in the message. Everything else is left to the kit's DRC, which signoff runs on every cell.

After a change, run `make update-views` and commit `lef/` and `verilog/` with the sources, then `make test`.

## Open items

`signoff/pending` is the single list of what is not met. A row keyed `hlib:CHECK` or `hlib:CHECK:ITEM` covers a signoff item that fails today, and must go once nothing fails under it. A row keyed `plan:...` is the project's own and names a part of the plan that is not built yet.
