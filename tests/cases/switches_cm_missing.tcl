# Test input override: no input common-mode range
unset input_common_mode
