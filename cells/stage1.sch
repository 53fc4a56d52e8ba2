v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode base feed, 165 ohm
The series resistor from vcas keeps the two halves apart.} -1400 -350 0 0 0.3 0.3 {}
T {cascode base decoupling, 0.6 pF + 3.3 ohm
Do not raise the damping resistor.
More series R makes the cascode unstable.} -1400 -190 0 0 0.3 0.3 {}
T {input DC block, 0.7 pF
At 24 GHz it is -j9.5 ohm, small next to the 27 - j78 ohm base.
A smaller block raises the input Q and costs NF.} -1400 200 0 0 0.3 0.3 {}
T {base feed 5.0 k
Same Ib*R as the 50 k feed of the reference design,
which has one tenth of the emitters.} -1400 290 0 0 0.3 0.3 {}
T {Q2 cascode, Nx=10 at 2.5 mA
0.25 mA per emitter} -150 210 0 0 0.3 0.3 {}
T {Q1 input pair, five Nx=2 a side at 2.5 mA
Five instances match better than one Nx=10,
because the kit's mismatch model draws once per instance,
whatever its Nx.} -1100 540 0 0 0.3 0.3 {}
T {vdd decoupling, 4 x 1.35 pF
The common mode needs a stiff vdd to keep K > 1.} -350 720 0 0 0.3 0.3 {}
T {collector clamp, 2 x Nx=1 antiparallel
A strong input swings the Q2 collectors past the 1.6 V
Vce limit of npn13G2. Lload1 is tuned to 228 pH with them in place.} -20 -470 0 0 0.3 0.3 {}
N -180 -120 -180 -90 {lab=col_p}
N -180 -60 -110 -60 {lab=vss}
N -180 -30 -180 20 {lab=mid_p}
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
N 180 -120 180 -90 {lab=col_n}
N 110 -60 180 -60 {lab=vss}
N 180 -30 180 20 {lab=mid_n}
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
N -330 570 -330 590 {lab=vdd}
N -330 650 -330 670 {lab=vss}
N -110 570 -110 590 {lab=vdd}
N -110 650 -110 670 {lab=vss}
N 110 570 110 590 {lab=vdd}
N 110 650 110 670 {lab=vss}
N 330 570 330 590 {lab=vdd}
N 330 650 330 670 {lab=vss}
N -80 -360 -80 -340 {lab=col_p}
N -80 -280 -80 -260 {lab=col_n}
N -80 -310 -30 -310 {lab=vss}
N 80 -360 80 -340 {lab=col_n}
N 80 -280 80 -260 {lab=col_p}
N 30 -310 80 -310 {lab=vss}
N -200 410 -200 380 {lab=mid_p}
N -200 470 -200 500 {lab=emit_p}
N -200 440 -160 440 {lab=vss}
N -420 410 -420 380 {lab=mid_p}
N -420 470 -420 500 {lab=emit_p}
N -420 440 -380 440 {lab=vss}
N -640 410 -640 380 {lab=mid_p}
N -640 470 -640 500 {lab=emit_p}
N -640 440 -600 440 {lab=vss}
N -860 410 -860 380 {lab=mid_p}
N -860 470 -860 500 {lab=emit_p}
N -860 440 -820 440 {lab=vss}
N -1080 410 -1080 380 {lab=mid_p}
N -1080 470 -1080 500 {lab=emit_p}
N -1080 440 -1040 440 {lab=vss}
N 200 410 200 380 {lab=mid_n}
N 200 470 200 500 {lab=emit_n}
N 160 440 200 440 {lab=vss}
N 420 410 420 380 {lab=mid_n}
N 420 470 420 500 {lab=emit_n}
N 380 440 420 440 {lab=vss}
N 640 410 640 380 {lab=mid_n}
N 640 470 640 500 {lab=emit_n}
N 600 440 640 440 {lab=vss}
N 860 410 860 380 {lab=mid_n}
N 860 470 860 500 {lab=emit_n}
N 820 440 860 440 {lab=vss}
N 1080 410 1080 380 {lab=mid_n}
N 1080 470 1080 500 {lab=emit_n}
N 1040 440 1080 440 {lab=vss}
C {iopin.sym} -1560 -420 0 0 {name=p1 lab=in_p}
C {iopin.sym} -1560 -390 0 0 {name=p2 lab=in_n}
C {iopin.sym} -1560 -360 0 0 {name=p3 lab=emit_p}
C {iopin.sym} -1560 -330 0 0 {name=p4 lab=emit_n}
C {iopin.sym} -1560 -300 0 0 {name=p5 lab=col_p}
C {iopin.sym} -1560 -270 0 0 {name=p6 lab=col_n}
C {iopin.sym} -1560 -240 0 0 {name=p7 lab=vbias}
C {iopin.sym} -1560 -210 0 0 {name=p8 lab=vcas}
C {iopin.sym} -1560 -180 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1560 -150 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} -200 -60 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} -220 440 0 0 {name=Q1P1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -440 440 0 0 {name=Q1P2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -660 440 0 0 {name=Q1P3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -880 440 0 0 {name=Q1P4 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -1100 440 0 0 {name=Q1P5 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/cap_cmim.sym} -440 -160 0 0 {name=CCP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -440 120 0 0 {name=CBP model=cap_cmim w=21.55e-6 l=21.55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -700 -250 0 1 {name=RCP w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -700 -90 0 1 {name=RDP w=60e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -700 120 0 1 {name=RFP w=0.5e-6 l=9.44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 200 -60 0 1 {name=Q2N model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 220 440 0 1 {name=Q1N1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 440 440 0 1 {name=Q1N2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 660 440 0 1 {name=Q1N3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 880 440 0 1 {name=Q1N4 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1100 440 0 1 {name=Q1N5 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/cap_cmim.sym} 440 -160 0 1 {name=CCN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 120 0 1 {name=CBN model=cap_cmim w=21.55e-6 l=21.55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 -250 0 0 {name=RCN w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -90 0 0 {name=RDN w=60e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 120 0 0 {name=RFN w=0.5e-6 l=9.44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -330 620 0 0 {name=CD1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -110 620 0 0 {name=CD2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 110 620 0 0 {name=CD3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 330 620 0 0 {name=CD4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -120 0 1 {name=l1 sig_type=std_logic lab=col_p}
C {lab_pin.sym} -220 -60 0 0 {name=l2 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} -110 -60 0 1 {name=l3 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 180 -120 0 0 {name=l26 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 220 -60 0 1 {name=l27 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 110 -60 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 20 0 0 {name=l32 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 440 -210 0 1 {name=l33 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 440 -110 0 1 {name=l34 sig_type=std_logic lab=dcn}
C {lab_pin.sym} 440 70 0 1 {name=l35 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 440 170 0 1 {name=l36 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 700 -300 0 0 {name=l37 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 700 -200 0 0 {name=l38 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 700 -140 0 0 {name=l39 sig_type=std_logic lab=dcn}
C {lab_pin.sym} 700 -40 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 70 0 0 {name=l41 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 700 170 0 0 {name=l42 sig_type=std_logic lab=base_n}
C {lab_pin.sym} -330 570 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -330 670 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -110 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -110 670 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 570 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 670 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 670 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 -310 0 0 {name=QCLP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 100 -310 0 1 {name=QCLN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -360 0 1 {name=l59 sig_type=std_logic lab=col_p}
C {lab_pin.sym} -120 -310 0 0 {name=l60 sig_type=std_logic lab=col_p}
C {lab_pin.sym} -80 -260 0 1 {name=l61 sig_type=std_logic lab=col_n}
C {lab_pin.sym} -30 -310 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -360 0 0 {name=l63 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 120 -310 0 1 {name=l64 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 80 -260 0 0 {name=l65 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 30 -310 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 440 0 0 {name=l67 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -200 380 0 1 {name=l68 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -160 440 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 500 0 1 {name=l70 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} -460 440 0 0 {name=l71 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -420 380 0 1 {name=l72 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -380 440 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 500 0 1 {name=l74 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} -680 440 0 0 {name=l75 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -640 380 0 1 {name=l76 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -600 440 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 500 0 1 {name=l78 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} -900 440 0 0 {name=l79 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -860 380 0 1 {name=l80 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -820 440 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} -860 500 0 1 {name=l82 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} -1120 440 0 0 {name=l83 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -1080 380 0 1 {name=l84 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -1040 440 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 500 0 1 {name=l86 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 240 440 0 1 {name=l87 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 200 380 0 0 {name=l88 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 160 440 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 500 0 0 {name=l90 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 460 440 0 1 {name=l91 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 420 380 0 0 {name=l92 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 380 440 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l94 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 680 440 0 1 {name=l95 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 640 380 0 0 {name=l96 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 600 440 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 500 0 0 {name=l98 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 900 440 0 1 {name=l99 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 860 380 0 0 {name=l100 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 820 440 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 500 0 0 {name=l102 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 1120 440 0 1 {name=l103 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 1080 380 0 0 {name=l104 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1040 440 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 500 0 0 {name=l106 sig_type=std_logic lab=emit_n}
