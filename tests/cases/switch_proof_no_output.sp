* switch proof test deck: an operating point that prints nothing
Vnode a 0 1.5
Vacross b a 0.025
R1 b a 1k
.control
op
.endc
.end
