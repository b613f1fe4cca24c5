Known butterfly: two steep inverters at mid-supply, lobes of 900 mV
.param vdd = 1.8 m1 = 0.9 m2 = 0.9 gain = 2000
.csparam vsupply = {vdd}
bq q 0 v = {vdd}/2*(1 - tanh({gain}*(v(qbin) - {m1})))
bqb qb 0 v = {vdd}/2*(1 - tanh({gain}*(v(qin) - {m2})))
.include benches/snm_measure.inc
.end
