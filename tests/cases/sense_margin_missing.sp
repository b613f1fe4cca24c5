Sense margin search on a latch of known behaviour (missing)
.param vdd = 1.8 vs0 = {vdd} vs1 = {vdd} off0 = 0.017 off1 = -0.033 dead = 0 flip = 1 tend1 = 0
.include tests/cases/sense_margin_model.inc
.end
