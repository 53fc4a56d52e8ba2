* Aqunel lumped passives: inductors and 50 ohm lines with Q = 7 at 24 GHz

* Inductor with a fixed series loss, R = w0 L / q at 24 GHz
.subckt ind_q7 a b l=100p q=7
l1 a mid {l}
r1 mid b {2*3.14159265358979*24e9*l/q}
.ends ind_q7

* Transmission line as eight LC sections, v = c/2 (effective permittivity 4).
* q is raised only to make a line lossless for comparison runs.
.subckt line_q7 a b vss z0=50 len=100u q=7
.param vel=1.49896229e8
.param lsec={z0*len/(8*vel)}
.param csec={len/(8*z0*vel)}
xs1 a n1 ind_q7 l={lsec} q={q}
c1 n1 vss {csec}
xs2 n1 n2 ind_q7 l={lsec} q={q}
c2 n2 vss {csec}
xs3 n2 n3 ind_q7 l={lsec} q={q}
c3 n3 vss {csec}
xs4 n3 n4 ind_q7 l={lsec} q={q}
c4 n4 vss {csec}
xs5 n4 n5 ind_q7 l={lsec} q={q}
c5 n5 vss {csec}
xs6 n5 n6 ind_q7 l={lsec} q={q}
c6 n6 vss {csec}
xs7 n6 n7 ind_q7 l={lsec} q={q}
c7 n7 vss {csec}
xs8 n7 b ind_q7 l={lsec} q={q}
c8 b vss {csec}
.ends line_q7
