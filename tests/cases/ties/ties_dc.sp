* TIEHI and TIELO: operating point, and return from the wrong rail
.include header.spice
.include TIEHI.spice
.include TIELO.spice

vdd vdd 0 {vdd}
vss vss 0 0

* FREE CELLS
xhi_free hi_free vdd vss TIEHI
xlo_free lo_free vdd vss TIELO

* FORCED CELLS
* Each switch holds its output on the wrong rail at the operating point and opens at 1 ns.
vforce force 0 pwl(0 1 1n 1 1.01n 0)
shi hi_forced vss force 0 forcesw
slo lo_forced vdd force 0 forcesw
.model forcesw sw vt=0.5 vh=0 ron=1 roff=1e12
xhi_forced hi_forced vdd vss TIEHI
xlo_forced lo_forced vdd vss TIELO

.control
op
print v(hi_free) v(lo_free) v(hi_forced) v(lo_forced)
tran 1p 6n
meas tran hi_held find v(hi_forced) at=0.9n
meas tran lo_held find v(lo_forced) at=0.9n
meas tran hi_back find v(hi_forced) at=6n
meas tran lo_back find v(lo_forced) at=6n
meas tran hi_free_end find v(hi_free) at=6n
meas tran lo_free_end find v(lo_free) at=6n
quit
.endc
.end
