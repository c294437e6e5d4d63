# Test input override: a settling row no tail current can meet
set settle {max_ns 3 margin 0.2 step_vdd 0.341 error 1e-3 tail_floor 0.9}
