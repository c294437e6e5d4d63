# Test input override: c1's own share with a comma for a point
dict set switches c1 share 0,1
