kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.0
temp    = 27
params  = {vddd = 1.2}

[[spec]]
name   = "transfer"
figure = "transfer.error_db"
max    = 1.0
unit   = "dB"
about  = "Largest deviation from the RMS law"

[[spec]]
name   = "flatness"
figure = "flatness.error_db"
min    = -1.0
max    = 1.0
unit   = "dB"
about  = "1 GHz against 100 MHz"

[[spec]]
name    = "trim_gain"
figure  = "trim.gain_error_db"
min     = -0.5
max     = 0.5
unit    = "dB"
samples = 10
about   = "Gain after trim"

[[spec]]
name   = "model"
figure = "model.agreement_db"
max    = 0.2
unit   = "dB"
about  = "Model against transistors"

[[spec]]
name   = "stability"
figure = "stability.phase_margin_deg"
min    = 45
unit   = "deg"
about  = "Least phase margin"

[[spec]]
name    = "range17"
figure  = "transfer.error17_db"
max     = 1.0
unit    = "dB"
stretch = true
about   = "17 dB range"
