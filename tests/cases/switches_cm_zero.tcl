# Test input override: an input common mode of one point
set input_common_mode {spread 0}
