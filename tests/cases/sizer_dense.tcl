# Test input override: a bias current far above what the tables reach
set ibias 1.0
