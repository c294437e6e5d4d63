# hand sizes until gomtra/gomtra.tcl sizes the switches from design/integrator.tcl
set unit {w 5 l 0.5}
set switches {
    s1 {n 2 p 0}
    s2 {n 2 p 0}
    s3 {n 2 p 2}
    s4 {n 0 p 3}
    s5 {n 0 p 3}
    s6 {n 0 p 2}
    s7 {n 1 p 0}
    c1 {n 0 p 1}
    c2 {n 0 p 1}
    c3 {n 1 p 1}
    c4 {n 0 p 1}
}
set drivers {
    ph1 {n 2 p 4}
    ph2 {n 2 p 4}
    selp {n 1 p 2}
    seln {n 1 p 2}
}
set capacitors {unit 2.5e-13 side 11.03 cs 1 cd 1 ci 5 decouple 8}
set cmfb {unit 2.5e-14 side 3.39 cc 4 cr 1}
