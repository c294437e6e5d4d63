# Test input override: a device the switch tables do not hold
set devices {n nfet_nokit p pfet_g5v0d10v5}
