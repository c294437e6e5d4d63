# Test input override: a spread with a letter O for a zero
set input_common_mode {spread O.3}
