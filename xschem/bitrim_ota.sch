v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TWO-STAGE MILLER OTA} 40 -800 0 0 0.4 0.4 {}
T {Tail 0.2 uA and second stage 1.3 uA at tt, both from vbp with the bias cell's 1u / 2u PMOS finger.
The second stage runs at 13 times one input device, and R2 above 1/gm6 puts the zero in the left half plane.} 40 -760 0 0 0.2 0.2 {}
C {iopin.sym} 40 -680 0 0 {name=p1 lab=vdda}
C {iopin.sym} 40 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -620 0 0 {name=p3 lab=vbp}
C {ipin.sym} 40 -590 0 0 {name=p4 lab=inp}
C {ipin.sym} 40 -560 0 0 {name=p5 lab=inn}
C {opin.sym} 40 -530 0 0 {name=p6 lab=out}
T {FIRST STAGE} 260 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -620 0 0 {name=M5 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -650 0 1 {name=p7 lab=vdda}
C {lab_pin.sym} 440 -620 0 1 {name=p8 lab=vdda}
C {lab_pin.sym} 440 -590 0 1 {name=p9 lab=tail}
C {lab_pin.sym} 400 -620 0 0 {name=p10 lab=vbp}
T {four source fingers, 0.2 uA} 460 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=p11 lab=tail}
C {lab_pin.sym} 320 -480 0 1 {name=p12 lab=vdda}
C {lab_pin.sym} 320 -450 0 1 {name=p13 lab=mirror}
C {lab_pin.sym} 280 -480 0 0 {name=p14 lab=inn}
T {4 um2 each: gate current below 10 pA at ff and
70 C over the input range, offset trimmed at 27 C} 100 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -480 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -510 0 1 {name=p15 lab=tail}
C {lab_pin.sym} 580 -480 0 1 {name=p16 lab=vdda}
C {lab_pin.sym} 580 -450 0 1 {name=p17 lab=stage1}
C {lab_pin.sym} 540 -480 0 0 {name=p18 lab=inp}
T {matched to M1} 600 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 -360 0 0 {name=R1 w=0.5e-6 l=32e-6 model=rhigh body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 320 -390 0 0 {name=p19 lab=mirror}
C {lab_pin.sym} 320 -330 0 0 {name=p20 lab=diode}
T {about 0.77 MOhm, drops the M3 drain close
to the M6 gate level, so both halves of the
mirror see nearly the same drain voltage} 340 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M3A l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=p21 lab=diode}
C {lab_pin.sym} 280 -250 0 0 {name=p22 lab=mirror}
C {lab_pin.sym} 320 -250 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 320 -220 0 1 {name=p24 lab=s3a}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=M3B l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=p25 lab=s3a}
C {lab_pin.sym} 280 -160 0 0 {name=p26 lab=mirror}
C {lab_pin.sym} 320 -160 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 320 -130 0 1 {name=p28 lab=s3b}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -70 0 0 {name=M3C l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=p29 lab=s3b}
C {lab_pin.sym} 280 -70 0 0 {name=p30 lab=mirror}
C {lab_pin.sym} 320 -70 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 320 -40 0 1 {name=p32 lab=s3c}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=M3D l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=p33 lab=s3c}
C {lab_pin.sym} 280 20 0 0 {name=p34 lab=mirror}
C {lab_pin.sym} 320 20 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=p36 lab=vss}
T {mirror diode, four 1u / 8u in series:
32 um of length for output resistance within
the kit's 10 um device limit} 100 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -250 0 0 {name=M4A l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 1 {name=p37 lab=stage1}
C {lab_pin.sym} 540 -250 0 0 {name=p38 lab=mirror}
C {lab_pin.sym} 580 -250 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 580 -220 0 1 {name=p40 lab=s4a}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -160 0 0 {name=M4B l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -190 0 1 {name=p41 lab=s4a}
C {lab_pin.sym} 540 -160 0 0 {name=p42 lab=mirror}
C {lab_pin.sym} 580 -160 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 580 -130 0 1 {name=p44 lab=s4b}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -70 0 0 {name=M4C l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 1 {name=p45 lab=s4b}
C {lab_pin.sym} 540 -70 0 0 {name=p46 lab=mirror}
C {lab_pin.sym} 580 -70 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 580 -40 0 1 {name=p48 lab=s4c}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=M4D l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -10 0 1 {name=p49 lab=s4c}
C {lab_pin.sym} 540 20 0 0 {name=p50 lab=mirror}
C {lab_pin.sym} 580 20 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 580 50 0 1 {name=p52 lab=vss}
T {matched stack to M3A-M3D} 600 70 0 0 0.15 0.15 {}
T {SECOND STAGE} 780 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -480 0 0 {name=M7 l=2u w=26u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -510 0 1 {name=p53 lab=vdda}
C {lab_pin.sym} 840 -480 0 1 {name=p54 lab=vdda}
C {lab_pin.sym} 840 -450 0 1 {name=p55 lab=out}
C {lab_pin.sym} 800 -480 0 0 {name=p56 lab=vbp}
T {26 source fingers, 1.3 uA} 860 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -250 0 0 {name=M6 l=8u w=6.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -280 0 1 {name=p57 lab=out}
C {lab_pin.sym} 800 -250 0 0 {name=p58 lab=stage1}
C {lab_pin.sym} 840 -250 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 840 -220 0 1 {name=p60 lab=vss}
T {6.5u / 8u puts its gate near the mirror's level;
wider loses gain at 0.3 V, narrower loses
gain near 75 mV at ff and 70 C} 860 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1100 -480 0 0 {name=R2 w=0.5e-6 l=20.85e-6 model=rhigh body=vss spiceprefix=X b=6 m=1}
C {lab_pin.sym} 1100 -510 0 0 {name=p61 lab=stage1}
C {lab_pin.sym} 1100 -450 0 0 {name=p62 lab=zero}
T {about 0.44 MOhm, nine times 1/gm6 at tt,
places the zero just below the unity-gain frequency} 1120 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -340 0 0 {name=C1 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -370 0 0 {name=p63 lab=zero}
C {lab_pin.sym} 1100 -310 0 0 {name=p64 lab=out}
T {2.8 pF Miller capacitor} 1120 -340 0 0 0.15 0.15 {}
T {WIRE LOADS} 780 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 820 140 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 820 110 0 0 {name=p65 lab=out}
C {lab_pin.sym} 820 170 0 0 {name=p66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 140 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 110 0 0 {name=p67 lab=stage1}
C {lab_pin.sym} 960 170 0 0 {name=p68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 140 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 110 0 0 {name=p69 lab=tail}
C {lab_pin.sym} 1100 170 0 0 {name=p70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 140 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 110 0 0 {name=p71 lab=mirror}
C {lab_pin.sym} 1240 170 0 0 {name=p72 lab=vss}
