standby leakage of one bitcell
* setup.spice and probes.spice are written into the run folder by run.py: the corner's model section,
* temperature, gmin, well levels, stored state, the cell netlist with its instance xbit, and the device probes
.include setup.spice

* row in standby
vdd VDD 0 {vdd}
vss VSS 0 0
vnw NW 0 {vnw}
vpw PW 0 {vpw}
vwl WL 0 0
vbl BL 0 {vdd}
vblb BLB 0 {vdd}

.control
op
print v(q) v(qb)
print i(vdd) i(vss) i(vnw) i(vpw) i(vwl) i(vbl) i(vblb)
.endc

.include probes.spice
.end
