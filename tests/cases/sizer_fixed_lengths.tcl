# Test input overrides: one length per device, at most 24 units
set lengths {pair {1} ncas {0.8} pcas {1} load {2} tail {2}}
set layout {finger 5 fingers 2 pair_group 4 most 24}
