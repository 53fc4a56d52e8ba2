* Differential noise at the band centre through the band's resonant stand-in, noiseless source and load.
* The band is a parameter as in benches/: 24 by default, and a later .param band=17 picks the 17 GHz
* instance and grid.
.include tpad.inc
.include resonant.inc

.param band=24
.csparam band={band}

vsrc src_p src_n dc 0 ac 1
rsrc_p src_p in_p 50 noisy=0
rsrc_n src_n in_n 50 noisy=0
rsrc_dc src_n 0 1g noisy=0
rload_p out_p 0 50 noisy=0
rload_n out_n 0 50 noisy=0

.if (band != 17)
xdut in_p in_n out_p out_n resonant24
.else
xdut in_p in_n out_p out_n resonant17
.endif

* 16.85 C is T0 = 290 K, so a passive pad's NF equals its loss
.options temp=16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the centre +-1 GHz in 250 MHz steps, so no other band's centre is on the grid
let fstart = (band-1)*1e9
let fstop = (band+1)*1e9
noise v(out_p,out_n) vsrc lin 9 $&fstart $&fstop
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
