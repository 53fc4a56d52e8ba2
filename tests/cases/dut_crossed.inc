* 6.02 dB pads with the outputs swapped: in_p to out_n, in_n to out_p
xpad_p in_p out_n tpad k=2
xpad_n in_n out_p tpad k=2
