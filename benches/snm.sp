Fenmark read SNM of the bitcell, word line high, both bitlines at VDD
.include build/netlist/bitcell_snm.spice
.csparam vsupply = {vdd}

* READ BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd vss q qb qin qbin bitcell_snm

.include benches/snm_measure.inc
.end
