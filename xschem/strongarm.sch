v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 220 0 0 {name=p_inp lab=inp}
C {ipin.sym} 1260 220 2 0 {name=p_inn lab=inn}
C {ipin.sym} 220 220 0 0 {name=p_refp lab=refp}
C {ipin.sym} 900 220 2 0 {name=p_refn lab=refn}
C {ipin.sym} -760 160 0 0 {name=p_clk lab=clk}
C {opin.sym} 700 940 0 0 {name=p_q lab=q}
C {iopin.sym} -760 0 2 0 {name=p_vdd lab=vdd}
C {iopin.sym} -760 760 2 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 240 0 0 {name=MNC w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 80 0 0 {name=MPC w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 190 80 0 1 {name=MPT1 w=3.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 930 80 0 0 {name=MPT2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPI1 w=4u l=0.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MPI2 w=4u l=0.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 1 {name=MPI3 w=4u l=0.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 220 0 1 {name=MPI4 w=4u l=0.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 430 0 1 {name=MPL1 w=2u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 430 0 0 {name=MPL2 w=2u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 570 0 1 {name=MNL1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 570 0 0 {name=MNL2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 380 0 0 {name=MNR1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 380 0 1 {name=MNR2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 570 0 0 {name=MNR3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 570 0 1 {name=MNR4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1130 0 0 {name=MNB1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 970 0 0 {name=MPB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1130 0 1 {name=MNB2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 970 0 1 {name=MPB2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1090 0 1 {name=MNS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1190 0 0 {name=MNS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 970 0 1 {name=MPS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 970 0 0 {name=MPS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1090 0 0 {name=MNS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1190 0 1 {name=MNS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 970 0 0 {name=MPS3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 970 0 1 {name=MPS4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -520 190 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 180 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 680 180 0 1 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -350 380 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1470 380 0 1 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -120 530 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 530 0 1 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 1080 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1180 1080 0 1 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 1120 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 680 1120 0 1 {name=C11 model=cparasitic C=1f spiceprefix=X}
N -760 0 1660 0 {}
N -760 760 1660 760 {}
N -620 80 -620 0 {}
N -620 110 -620 210 {}
N -660 80 -680 80 {}
N -680 80 -680 240 {}
N -680 240 -660 240 {}
N -760 160 -680 160 {}
N -620 160 -400 160 {}
N -620 240 -620 300 {}
N -620 300 -480 300 {}
N -520 220 -520 300 {}
N 170 80 170 0 {}
N 170 110 170 150 {}
N 950 80 950 0 {}
N 950 110 950 150 {}
N 210 80 910 80 {}
N 20 150 440 150 {}
N 680 150 1100 150 {}
N 440 210 440 240 {}
N 440 240 470 240 {}
N 680 210 680 240 {}
N 680 240 650 240 {}
N 20 190 20 150 {}
N -140 220 -20 220 {}
N 20 250 20 400 {}
N 20 220 100 220 {}
N 320 190 320 150 {}
N 220 220 280 220 {}
N 320 250 320 340 {}
N 320 220 380 220 {}
N 800 190 800 150 {}
N 840 220 900 220 {}
N 800 250 800 300 {}
N 800 220 740 220 {}
N 1100 190 1100 150 {}
N 1140 220 1260 220 {}
N 1100 250 1100 400 {}
N 1100 220 1020 220 {}
N 20 300 800 300 {}
N 320 340 1100 340 {}
N 20 460 20 540 {}
N 20 570 20 760 {}
N 60 430 80 430 {}
N 80 430 80 570 {}
N 80 570 60 570 {}
N 20 430 -60 430 {}
N 1100 460 1100 540 {}
N 1100 570 1100 760 {}
N 1060 430 1040 430 {}
N 1040 430 1040 570 {}
N 1040 570 1060 570 {}
N 1100 430 1180 430 {}
N 20 470 530 470 {}
N 530 470 590 530 {}
N 590 530 1040 530 {}
N 1100 470 590 470 {}
N 590 470 530 530 {}
N 530 530 80 530 {}
N 20 350 -440 350 {}
N -440 380 -440 760 {}
N -480 380 -500 380 {}
N -350 410 -350 760 {}
N 20 500 -240 500 {}
N -240 500 -240 540 {}
N -240 570 -240 760 {}
N -280 570 -300 570 {}
N -120 560 -120 760 {}
N 1100 350 1560 350 {}
N 1560 380 1560 760 {}
N 1600 380 1620 380 {}
N 1470 410 1470 760 {}
N 1100 500 1360 500 {}
N 1360 500 1360 540 {}
N 1360 570 1360 760 {}
N 1400 570 1420 570 {}
N 1240 560 1240 760 {}
N -320 900 1460 900 {}
N -320 1260 1460 1260 {}
N -180 970 -180 900 {}
N -180 1130 -180 1260 {}
N -180 1000 -180 1100 {}
N -220 970 -240 970 {}
N -240 970 -240 1130 {}
N -240 1130 -220 1130 {}
N -300 1050 -240 1050 {}
N -180 1050 60 1050 {}
N -60 1110 -60 1260 {}
N 120 970 120 900 {}
N 300 970 300 900 {}
N 120 1000 120 1030 {}
N 120 1030 300 1030 {}
N 300 1030 300 1000 {}
N 120 1060 120 1030 {}
N 80 970 60 970 {}
N 60 970 60 1090 {}
N 60 1090 80 1090 {}
N 120 1120 120 1160 {}
N 120 1190 120 1260 {}
N 120 1090 200 1090 {}
N 340 970 360 970 {}
N 360 970 360 1190 {}
N 360 1190 160 1190 {}
N 300 1030 530 1030 {}
N 530 1030 590 1090 {}
N 590 1090 760 1090 {}
N 1000 970 1000 900 {}
N 820 970 820 900 {}
N 1000 1000 1000 1030 {}
N 1000 1030 820 1030 {}
N 820 1030 820 1000 {}
N 1000 1060 1000 1030 {}
N 1040 970 1060 970 {}
N 1060 970 1060 1090 {}
N 1060 1090 1040 1090 {}
N 1000 1120 1000 1160 {}
N 1000 1190 1000 1260 {}
N 1000 1090 920 1090 {}
N 780 970 760 970 {}
N 760 970 760 1190 {}
N 760 1190 960 1190 {}
N 820 1030 590 1030 {}
N 590 1030 530 1090 {}
N 530 1090 360 1090 {}
N 650 1030 650 940 {}
N 650 940 700 940 {}
N 440 1150 440 1260 {}
N 680 1150 680 1260 {}
N 1320 970 1320 900 {}
N 1320 1130 1320 1260 {}
N 1320 1000 1320 1100 {}
N 1360 970 1380 970 {}
N 1380 970 1380 1130 {}
N 1380 1130 1360 1130 {}
N 1440 1050 1380 1050 {}
N 1320 1050 1060 1050 {}
N 1180 1110 1180 1260 {}
C {lab_pin.sym} -400 160 2 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -480 300 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 80 0 0 {name=l3 sig_type=std_logic lab=clkb}
C {lab_wire.sym} 260 150 0 0 {name=l4 sig_type=std_logic lab=ta}
C {lab_wire.sym} 900 150 0 0 {name=l5 sig_type=std_logic lab=tb}
C {lab_pin.sym} 470 240 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 240 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 220 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 220 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 220 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 170 300 0 0 {name=l12 sig_type=std_logic lab=pl}
C {lab_wire.sym} 950 340 0 0 {name=l13 sig_type=std_logic lab=pr}
C {lab_pin.sym} -60 430 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 430 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 380 0 0 {name=l16 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -300 570 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {lab_wire.sym} -40 500 0 0 {name=l18 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1620 380 2 0 {name=l19 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 570 2 0 {name=l20 sig_type=std_logic lab=clkb}
C {lab_wire.sym} 1200 500 0 0 {name=l21 sig_type=std_logic lab=xr}
C {lab_pin.sym} -320 900 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 1260 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 1050 0 0 {name=l24 sig_type=std_logic lab=xl}
C {lab_wire.sym} -100 1050 0 0 {name=l25 sig_type=std_logic lab=xlb}
C {lab_wire.sym} 120 1140 0 0 {name=l26 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 200 1090 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 450 1030 0 0 {name=l28 sig_type=std_logic lab=qb}
C {lab_wire.sym} 1000 1140 0 0 {name=l29 sig_type=std_logic lab=sq}
C {lab_pin.sym} 920 1090 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1050 2 0 {name=l31 sig_type=std_logic lab=xr}
C {lab_wire.sym} 1260 1050 0 0 {name=l32 sig_type=std_logic lab=xrb}
T {twice the NMOS width for equal clkb edges} -700 -55 0 0 0.2 0.2 {}
T {local clock inverter, one clkb edge ends the reset and starts both tails} -700 -30 0 0 0.2 0.2 {}
T {estimated wire load} -505 235 0 0 0.2 0.2 {}
T {L=0.5u limits the current, inputs stay near weak inversion. Pair A sits half the reference above pair B at the decision, so its tail is 3.6u against 2u: their gm match there and the threshold barely follows the inputs' common mode} -400 -80 0 0 0.2 0.2 {}
T {own tail for pair B, both pairs are balanced at the decision point} 720 -30 0 0 0.2 0.2 {}
T {WL=12 um2, sigma(Vt) 0.64 mV, about 1.3 mV of offset from the four inputs} 40 355 0 0 0.2 0.2 {}
T {pair A, refp side, same size} 340 378 0 0 0.2 0.2 {}
T {pair B, refn drains on the left with inp} 850 355 0 1 0.2 0.2 {}
T {pair B, inn drains on the right with refp} 1080 355 0 1 0.2 0.2 {}
T {8u/0.5u, sigma(Vt) 1.1 mV, divided by about 4 at the input} 100 425 0 0 0.2 0.2 {}
T {other side} 1020 425 0 1 0.2 0.2 {}
T {2u/1u, sigma(Vt) 2.8 mV, divided by about 9 at the input} 100 565 0 0 0.2 0.2 {}
T {other side} 1020 565 0 1 0.2 0.2 {}
T {reset to vss while clk is low, minimum length} -520 325 0 0 0.2 0.2 {}
T {buffers keep the SR latch state off xl and xr, no memory of the last decision} -240 1280 0 0 0.2 0.2 {}
T {xlb low resets q} 80 1305 0 0 0.2 0.2 {}
T {NAND SR latch, xrb low sets q, holds q while clk is low} 700 1280 0 0 0.2 0.2 {}
