# Test input override: s2 sized over vcmi +/- 0.25 V without the ph2e driver,
# where an NMOS alone cannot meet the rule
dict set switches s2 node {level vcmi spread 0.25}
dict set drivers phases {ph1 ph2 selp seln}
