# A small locked part for the rows generator's test
[[spec]]
name = "settle"
figure = "step.err_mv"
max = 1.0
unit = "mV"
cell = "blk"

[[spec]]
name = "margin"
figure = "loopgain.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_snr"
figure = "model.sndr_db"
min = 78
unit = "dB"
samples = 3

[[spec]]
name = "model_snr_high"
figure = "model.sndr_db"
min = 86
unit = "dB"
samples = 3
stretch = true
