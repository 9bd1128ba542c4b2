# Rows for tests/side_by_side.test; a comment that names [[spec]] opens nothing.
kind = "analog"

[[corner]]
name = "tt"

[[spec]]
name = "gain"
figure = "tone.gain_db"
min = -0.25
max = 0.25

[[spec]]
name = "thd"
figure = "tone.thd_db"
max = -60

[[bench]]
name = "tone"
