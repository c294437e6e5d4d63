# Test input override: wiring of the output with one number where two belong
set wiring {cascode_source {2.6e-15 1.97e-15} pair_gate_drain {0 0.86e-15} input {0 3.18e-15} output {1.6e-15}}
