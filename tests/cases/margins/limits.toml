[[spec]]
name = "band_high_edge"
figure = "ring.f_high_ghz"
min = 4.0
unit = "GHz"
about = "highest frequency of the fastest band over the control window (schematic)"

[[spec]]
name = "crossover"
figure = "model.crossover_mhz"
min = 7.5
max = 12.5
unit = "MHz"
about = "open-loop crossover, calibrated mode (model)"

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 50
unit = "deg"
about = "phase margin, calibrated mode (model)"

[[spec]]
name = "fallback_margin"
figure = "model.fallback_margin_deg"
min = 40
unit = "deg"
about = "phase margin in fallback mode with the default pump code (model)"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 5.0
unit = "ps"
about = "integrated jitter (model)"
