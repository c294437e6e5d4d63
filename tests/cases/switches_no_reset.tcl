# Test input override: a summing node without its reset switch
dict set switches s2 node {level summing}
