Sense margin search on a latch of known behaviour (slow)
.param vdd = 1.8 vs0 = {vdd} vs1 = {vdd} off0 = 0.017 off1 = -0.033 dead = 0.05 flip = 1 tend1 = 6n
.include tests/cases/sense_margin_model.inc
.end
