[[spec]]
name = "detect"
min = 10
max = 10

[[spec]]
name = "threshold"
min = 4.0
max = 6.0

[[spec]]
name = "threshold_mismatch"
min = 4.0
max = 6.0

[[spec]]
name = "bias_settling"
max = 5
