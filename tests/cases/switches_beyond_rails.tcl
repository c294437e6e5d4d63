# Test input override: a node range past the supply
dict set switches s2 node {level vcmi spread 2.0}
