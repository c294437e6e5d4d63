# Test input override: a margin that is not a number
set margins {tail 0.2 pair O.2 load 0.2 ncas 0.1 pcas 0.1}
