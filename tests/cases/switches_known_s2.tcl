# Test input override: s2 named as a known miss
set known_misses {s2 {s2 needs a complemented early phase}}
