Aqunel model: stage 1 up to the stage-2 input pins, open, for its output impedance and noise

vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5 noisy=0
iref vdd iref 250u
rref vdd iref 1meg noisy=0

vsrc src_p src_n dc 0 ac 1
rsrc_p src_p in_p 50 noisy=0
rsrc_n src_n in_n 50 noisy=0
rsrc_dc src_n 0 1g noisy=0

* test current into the open output, for the output impedance
itest in2_n in2_p dc 0 ac 0

xfront in_p in_n in2_p in2_n vbias vcas vdd 0 aqunel_front
xbias iref vbias vcas vdd 0 vbias2 bias
* Without the whole LNA around it the bias finds no operating point at slow_hot,
* so it starts from the levels it settles to.
.nodeset v(vbias)=0.85 v(vcas)=1.4 v(xbias.ncopy)=1.0 v(xbias.iref2)=0.8 v(vbias2)=0.9

.control
set wr_singlescale
set wr_vecnames
noise v(in2_p,in2_n) vsrc lin 1 24G 24G
setplot noise1
wrdata front_noise.txt inoise_spectrum onoise_spectrum
setplot const
ac lin 1 24G 24G
wrdata front_open.txt v(in2_p) v(in2_n)
alter vsrc ac = 0
alter itest ac = 1
ac lin 1 24G 24G
wrdata front_zout.txt v(in2_p) v(in2_n)
.endc
.end
