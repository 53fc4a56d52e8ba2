* A stand-in for the two top levels of benches/: each half is a series L-C resonant at its band
* centre ahead of a 6.02 dB pad, so only a run at the band of the instance sees the pad alone.
.subckt resonant in_p in_n out_p out_n f0=24e9
lres_p in_p mid_p 1n
cres_p mid_p pad_p {1/(4*3.14159265358979*3.14159265358979*f0*f0*1e-9)}
xpad_p pad_p out_p tpad k=2
lres_n in_n mid_n 1n
cres_n mid_n pad_n {1/(4*3.14159265358979*3.14159265358979*f0*f0*1e-9)}
xpad_n pad_n out_n tpad k=2
.ends

.subckt resonant24 in_p in_n out_p out_n
xres in_p in_n out_p out_n resonant f0=24e9
.ends

.subckt resonant17 in_p in_n out_p out_n
xres in_p in_n out_p out_n resonant f0=17e9
.ends
