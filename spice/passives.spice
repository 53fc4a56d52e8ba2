* Aqunel lumped passives: inductors and lines with Q = 7 at the band centre f0

* Inductor with a fixed series loss, R = w0 L / q at f0
.subckt ind_q7 a b l=100p q=7 f0=24e9
l1 a mid {l}
r1 mid b {2*3.14159265358979*f0*l/q}
.ends ind_q7

* Transmission line as eight LC sections, v = c/2 (effective permittivity 4).
* q is raised only to make a line lossless for comparison runs.
.subckt line_q7 a b vss z0=50 len=100u q=7 f0=24e9
.param vel=1.49896229e8
.param lsec={z0*len/(8*vel)}
.param csec={len/(8*z0*vel)}
xs1 a n1 ind_q7 l={lsec} q={q} f0={f0}
c1 n1 vss {csec}
xs2 n1 n2 ind_q7 l={lsec} q={q} f0={f0}
c2 n2 vss {csec}
xs3 n2 n3 ind_q7 l={lsec} q={q} f0={f0}
c3 n3 vss {csec}
xs4 n3 n4 ind_q7 l={lsec} q={q} f0={f0}
c4 n4 vss {csec}
xs5 n4 n5 ind_q7 l={lsec} q={q} f0={f0}
c5 n5 vss {csec}
xs6 n5 n6 ind_q7 l={lsec} q={q} f0={f0}
c6 n6 vss {csec}
xs7 n6 n7 ind_q7 l={lsec} q={q} f0={f0}
c7 n7 vss {csec}
xs8 n7 b ind_q7 l={lsec} q={q} f0={f0}
c8 b vss {csec}
.ends line_q7
