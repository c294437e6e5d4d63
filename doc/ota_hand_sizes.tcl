# The OTA's hand sizes before the sizer, in the sizer's format: one finger
# of w um per unit, as cells/ota.spice drew them then
set sizes {
    pair   {type n w 15 l 1 nf 1 m 4}
    ncas   {type n w 10 l 1 nf 1 m 4}
    pcas   {type p w 30 l 1 nf 1 m 4}
    load   {type p w 30 l 1 nf 1 m 4}
    tail   {type n w 18 l 2 nf 1 m 6}
    mirror {type n w 18 l 2 nf 1 m 1}
}
set targets {
    ibias 25e-6 itail 150e-6 vtail 0.45 vpair 0.85 vload 0.42 vcmo_3v0 1.75 vcmo_slope 0.5
}
