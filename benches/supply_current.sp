* supply current of TAP and FILL

* SUPPLY AND SENSE SOURCES
vdd vdd 0 {vdd}
vtap vdd tap_vdd 0
vfill vdd fill_vdd 0

* CELLS
xtap tap_vdd 0 TAP
xfill fill_vdd 0 FILL

.control
op
let tap_supply_na = i(vtap) * 1e9
let fill_supply_na = i(vfill) * 1e9
print tap_supply_na fill_supply_na
.endc

.end
