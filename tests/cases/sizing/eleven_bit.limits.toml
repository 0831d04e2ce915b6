# Test case: rows for stage 1 of an 11-bit converter at 10 MS/s, for the sizer's runs of a specification
# between the 10-bit and 12-bit ones. Not a locked file.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_3v0"
process = "tt"
vdd = 3.0
temp = 27

[[corner]]
name = "tt_3v6"
process = "tt"
vdd = 3.6
temp = 27

[[corner]]
name = "ss_3v0"
process = "ss"
vdd = 3.0
temp = 85

[[corner]]
name = "ss_3v6"
process = "ss"
vdd = 3.6
temp = 85

[[corner]]
name = "ff_3v0"
process = "ff"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_3v6"
process = "ff"
vdd = 3.6
temp = -40

[[spec]]
name = "dc_gain"
figure = "ota_dc.dc_gain_db"
min = 78.27
unit = "dB"
cell = "ota"
about = "least incremental DC gain over the full-scale output range, 20*log10(2*2^12)"

[[spec]]
name = "phase_margin"
figure = "mdac_loop.phase_margin_deg"
min = 60
unit = "deg"
cell = "mdac"
about = "MDAC loop in the amplification phase, probe at the OTA input"

[[spec]]
name = "residue_error"
figure = "mdac_residue.residue_error_lsb"
max = 0.5
unit = "LSB"
cell = "mdac"
about = "worst error at the end of amplification, 10 MS/s, referred to the stage input, 1 LSB = 2 V / 2048"

[[spec]]
name = "input_noise"
figure = "mdac_noise.input_noise_uv"
max = 100
unit = "uV rms"
cell = "mdac"
about = "input-referred sampled noise, differential"

[[spec]]
name = "offset"
figure = "ota_offset.offset_mv"
max = 6
unit = "mV"
cell = "ota"
samples = 40
statistic = "3sigma"
about = "OTA input-referred offset"

[[spec]]
name = "supply_current"
figure = "mdac_residue.supply_ma"
max = 2.5
unit = "mA"
cell = "mdac"
about = "average over a clock period, boosters, CMFB and bias reference included"

[[spec]]
name = "gain_error"
figure = "mdac_gain.gain_error_pct"
max = 0.05
unit = "%"
cell = "mdac"
samples = 40
statistic = "3sigma"
stretch = true
about = "interstage gain error"

[[spec]]
name = "area"
figure = "mdac.area_um2"
max = 150000
unit = "um2"
cell = "mdac"
stretch = true
