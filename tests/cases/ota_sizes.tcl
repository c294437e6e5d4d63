# Sizes in the sizer's format, fixed for the netlist tests
set sizes {
    pair   {type n w 5 l 1 nf 2 m 8}
    ncas   {type n w 5 l 1 nf 2 m 4}
    pcas   {type p w 5 l 1 nf 2 m 12}
    load   {type p w 5 l 1 nf 2 m 12}
    tail   {type n w 5 l 2 nf 2 m 12}
    mirror {type n w 5 l 2 nf 2 m 2}
}
set targets {
    ibias 25e-6 itail 150e-6 vtail 0.45 vpair 0.85 vload 0.42 vcmo_3v0 1.75 vcmo_slope 0.5
}
set loads {ci 24.85 cs 11.03 cd 11.03 cl 11.03}
set bench {step_vdd 0.341 drive_ratio 1.25 ibias_floor 0.9}
