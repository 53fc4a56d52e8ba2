* Two equal 12.04 dB pads
xpad_p in_p out_p tpad k=4
xpad_n in_n out_n tpad k=4
