# Test input override: c1's own share above the whole row
dict set switches c1 share 1.5
