* supply capacitance of TAP and FILL

* SUPPLY AND SENSE SOURCES
vdd vdd 0 dc {vdd} ac 1
vtap vdd tap_vdd 0
vfill vdd fill_vdd 0

* CELLS
xtap tap_vdd 0 TAP
xfill fill_vdd 0 FILL

.control
ac lin 1 1e9 1e9
let tap_cap_ff = imag(i(vtap)) / (2 * pi * 1e9) * 1e15
let fill_cap_ff = imag(i(vfill)) / (2 * pi * 1e9) * 1e15
print tap_cap_ff fill_cap_ff
.endc

.end
