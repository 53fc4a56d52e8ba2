* 6.02 dB pad on the p side, 12.04 dB pad on the n side
xpad_p in_p out_p tpad k=2
xpad_n in_n out_n tpad k=4
