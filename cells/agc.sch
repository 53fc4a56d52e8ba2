v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain step segments, 30/40/90 um
Steps of 5, 9 and 14 dB at typical. We use hv devices
because an off gate sees 1.89 V.
Each segment is split into two mirrored halves, so col_p
and col_n see the same drain and source junctions.} -240 -330 0 0 0.3 0.3 {}
T {Junction areas and perimeters are written out from the
kit default formula for the finger count. Recompute them
whenever w or ng changes.} 700 -330 0 0 0.3 0.3 {}
T {gate feed 10.4 k
High enough that each gate floats at RF.} -1120 260 0 0 0.3 0.3 {}
N -440 -200 -440 -180 {lab=step1_n}
N -440 -120 -440 -100 {lab=g1}
N -440 -40 -440 -20 {lab=step2_n}
N -440 40 -440 60 {lab=g2}
N -440 120 -440 140 {lab=step3_n}
N -440 200 -440 220 {lab=g3}
N -140 30 -140 60 {lab=col_p}
N -140 -60 -140 -30 {lab=col_n}
N -140 0 -70 0 {lab=vdd}
N 140 30 140 60 {lab=col_n}
N 140 -60 140 -30 {lab=col_p}
N 70 0 140 0 {lab=vdd}
N 400 30 400 60 {lab=col_p}
N 400 -60 400 -30 {lab=col_n}
N 400 0 470 0 {lab=vdd}
N 680 30 680 60 {lab=col_n}
N 680 -60 680 -30 {lab=col_p}
N 610 0 680 0 {lab=vdd}
N 940 30 940 60 {lab=col_p}
N 940 -60 940 -30 {lab=col_n}
N 940 0 1010 0 {lab=vdd}
N 1220 30 1220 60 {lab=col_n}
N 1220 -60 1220 -30 {lab=col_p}
N 1150 0 1220 0 {lab=vdd}
C {iopin.sym} -1120 -420 0 0 {name=p1 lab=col_p}
C {iopin.sym} -1120 -390 0 0 {name=p2 lab=col_n}
C {iopin.sym} -1120 -360 0 0 {name=p3 lab=step1_n}
C {iopin.sym} -1120 -330 0 0 {name=p4 lab=step2_n}
C {iopin.sym} -1120 -300 0 0 {name=p5 lab=step3_n}
C {iopin.sym} -1120 -270 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1120 -240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -440 -150 0 1 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -440 10 0 1 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -440 170 0 1 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 0 0 0 {name=M1P l=0.4u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=3.6p ad=3.6p ps=21.44u pd=21.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 0 0 1 {name=M1N l=0.4u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=3.6p ad=3.6p ps=21.44u pd=21.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 0 0 0 {name=M2P l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 1 {name=M2N l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=M3P l=0.4u w=45u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=9.3p ad=9.3p ps=53.72u pd=53.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 1 {name=M3N l=0.4u w=45u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=9.3p ad=9.3p ps=53.72u pd=53.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -440 -200 0 1 {name=l1 sig_type=std_logic lab=step1_n}
C {lab_pin.sym} -440 -100 0 1 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} -440 -40 0 1 {name=l3 sig_type=std_logic lab=step2_n}
C {lab_pin.sym} -440 60 0 1 {name=l4 sig_type=std_logic lab=g2}
C {lab_pin.sym} -440 120 0 1 {name=l5 sig_type=std_logic lab=step3_n}
C {lab_pin.sym} -440 220 0 1 {name=l6 sig_type=std_logic lab=g3}
C {lab_pin.sym} -140 60 0 1 {name=l7 sig_type=std_logic lab=col_p}
C {lab_pin.sym} -140 -60 0 1 {name=l8 sig_type=std_logic lab=col_n}
C {lab_pin.sym} -180 0 0 0 {name=l9 sig_type=std_logic lab=g1}
C {lab_pin.sym} -70 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 60 0 0 {name=l11 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 140 -60 0 0 {name=l12 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 180 0 0 1 {name=l13 sig_type=std_logic lab=g1}
C {lab_pin.sym} 70 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 60 0 1 {name=l15 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 400 -60 0 1 {name=l16 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 360 0 0 0 {name=l17 sig_type=std_logic lab=g2}
C {lab_pin.sym} 470 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 60 0 0 {name=l19 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 680 -60 0 0 {name=l20 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 720 0 0 1 {name=l21 sig_type=std_logic lab=g2}
C {lab_pin.sym} 610 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 60 0 1 {name=l23 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 940 -60 0 1 {name=l24 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 900 0 0 0 {name=l25 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1010 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 60 0 0 {name=l27 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 1220 -60 0 0 {name=l28 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 1260 0 0 1 {name=l29 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1150 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
