Known butterfly: Q side trips at 0.6 V, QB side at 1.0 V, smaller lobe 600 mV
.param vdd = 1.8 m1 = 0.6 m2 = 1.0 gain = 2000
.csparam vsupply = {vdd}
bq q 0 v = {vdd}/2*(1 - tanh({gain}*(v(qbin) - {m1})))
bqb qb 0 v = {vdd}/2*(1 - tanh({gain}*(v(qin) - {m2})))
.include benches/snm_measure.inc
.end
