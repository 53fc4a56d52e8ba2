* Two equal 6.02 dB pads, in_p to out_p and in_n to out_n
xpad_p in_p out_p tpad k=2
xpad_n in_n out_n tpad k=2
