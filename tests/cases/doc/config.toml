include = "tests/cases/doc/limits.toml"

[[spec]]
name = "margin_low_supply"
figure = "cspa.pm_deg"
min = 45
unit = "deg"
at = {vdd = 1.08}
corners = ["fast"]
reason = "fast transistors at the low supply"
about = "Margin at 1.08 V"

[[spec]]
name = "offset"
figure = "baseline.baseline_mv"
max = 5
unit = "mV"
samples = 3
statistic = "sigma"
about = "Offset sigma"

[[spec]]
name = "hits"
figure = "channel.hits"
min = 4
max = 4
about = "Hits of 4"
