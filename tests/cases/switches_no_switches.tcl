# Test input override: no switch list
unset switches
