# Test input override: a spread just below zero
set input_common_mode {spread -0.001}
