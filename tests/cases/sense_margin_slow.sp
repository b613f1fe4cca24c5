Sense margin search on a comparator of known behaviour (slow)
.param m0 = 0 m1 = 0 vdd = 1.8 offset0 = 0.03 offset1 = 0.055 decided = 0 pulses = 2 stop = 10n
.include tests/cases/sense_margin_comparator.inc
.control
.include tests/cases/sense_margin_figures.inc
.endc
.end
