# Test input: the corners and rows that the datasheet test configuration includes.
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.71
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.89
temp    = -40
res     = "low"
cap     = "low"

[[spec]]
name   = "output_low"
figure = "vco.f_low_ghz"
max    = 3.12
unit   = "GHz"
about  = "Lowest frequency (test)"

[[spec]]
name   = "output_high"
figure = "vco.f_high_ghz"
min    = 3.28
unit   = "GHz"
about  = "Highest frequency (test)"

[[spec]]
name   = "bandwidth"
figure = "model.bandwidth_mhz"
min    = 1.6
max    = 2.4
unit   = "MHz"
about  = "Unity-gain frequency (test)"

[[spec]]
name    = "lock_typical"
figure  = "model.lock_ok"
min     = 1
corners = ["tt"]
about   = "Lock (test)"

[[spec]]
name   = "lock_corners"
figure = "model.lock_ok"
min    = 1
about  = "Lock (test)"

[[spec]]
name   = "jitter"
figure = "noise.jitter_rms_ps"
max    = 1.5
unit   = "ps"
about  = "Integrated jitter (test)"

[[spec]]
name    = "jitter_stretch"
figure  = "noise.jitter_rms_ps"
max     = 1.2
unit    = "ps"
stretch = true
about   = "Integrated jitter, stretch goal (test)"
