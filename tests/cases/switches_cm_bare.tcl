# Test input override: the spread without its key
set input_common_mode 0.3
