# Test input override: a node level that does not exist
dict set switches s1 node {level vcmx}
