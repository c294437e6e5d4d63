# Test input override: a reset switch that goes to vcmo, not vcmi
dict set switches s2 node {level summing reset s4}
