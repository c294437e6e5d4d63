# Telescopic cascode OTA, sized by hand from the budgets (doc/ota_hand_calc.md)

# devices: width and length of one unit in um, m units in parallel
set sizes {
    pair   {type n w 15 l 1 m 4}
    ncas   {type n w 10 l 1 m 4}
    pcas   {type p w 30 l 1 m 4}
    load   {type p w 30 l 1 m 4}
    tail   {type n w 18 l 2 m 6}
    mirror {type n w 18 l 2 m 1}
}

# operating targets that the bias must give: currents in A, node voltages in V
set targets {
    ibias  25e-6
    itail  150e-6
    vtail  0.45
    vpair  0.85
    vload  0.42
    vcmo_3v0 1.75
    vcmo_slope 0.5
}
