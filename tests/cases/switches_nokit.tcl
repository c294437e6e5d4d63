# Test input override: a kit that is not on this machine
set kit nokit
