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
C {iopin.sym} -1100 -700 0 0 {name=p6 lab=vbias2}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=eref}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -500 0 0 0 {name=Rref w=0.5e-6 l=96.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -30 0 0 {name=l5 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -500 30 0 0 {name=l6 sig_type=std_logic lab=bref}
C {sg13g2_pr/rppd.sym} -500 -250 0 0 {name=Rzero w=0.5e-6 l=464e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -280 0 0 {name=l7 sig_type=std_logic lab=nz}
C {lab_pin.sym} -500 -220 0 0 {name=l8 sig_type=std_logic lab=bref}
C {sg13g2_pr/cap_cmim.sym} -500 -450 0 0 {name=Cmiller model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -480 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} -500 -420 0 0 {name=l10 sig_type=std_logic lab=nz}
T {reference and its compensation} -1100 -560 0 0 0.3 0.3 {}
T {Cmiller 1.35 pF: dominant pole
of the buffer loop} -1100 -470 0 0 0.25 0.25 {}
T {Rzero 240k: zero near crossover,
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -250 0 0 {name=Mcas l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=30.6p ad=27.2p ps=186.12u pd=165.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1900 -280 0 0 {name=l200 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1860 -250 0 0 {name=l201 sig_type=std_logic lab=ncol}
C {lab_pin.sym} 1900 -220 0 0 {name=l202 sig_type=std_logic lab=ncol}
C {lab_pin.sym} 1900 -250 0 0 {name=l203 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -250 0 0 {name=Mclamp l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -280 0 1 {name=l206 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2580 -250 0 0 {name=l207 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2620 -220 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -250 0 1 {name=l209 sig_type=std_logic lab=iref}
T {Mclamp 16u/0.5u, well on iref: off in operation, where iref
sits near vbias; while the reference is absent vbias is low,
so a reference that steps in finds iref clamped about one
Vsg over vbias, and Qref stays under its 1.6 V vce_max} 2500 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1880 0 0 0 {name=Qcas model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l33 sig_type=std_logic lab=ncol}
C {lab_pin.sym} 1860 0 0 0 {name=l34 sig_type=std_logic lab=bcas}
C {lab_pin.sym} 1900 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2150 0 0 0 {name=Rcpd w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2150 -30 0 0 {name=l204 sig_type=std_logic lab=ncol}
C {lab_pin.sym} 2150 30 0 0 {name=l205 sig_type=std_logic lab=vss}
T {Rcpd 100k: with the reference absent Qcas
is off, vcas sits at vdd, and Mcas alone would
hand nearly all of it to the Qcas collector;
9 uA through Mcas holds it a Vsg lower} 2100 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rcasfeed w=0.5e-6 l=96.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l37 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1600 30 0 0 {name=l38 sig_type=std_logic lab=bcas}
C {sg13g2_pr/cap_cmim.sym} 2400 -450 0 0 {name=Ccas model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -480 0 0 {name=l39 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2400 -420 0 0 {name=l40 sig_type=std_logic lab=vss}
T {vcas = vdd - 0.27 V, tracks the supply} 1600 -700 0 0 0.3 0.3 {}
T {Rcas 1.03k: Q2/Q4 Vce 1.16 V and Q1/Q3 0.53 V at slow_cold} 1600 -600 0 0 0.25 0.25 {}
T {Mcas 160u/0.5u PMOS, well on its source: holds the
Qcas collector one Vsg under vcas, near the Q1 collector.
An NMOS diode here had its drain, vcas, 1.62 V
above the substrate at 1.89 V} 1600 -160 0 0 0.25 0.25 {}
T {Qcas: 0.25 mA, same 49.9k feed
as the reference} 1560 80 0 0 0.25 0.25 {}
T {Ccas 1.35 pF: vcas
decoupling} 2360 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 90 0 0 {name=Rrefe w=40e-6 l=0.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 60 0 0 {name=l101 sig_type=std_logic lab=eref}
C {lab_pin.sym} 20 120 0 0 {name=l102 sig_type=std_logic lab=vss}
T {Rrefe 5.4 ohm: 10 x the Le1 DC loss,\nso stage 1 sits at its 2.5 mA per half} 60 120 0 0 0.25 0.25 {}
T {second reference leg for stage 2} 2800 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2900 0 0 0 {name=Qcopy model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2920 -30 0 0 {name=l103 sig_type=std_logic lab=ccopy}
C {lab_pin.sym} 2880 0 0 0 {name=l104 sig_type=std_logic lab=bcopy}
C {lab_pin.sym} 2920 30 0 0 {name=l105 sig_type=std_logic lab=ecopy}
C {lab_pin.sym} 2920 0 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2920 90 0 0 {name=Rcopye w=40e-6 l=0.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 60 0 0 {name=l107 sig_type=std_logic lab=ecopy}
C {lab_pin.sym} 2920 120 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=Rcopy w=0.5e-6 l=96.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l109 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2600 30 0 0 {name=l110 sig_type=std_logic lab=bcopy}
T {Qcopy: a replica of Qref, sinks\nthe 250 uA that leg 2 mirrors} 2800 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -450 0 0 {name=Mpa l=1u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=10.2p ad=8.16p ps=63.4u pd=50.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 -420 0 0 {name=l111 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 2880 -450 0 0 {name=l112 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 2920 -480 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -450 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -450 0 0 {name=Mpb l=1u w=57.6u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=12.2p ad=9.79p ps=75.4u pd=60.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -420 0 0 {name=l115 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 3280 -450 0 0 {name=l116 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 3320 -480 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -450 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {Mpa:Mpb 1:1.2, wide at 1 um so Qcopy keeps\nabout 0.5 V of Vce: stage 2 runs at 0.3 mA per emitter} 2800 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3700 0 0 0 {name=Qref2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3720 -30 0 0 {name=l119 sig_type=std_logic lab=cref2}
C {lab_pin.sym} 3680 0 0 0 {name=l120 sig_type=std_logic lab=bref2}
C {lab_pin.sym} 3720 30 0 0 {name=l121 sig_type=std_logic lab=eref2}
C {lab_pin.sym} 3720 0 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3720 90 0 0 {name=Rref2e w=0.857e-6 l=1.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 60 0 0 {name=l123 sig_type=std_logic lab=eref2}
C {lab_pin.sym} 3720 120 0 0 {name=l124 sig_type=std_logic lab=vss}
T {Rref2e 494 ohm: 7 x (70 ohm degeneration\n+ Le2 DC loss), same 1 um length} 3760 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=Rref2 w=0.5e-6 l=96.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 0 {name=l125 sig_type=std_logic lab=vbias2}
C {lab_pin.sym} 3400 30 0 0 {name=l126 sig_type=std_logic lab=bref2}
C {sg13g2_pr/rppd.sym} 3400 -250 0 0 {name=Rzero2 w=0.5e-6 l=464e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -280 0 0 {name=l127 sig_type=std_logic lab=nz2}
C {lab_pin.sym} 3400 -220 0 0 {name=l128 sig_type=std_logic lab=bref2}
C {sg13g2_pr/cap_cmim.sym} 3400 -450 0 0 {name=Cmiller2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -480 0 0 {name=l129 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 3400 -420 0 0 {name=l130 sig_type=std_logic lab=nz2}
T {buffer of leg 2, sized as leg 1} 4000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -450 0 0 {name=Mdiode2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 -420 0 0 {name=l131 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 4080 -450 0 0 {name=l132 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 4120 -480 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 -450 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -450 0 0 {name=Mout2 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 -420 0 0 {name=l135 sig_type=std_logic lab=vbias2}
C {lab_pin.sym} 4580 -450 0 0 {name=l136 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 4620 -480 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 -450 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 0 0 0 {name=Mbuf2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 -30 0 0 {name=l139 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 4080 0 0 0 {name=l140 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 4120 30 0 0 {name=l141 sig_type=std_logic lab=nsrc2}
C {lab_pin.sym} 4120 0 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4120 200 0 0 {name=Rdeg2 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4120 170 0 0 {name=l143 sig_type=std_logic lab=nsrc2}
C {lab_pin.sym} 4120 230 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4600 0 0 0 {name=Rpull2 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 -30 0 0 {name=l145 sig_type=std_logic lab=vbias2}
C {lab_pin.sym} 4600 30 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 0 0 0 {name=Cbias2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 0 {name=l147 sig_type=std_logic lab=vbias2}
C {lab_pin.sym} 5000 30 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -220 0 0 {name=Mcx l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=8.5p ad=6.8p ps=53.4u pd=42.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2900 -250 0 0 {name=l210 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 2860 -220 0 0 {name=l211 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2900 -190 0 0 {name=l212 sig_type=std_logic lab=ccopy}
C {lab_pin.sym} 2900 -220 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 -220 0 0 {name=Mcx2 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=8.5p ad=6.8p ps=53.4u pd=42.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3700 -250 0 0 {name=l220 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 3660 -220 0 0 {name=l221 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3700 -190 0 0 {name=l222 sig_type=std_logic lab=cref2}
C {lab_pin.sym} 3700 -220 0 0 {name=l223 sig_type=std_logic lab=vss}
T {Mcx, Mcx2: cascodes from vcas that keep Qcopy and Qref2\nunder 1.6 V of Vce while the reference is absent or late} 2800 -130 0 0 0.25 0.25 {}
