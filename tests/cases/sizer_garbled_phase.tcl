# Test input override: a phase margin that is not a number
set phase_margin {min_deg 6O margin_deg 5}
