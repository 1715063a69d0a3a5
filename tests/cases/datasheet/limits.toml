# rows of a made-up configuration for the datasheet table test
[[spec]]
name   = "settling"
figure = "settle.error_pct"
max    = 0.1
unit   = "%"

[[spec]]
name   = "gain_error"
figure = "gain.error_pct"
min    = -0.3
max    = 0.3
unit   = "%"
