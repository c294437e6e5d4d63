# Test input override: the gain row is left out
unset gain
