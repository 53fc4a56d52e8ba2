v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode base feed and decoupling} -1400 -350 0 0 0.3 0.3 {}
T {interstage DC block, 0.6 pF
Top plate on the base, bottom plate on the input side.} -1400 200 0 0 0.3 0.3 {}
T {emitter degeneration, 70 ohm
Sets the gain near 20 dB at typical. Its DC drop is
matched by the 7x replica on the second bias leg.} -150 300 0 0 0.3 0.3 {}
T {base feed 7.1 k, scaled to 7 emitters} -1400 260 0 0 0.3 0.3 {}
T {Q3 input pair, Nx=7 at 2.1 mA
0.3 mA per emitter, set by its own bias leg
Q4 cascode} -150 210 0 0 0.3 0.3 {}
T {output series C, 97 fF
With Lload2 it forms the L-match that raises
50 ohm to about 150 ohm at the collector.} -330 -450 0 0 0.3 0.3 {}
T {vdd decoupling, 4 x 1.35 pF} -350 720 0 0 0.3 0.3 {}
N -180 -120 -180 -90 {lab=col_p}
N -180 -60 -110 -60 {lab=vss}
N -180 130 -180 160 {lab=ee_p}
N -180 100 -110 100 {lab=vss}
N -180 -30 -180 70 {lab=mid_p}
N -440 -210 -440 -190 {lab=cas_p}
N -440 -130 -440 -110 {lab=dcp}
N -440 70 -440 90 {lab=in_p}
N -440 150 -440 170 {lab=base_p}
N -700 -300 -700 -280 {lab=vcas}
N -700 -220 -700 -200 {lab=cas_p}
N -700 -140 -700 -120 {lab=dcp}
N -700 -60 -700 -40 {lab=vss}
N -700 70 -700 90 {lab=vbias}
N -700 150 -700 170 {lab=base_p}
N -180 -340 -180 -320 {lab=col_p}
N -180 -260 -180 -240 {lab=out_p}
N 180 -120 180 -90 {lab=col_n}
N 110 -60 180 -60 {lab=vss}
N 180 130 180 160 {lab=ee_n}
N 110 100 180 100 {lab=vss}
N 180 -30 180 70 {lab=mid_n}
N 440 -210 440 -190 {lab=cas_n}
N 440 -130 440 -110 {lab=dcn}
N 440 70 440 90 {lab=in_n}
N 440 150 440 170 {lab=base_n}
N 700 -300 700 -280 {lab=vcas}
N 700 -220 700 -200 {lab=cas_n}
N 700 -140 700 -120 {lab=dcn}
N 700 -60 700 -40 {lab=vss}
N 700 70 700 90 {lab=vbias}
N 700 150 700 170 {lab=base_n}
N 180 -340 180 -320 {lab=col_n}
N 180 -260 180 -240 {lab=out_n}
N -330 570 -330 590 {lab=vdd}
N -330 650 -330 670 {lab=vss}
N -110 570 -110 590 {lab=vdd}
N -110 650 -110 670 {lab=vss}
N 110 570 110 590 {lab=vdd}
N 110 650 110 670 {lab=vss}
N 330 570 330 590 {lab=vdd}
N 330 650 330 670 {lab=vss}
C {iopin.sym} -1560 -420 0 0 {name=p1 lab=in_p}
C {iopin.sym} -1560 -390 0 0 {name=p2 lab=in_n}
C {iopin.sym} -1560 -360 0 0 {name=p3 lab=emit_p}
C {iopin.sym} -1560 -330 0 0 {name=p4 lab=emit_n}
C {iopin.sym} -1560 -300 0 0 {name=p5 lab=col_p}
C {iopin.sym} -1560 -270 0 0 {name=p6 lab=col_n}
C {iopin.sym} -1560 -240 0 0 {name=p7 lab=out_p}
C {iopin.sym} -1560 -210 0 0 {name=p8 lab=out_n}
C {iopin.sym} -1560 -180 0 0 {name=p9 lab=vbias}
C {iopin.sym} -1560 -150 0 0 {name=p10 lab=vcas}
C {iopin.sym} -1560 -120 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1560 -90 0 0 {name=p12 lab=vss}
C {sg13g2_pr/npn13G2.sym} -200 -60 0 0 {name=Q4P model=npn13G2 spiceprefix=X Nx=7}
C {sg13g2_pr/npn13G2.sym} -200 100 0 0 {name=Q3P model=npn13G2 spiceprefix=X Nx=7}
C {sg13g2_pr/cap_cmim.sym} -440 -160 0 0 {name=CCP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -440 120 2 0 {name=CBP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -700 -250 0 1 {name=RCP w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -700 -90 0 1 {name=RDP w=60e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -700 120 0 1 {name=RFP w=0.5e-6 l=13.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -180 -290 0 0 {name=COP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 200 -60 0 1 {name=Q4N model=npn13G2 spiceprefix=X Nx=7}
C {sg13g2_pr/npn13G2.sym} 200 100 0 1 {name=Q3N model=npn13G2 spiceprefix=X Nx=7}
C {sg13g2_pr/cap_cmim.sym} 440 -160 0 1 {name=CCN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 120 2 1 {name=CBN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 -250 0 0 {name=RCN w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -90 0 0 {name=RDN w=60e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 120 0 0 {name=RFN w=0.5e-6 l=13.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 180 -290 0 1 {name=CON model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -330 620 0 0 {name=CD1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -110 620 0 0 {name=CD2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 110 620 0 0 {name=CD3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 330 620 0 0 {name=CD4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -120 0 1 {name=l1 sig_type=std_logic lab=col_p}
C {lab_pin.sym} -220 -60 0 0 {name=l2 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} -110 -60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 100 0 0 {name=l4 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -180 160 0 1 {name=l5 sig_type=std_logic lab=ee_p}
C {lab_pin.sym} -110 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 20 0 1 {name=l7 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -440 -210 0 0 {name=l8 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} -440 -110 0 0 {name=l9 sig_type=std_logic lab=dcp}
C {lab_pin.sym} -440 70 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -440 170 0 0 {name=l11 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -700 -300 0 1 {name=l12 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -700 -200 0 1 {name=l13 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} -700 -140 0 1 {name=l14 sig_type=std_logic lab=dcp}
C {lab_pin.sym} -700 -40 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 70 0 1 {name=l16 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -700 170 0 1 {name=l17 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -180 -340 0 0 {name=l18 sig_type=std_logic lab=col_p}
C {lab_pin.sym} -180 -240 0 0 {name=l19 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 180 -120 0 0 {name=l30 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 220 -60 0 1 {name=l31 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 110 -60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l33 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 180 160 0 0 {name=l34 sig_type=std_logic lab=ee_n}
C {lab_pin.sym} 110 100 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 20 0 0 {name=l36 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 440 -210 0 1 {name=l37 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 440 -110 0 1 {name=l38 sig_type=std_logic lab=dcn}
C {lab_pin.sym} 440 70 0 1 {name=l39 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 440 170 0 1 {name=l40 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 700 -300 0 0 {name=l41 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 700 -200 0 0 {name=l42 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 700 -140 0 0 {name=l43 sig_type=std_logic lab=dcn}
C {lab_pin.sym} 700 -40 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 70 0 0 {name=l45 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 700 170 0 0 {name=l46 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 180 -340 0 1 {name=l47 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 180 -240 0 1 {name=l48 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -330 570 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -330 670 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -110 570 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -110 670 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 570 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 670 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 570 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 670 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -180 190 0 0 {name=REP w=6e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 220 0 1 {name=l67 sig_type=std_logic lab=emit_p}
C {sg13g2_pr/rppd.sym} 180 190 0 1 {name=REN w=6e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 220 0 0 {name=l68 sig_type=std_logic lab=emit_n}
