kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "startup_time"
figure = "startup.startup_ns"
max = 150

[[spec]]
name = "startup_quadrature"
figure = "startup.q_lag_start_deg"
min = 85
max = 95

[[spec]]
name = "coverage_low"
figure = "tuning.low_ghz"
max = 2.40

[[spec]]
name = "coverage_high"
figure = "tuning.high_ghz"
min = 2.80
