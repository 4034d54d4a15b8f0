v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -380 0 0 {name=p_inn lab=inn}
C {ipin.sym} -600 -360 0 0 {name=p_refp lab=refp}
C {ipin.sym} -600 -340 0 0 {name=p_refn lab=refn}
C {ipin.sym} -600 -320 0 0 {name=p_clk lab=clk}
C {opin.sym} -600 -300 0 0 {name=p_q lab=q}
C {iopin.sym} -600 -280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {local clock inverter, one clkb edge ends the reset and starts both tails} 60 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPC w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 2 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {twice the NMOS width for equal clkb edges} 460 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPT1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 2 0 {name=l9 sig_type=std_logic lab=ta}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {L=0.5u limits the current, inputs stay near weak inversion} 860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPT2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 2 0 {name=l13 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {own tail for pair B, both pairs are balanced at the decision point} 1260 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPI1 w=4u l=0.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=pl}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 210 2 0 {name=l19 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 240 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {WL=12 um2, sigma(Vt) 0.64 mV, about 1.3 mV of offset from the four inputs} 60 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MPI2 w=4u l=0.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 2 0 {name=l21 sig_type=std_logic lab=pr}
C {lab_pin.sym} 380 240 0 0 {name=l22 sig_type=std_logic lab=refp}
C {lab_pin.sym} 420 210 2 0 {name=l23 sig_type=std_logic lab=ta}
C {lab_pin.sym} 420 240 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {pair A, refp side, same size} 460 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=MPI3 w=4u l=0.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 2 0 {name=l25 sig_type=std_logic lab=pr}
C {lab_pin.sym} 780 240 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 210 2 0 {name=l27 sig_type=std_logic lab=tb}
C {lab_pin.sym} 820 240 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {pair B, inn drains on the right with refp} 860 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MPI4 w=4u l=0.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 2 0 {name=l29 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1180 240 0 0 {name=l30 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1220 210 2 0 {name=l31 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1220 240 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {pair B, refn drains on the left with inp} 1260 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPL1 w=2u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 2 0 {name=l33 sig_type=std_logic lab=xl}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 450 2 0 {name=l35 sig_type=std_logic lab=pl}
C {lab_pin.sym} 20 480 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {8u/0.5u, sigma(Vt) 1.1 mV, divided by about 4 at the input} 60 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MPL2 w=2u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 510 2 0 {name=l37 sig_type=std_logic lab=xr}
C {lab_pin.sym} 380 480 0 0 {name=l38 sig_type=std_logic lab=xl}
C {lab_pin.sym} 420 450 2 0 {name=l39 sig_type=std_logic lab=pr}
C {lab_pin.sym} 420 480 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {other side} 460 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MNL1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 2 0 {name=l41 sig_type=std_logic lab=xl}
C {lab_pin.sym} 780 480 0 0 {name=l42 sig_type=std_logic lab=xr}
C {lab_pin.sym} 820 510 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 2 0 {name=l44 sig_type=std_logic lab=vss}
T {2u/1u, sigma(Vt) 2.8 mV, divided by about 9 at the input} 860 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MNL2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 2 0 {name=l45 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1180 480 0 0 {name=l46 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1220 510 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 480 2 0 {name=l48 sig_type=std_logic lab=vss}
T {other side} 1260 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNR1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 2 0 {name=l49 sig_type=std_logic lab=pl}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 750 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 2 0 {name=l52 sig_type=std_logic lab=vss}
T {reset to vss while clk is low, minimum length} 60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MNR2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 2 0 {name=l53 sig_type=std_logic lab=pr}
C {lab_pin.sym} 380 720 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 750 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 720 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MNR3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 2 0 {name=l57 sig_type=std_logic lab=xl}
C {lab_pin.sym} 780 720 0 0 {name=l58 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 750 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 720 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MNR4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 2 0 {name=l61 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1180 720 0 0 {name=l62 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 750 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 720 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNB1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 2 0 {name=l65 sig_type=std_logic lab=xlb}
C {lab_pin.sym} -20 960 0 0 {name=l66 sig_type=std_logic lab=xl}
C {lab_pin.sym} 20 990 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 2 0 {name=l68 sig_type=std_logic lab=vss}
T {buffers keep the SR latch state off xl and xr, no memory of the last decision} 60 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=MPB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 2 0 {name=l69 sig_type=std_logic lab=xlb}
C {lab_pin.sym} 380 960 0 0 {name=l70 sig_type=std_logic lab=xl}
C {lab_pin.sym} 420 930 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 960 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MNB2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 2 0 {name=l73 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 780 960 0 0 {name=l74 sig_type=std_logic lab=xr}
C {lab_pin.sym} 820 990 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 960 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MPB2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 990 2 0 {name=l77 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 1180 960 0 0 {name=l78 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1220 930 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 960 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 20 1230 2 0 {name=l83 sig_type=std_logic lab=sq}
C {lab_pin.sym} 20 1200 2 0 {name=l84 sig_type=std_logic lab=vss}
T {NAND SR latch, xrb low sets q, holds q while clk is low} 60 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 2 0 {name=l85 sig_type=std_logic lab=sq}
C {lab_pin.sym} 380 1200 0 0 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 1230 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 2 0 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 1200 0 0 {name=l90 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 820 1170 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 2 0 {name=l93 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 1200 0 0 {name=l94 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 1170 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MNS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 2 0 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1440 0 0 {name=l98 sig_type=std_logic lab=xlb}
C {lab_pin.sym} 20 1470 2 0 {name=l99 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 20 1440 2 0 {name=l100 sig_type=std_logic lab=vss}
T {xlb low resets q} 60 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MNS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1410 2 0 {name=l101 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 380 1440 0 0 {name=l102 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 1470 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1440 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1440 0 0 {name=MPS3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 2 0 {name=l105 sig_type=std_logic lab=qb}
C {lab_pin.sym} 780 1440 0 0 {name=l106 sig_type=std_logic lab=xlb}
C {lab_pin.sym} 820 1410 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1440 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1440 0 0 {name=MPS4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 2 0 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 1440 0 0 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 1410 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1440 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1650 1 0 {name=l113 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 0 1710 3 0 {name=l114 sig_type=std_logic lab=vss}
T {estimated wire load} 60 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1680 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1650 1 0 {name=l115 sig_type=std_logic lab=ta}
C {lab_pin.sym} 400 1710 3 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1680 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1650 1 0 {name=l117 sig_type=std_logic lab=tb}
C {lab_pin.sym} 800 1710 3 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1680 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1650 1 0 {name=l119 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1200 1710 3 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1890 1 0 {name=l121 sig_type=std_logic lab=pr}
C {lab_pin.sym} 0 1950 3 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1920 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1890 1 0 {name=l123 sig_type=std_logic lab=xl}
C {lab_pin.sym} 400 1950 3 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1920 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1890 1 0 {name=l125 sig_type=std_logic lab=xr}
C {lab_pin.sym} 800 1950 3 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1920 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1890 1 0 {name=l127 sig_type=std_logic lab=xlb}
C {lab_pin.sym} 1200 1950 3 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2130 1 0 {name=l129 sig_type=std_logic lab=xrb}
C {lab_pin.sym} 0 2190 3 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2160 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 2130 1 0 {name=l131 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 2190 3 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2160 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 2130 1 0 {name=l133 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 2190 3 0 {name=l134 sig_type=std_logic lab=vss}
