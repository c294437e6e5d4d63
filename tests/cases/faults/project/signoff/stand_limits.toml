# corners and a locked row for tests/integrator_faults.test
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "spread"
figure = "stand.spread"
max = 10
unit = "%"
at = {temp = [27, 125], vdd = [3.0, 5.5]}
samples = 30
