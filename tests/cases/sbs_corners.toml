# Rows for tests/side_by_side.test: one judged at tt alone, and a count whose limit is 0.
kind = "analog"

[[spec]]
name = "function_tt"
figure = "function.selectivity_db"
min = 14
corners = ["tt"]

[[spec]]
name = "left_out"
figure = "loop_states.left_out"
max = 0
corners = ["tt", "ss_cold"]
