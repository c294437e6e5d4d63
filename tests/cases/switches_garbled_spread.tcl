# Test input override: a spread that is not a number
dict set switches s2 node {level vcmi spread O.25}
