v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -900 0 0 {name=p1 lab=iref}
C {iopin.sym} -1100 -860 0 0 {name=p2 lab=vbias}
C {iopin.sym} -1100 -820 0 0 {name=p3 lab=vcas}
C {iopin.sym} -1100 -780 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1100 -740 0 0 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -500 0 0 0 {name=Rref w=0.5e-6 l=96.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -30 0 0 {name=l5 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -500 30 0 0 {name=l6 sig_type=std_logic lab=bref}
C {sg13g2_pr/rppd.sym} -500 -250 0 0 {name=Rzero w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -280 0 0 {name=l7 sig_type=std_logic lab=nz}
C {lab_pin.sym} -500 -220 0 0 {name=l8 sig_type=std_logic lab=bref}
C {sg13g2_pr/cap_cmim.sym} -500 -450 0 0 {name=Cmiller model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -480 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} -500 -420 0 0 {name=l10 sig_type=std_logic lab=nz}
T {reference and its compensation} -1100 -560 0 0 0.3 0.3 {}
T {Cmiller 1.35 pF: dominant pole
of the buffer loop} -1100 -470 0 0 0.25 0.25 {}
T {Rzero 30k: zero near crossover,
lifts the margin at fast_cold} -1100 -270 0 0 0.25 0.25 {}
T {Rref 49.9k: ten times the 5k
stage-1 feed, so the Ib*R drops
cancel at any beta} -1100 -20 0 0 0.25 0.25 {}
T {Qref: one emitter at 0.25 mA} 40 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -450 0 0 {name=Mdiode l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -480 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -450 0 0 {name=l12 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -420 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -450 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -450 0 0 {name=Mout l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -480 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -450 0 0 {name=l16 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -420 0 1 {name=l17 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 920 -450 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mbuf l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 0 0 0 {name=l20 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 30 0 1 {name=l21 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 420 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=Rdeg w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l23 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 420 230 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rpull w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l25 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 900 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 0 0 0 {name=Cbias model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 0 {name=l27 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1350 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {base-current buffer, hv devices only: thin oxide would
see the full supply while iref is absent} 300 -700 0 0 0.3 0.3 {}
T {Mdiode:Mout 1:4 with 4u fingers; Mout carries every
base current on vbias plus the pull-down} 300 -330 0 0 0.25 0.25 {}
T {Mbuf 8u/1u, weak inversion: the reference
collector sits one Vgs up, 0.55 V or
more below vdd} 300 80 0 0 0.25 0.25 {}
T {Rdeg 30k: keeps the buffer gain below one
where high beta raises the vbias impedance} 300 280 0 0 0.25 0.25 {}
T {Rpull 100k: keeps Mout on
at high beta} 880 80 0 0 0.25 0.25 {}
T {Cbias 1.35 pF: any more pulls
the second pole toward crossover} 1300 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 -450 0 0 {name=Rcas w=2e-6 l=7.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -480 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -420 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {sg13g2_pr/rppd.sym} 1900 -250 0 0 {name=Rdrop w=2e-6 l=15.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -280 0 0 {name=l31 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1900 -220 0 0 {name=l32 sig_type=std_logic lab=ncol}
C {sg13g2_pr/npn13G2.sym} 1880 0 0 0 {name=Qcas model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l33 sig_type=std_logic lab=ncol}
C {lab_pin.sym} 1860 0 0 0 {name=l34 sig_type=std_logic lab=bcas}
C {lab_pin.sym} 1900 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rcasfeed w=0.5e-6 l=96.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l37 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1600 30 0 0 {name=l38 sig_type=std_logic lab=bcas}
C {sg13g2_pr/cap_cmim.sym} 2400 -450 0 0 {name=Ccas model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -480 0 0 {name=l39 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2400 -420 0 0 {name=l40 sig_type=std_logic lab=vss}
T {vcas = vdd - 0.27 V, tracks the supply} 1600 -700 0 0 0.3 0.3 {}
T {Rcas 1.03k: Q2/Q4 Vce 1.16 V and Q1/Q3 0.53 V at slow_cold} 1600 -600 0 0 0.25 0.25 {}
T {Rdrop 2k: mirror Vce near 1 V,
under 1.6 V at 1.89 V} 1600 -160 0 0 0.25 0.25 {}
T {Qcas: 0.25 mA, same 49.9k feed
as the reference} 1560 80 0 0 0.25 0.25 {}
T {Ccas 1.35 pF: vcas
decoupling} 2360 -370 0 0 0.25 0.25 {}
