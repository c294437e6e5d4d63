# rows for tests/schematic_rows.test, in the form of signoff/integrator.toml
include = "signoff/sdm.toml"

[[spec]]
name = "settle"
figure = "int_settle.settle_ns"
limit = 30
unit = "ns"
about = "a row with a max"
at = {temp = [-40, 27, 125], vdd = [3.0, 5.5]}

[[spec]]
name = "lead"
figure = "int_edges.rise_lead_ns"
min = 0
unit = "ns"
at = {temp = [-40, 27, 125], vdd = [3.0, 5.5]}

[[spec]]
name = "window"
figure = "int_edges.gap_ns"
min = 2
max = 3
