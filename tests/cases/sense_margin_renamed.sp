Sense margin search on a comparator of known behaviour (renamed)
.param m0 = 0 m1 = 0 vdd = 1.8 offset0 = 0.03 offset1 = 0.055 decided = 1 pulses = 2 stop = 10n
* The high bitline is BLBAR, so the search finds no BLB.
* BITLINES AND SAE
* The cell takes 900 mV off the low side in the first read and 700 mV in the second, and the
* copy m times as much off the high side.
vbl bl 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - 0.9} 5n {vdd - 0.9} 5.5n {vdd} 6n {vdd} 6.5n {vdd - 0.7*m1})
vblb blbar 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - 0.9*m0} 5n {vdd - 0.9*m0} 5.5n {vdd} 6n {vdd} 6.5n {vdd - 0.7})
vsae sae 0 pwl(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 7n 0 7.1n {vdd*(pulses - 1)} 9.5n {vdd*(pulses - 1)} 9.6n 0)
rbl bl 0 1k
rblb blbar 0 1k
rsae sae 0 1k

* COMPARATOR
* The sense nodes follow a third of each bitline's fall until 0.3 ns after SAE rises, then hold
* the decision: SAT falls when BLB - BL exceeds the offset of that read. An undecided comparator
* stays near mid-supply.
.func offset() {time < 5.5n ? offset0 : offset1}
.func window() {(time > 2.35n && time < 5n) || (time > 7.35n && time < 10n)}
.func low() {v(blbar) - v(bl) > offset()}
bsat sat 0 v = window() ? ({decided} ? (low() ? 0 : {vdd}) : (low() ? 0.85 : 0.95)) : {vdd} - ({vdd} - v(bl))/3
bsac sac 0 v = window() ? ({decided} ? (low() ? {vdd} : 0) : (low() ? 0.95 : 0.85)) : {vdd} - ({vdd} - v(blbar))/3
.control
.include tests/cases/sense_margin_figures.inc
.endc
.end
