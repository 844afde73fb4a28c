# Results table case

include = "tests/cases/results/results.limits.toml"

[[spec]]
name = "wake_t90"
figure = "powerdown.wake_t90_us"
about = "Time for every output to reach 90% of its final value after pd falls"
unit = "us"
max = 20
at = { vdd = [2.7, 5.5] }

[[spec]]
name = "wake_bg_level"
figure = "powerdown.wake_bg_level"
about = "Least output while bias-good is high through both wake-ups"
min = 0.8
at = { vdd = [2.7, 5.5] }

[[spec]]
name = "range_compliance"
figure = "compliance.error_pct"
about = "Every output at range 11 with its node held at 2.2 V, 2.7 V"
unit = "%"
max = 1
corners = ["slow_cold"]
at = { vdd = 2.7 }

[[spec]]
name = "biasgood_hot_mismatch"
figure = "startup.bg_level"
about = "Least output while bias-good is high at fast_hot, over mismatch samples"
min = 0.8
samples = 3
corners = ["fast_hot"]
at = { vdd = 2.7 }
