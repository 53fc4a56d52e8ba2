* Differential noise run with noiseless source and load resistors
.include tpad.inc
.include dut.inc

vsrc src_p src_n dc 0 ac 1
rsrc_p src_p in_p 50 noisy=0
rsrc_n src_n in_n 50 noisy=0
rload_p out_p 0 50 noisy=0
rload_n out_n 0 50 noisy=0

* 16.85 C is T0 = 290 K, so a passive pad's NF equals its loss
.options temp=16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p,out_n) vsrc lin 3 23G 25G
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
