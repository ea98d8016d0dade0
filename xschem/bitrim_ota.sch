v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TWO-STAGE MILLER OTA} 40 -800 0 0 0.4 0.4 {}
T {Folded-cascode first stage into a PMOS common-source second stage. At 75 mV the NMOS that sinks the
output has only 2.5 kT/q of drain voltage at 70 C, so the second stage gains about 5 there and the first
stage has to supply the rest. Folding puts the first-stage output near vdda, where load and cascodes keep
their headroom. Tail 0.2 uA, cascodes 0.05 uA a side, vbn branch 0.05 uA, second stage 1.2 uA (tt, 0.3 V).} 40 -760 0 0 0.2 0.2 {}
C {iopin.sym} 40 -660 0 0 {name=p1 lab=vdda}
C {iopin.sym} 40 -630 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -600 0 0 {name=p3 lab=vbp}
C {ipin.sym} 40 -570 0 0 {name=p4 lab=inp}
C {ipin.sym} 40 -540 0 0 {name=p5 lab=inn}
C {opin.sym} 40 -510 0 0 {name=p6 lab=out}
T {INPUT PAIR} 260 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -630 0 1 {name=p7 lab=vdda}
C {lab_pin.sym} 440 -600 0 1 {name=p8 lab=vdda}
C {lab_pin.sym} 440 -570 0 1 {name=p9 lab=tail}
C {lab_pin.sym} 400 -600 0 0 {name=p10 lab=vbp}
T {one 4 um finger, 0.2 uA} 460 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=M1A l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -490 0 1 {name=p11 lab=tail}
C {lab_pin.sym} 220 -460 0 1 {name=p12 lab=vdda}
C {lab_pin.sym} 220 -430 0 1 {name=p13 lab=fold1}
C {lab_pin.sym} 180 -460 0 0 {name=p14 lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -460 0 0 {name=M1B l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -490 0 1 {name=p105 lab=tail}
C {lab_pin.sym} 340 -460 0 1 {name=p106 lab=vdda}
C {lab_pin.sym} 340 -430 0 1 {name=p107 lab=fold1}
C {lab_pin.sym} 300 -460 0 0 {name=p108 lab=inn}
T {2u / 1u units, two a side in an ABBA row: 4 um2 a side holds
gate current below 10 pA at ff and 70 C over the input range,
offset trimmed at 27 C} 100 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -460 0 0 {name=M2A l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -490 0 1 {name=p15 lab=tail}
C {lab_pin.sym} 480 -460 0 1 {name=p16 lab=vdda}
C {lab_pin.sym} 480 -430 0 1 {name=p17 lab=fold2}
C {lab_pin.sym} 440 -460 0 0 {name=p18 lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -460 0 0 {name=M2B l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -490 0 1 {name=p109 lab=tail}
C {lab_pin.sym} 600 -460 0 1 {name=p110 lab=vdda}
C {lab_pin.sym} 600 -430 0 1 {name=p111 lab=fold2}
C {lab_pin.sym} 560 -460 0 0 {name=p112 lab=inp}
T {matched to M1A and M1B} 620 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -490 0 1 {name=p113 lab=vdda}
C {lab_pin.sym} 720 -460 0 1 {name=p114 lab=vdda}
C {lab_pin.sym} 720 -430 0 1 {name=p115 lab=vdda}
C {lab_pin.sym} 680 -460 0 0 {name=p116 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 1 {name=p117 lab=vdda}
C {lab_pin.sym} 720 -380 0 1 {name=p118 lab=vdda}
C {lab_pin.sym} 720 -350 0 1 {name=p119 lab=vdda}
C {lab_pin.sym} 680 -380 0 0 {name=p120 lab=vdda}
T {M16 and M17: dummy units at the
ends of the pair row, on vdda} 620 -420 0 0 0.15 0.15 {}
T {SINKS} 260 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=M3A l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 1 {name=p19 lab=fold1}
C {lab_pin.sym} 280 -280 0 0 {name=p20 lab=vbn}
C {lab_pin.sym} 320 -280 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 320 -250 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=M3B l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=p23 lab=fold1}
C {lab_pin.sym} 280 -180 0 0 {name=p24 lab=vbn}
C {lab_pin.sym} 320 -180 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M3C l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=p27 lab=fold1}
C {lab_pin.sym} 280 -80 0 0 {name=p28 lab=vbn}
C {lab_pin.sym} 320 -80 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=p30 lab=vss}
T {three units of the M15 diode, 0.15 uA a side:
0.1 uA for the pair and 0.05 uA for the cascode} 100 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -280 0 0 {name=M4A l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -310 0 1 {name=p31 lab=fold2}
C {lab_pin.sym} 540 -280 0 0 {name=p32 lab=vbn}
C {lab_pin.sym} 580 -280 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 580 -250 0 1 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -180 0 0 {name=M4B l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -210 0 1 {name=p35 lab=fold2}
C {lab_pin.sym} 540 -180 0 0 {name=p36 lab=vbn}
C {lab_pin.sym} 580 -180 0 1 {name=p37 lab=vss}
C {lab_pin.sym} 580 -150 0 1 {name=p38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -80 0 0 {name=M4C l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -110 0 1 {name=p39 lab=fold2}
C {lab_pin.sym} 540 -80 0 0 {name=p40 lab=vbn}
C {lab_pin.sym} 580 -80 0 1 {name=p41 lab=vss}
C {lab_pin.sym} 580 -50 0 1 {name=p42 lab=vss}
T {matched to M3A-M3C} 600 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=M18 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=p121 lab=vss}
C {lab_pin.sym} 680 -180 0 0 {name=p122 lab=vss}
C {lab_pin.sym} 720 -180 0 1 {name=p123 lab=vss}
C {lab_pin.sym} 720 -150 0 1 {name=p124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=M19 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=p125 lab=vss}
C {lab_pin.sym} 680 -80 0 0 {name=p126 lab=vss}
C {lab_pin.sym} 720 -80 0 1 {name=p127 lab=vss}
C {lab_pin.sym} 720 -50 0 1 {name=p128 lab=vss}
T {M18 and M19: dummy units at the ends of the row of
nine 2u / 8u units (sinks, M8, M15, M9), on vss} 620 -20 0 0 0.15 0.15 {}
T {CASCODES AND LOAD} 780 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -600 0 0 {name=M10 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -630 0 1 {name=p43 lab=vdda}
C {lab_pin.sym} 840 -600 0 1 {name=p44 lab=vdda}
C {lab_pin.sym} 840 -570 0 1 {name=p45 lab=upper1}
C {lab_pin.sym} 800 -600 0 0 {name=p46 lab=load}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -500 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -530 0 1 {name=p47 lab=upper1}
C {lab_pin.sym} 840 -500 0 1 {name=p48 lab=vdda}
C {lab_pin.sym} 840 -470 0 1 {name=p49 lab=load}
C {lab_pin.sym} 800 -500 0 0 {name=p50 lab=load}
T {self-cascode load: the 8u / 1u top device (one finger) is 32 times
stronger than the 2u / 8u one below, which then sits near
the edge of saturation and lifts the load resistance,
about 5 dB of first-stage gain over a single device} 660 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -600 0 0 {name=M11 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 1 {name=p51 lab=vdda}
C {lab_pin.sym} 1100 -600 0 1 {name=p52 lab=vdda}
C {lab_pin.sym} 1100 -570 0 1 {name=p53 lab=upper2}
C {lab_pin.sym} 1060 -600 0 0 {name=p54 lab=load}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -500 0 0 {name=M13 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -530 0 1 {name=p55 lab=upper2}
C {lab_pin.sym} 1100 -500 0 1 {name=p56 lab=vdda}
C {lab_pin.sym} 1100 -470 0 1 {name=p57 lab=stage1}
C {lab_pin.sym} 1060 -500 0 0 {name=p58 lab=load}
T {matched to M10 and M12} 1120 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -330 0 0 {name=M8 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -360 0 1 {name=p59 lab=load}
C {lab_pin.sym} 800 -330 0 0 {name=p60 lab=vcn}
C {lab_pin.sym} 840 -330 0 1 {name=p61 lab=vss}
C {lab_pin.sym} 840 -300 0 1 {name=p62 lab=fold1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -330 0 0 {name=M9 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -360 0 1 {name=p63 lab=stage1}
C {lab_pin.sym} 1060 -330 0 0 {name=p64 lab=vcn}
C {lab_pin.sym} 1100 -330 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 1100 -300 0 1 {name=p66 lab=fold2}
T {2u / 8u unit at 0.05 uA holds the fold nodes
0.12 V to 0.18 V above vss, which leaves the pair
0.28 V of drain headroom at 75 mV at ff_hot} 860 -290 0 0 0.15 0.15 {}
T {CASCODE BIAS} 1300 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -600 0 0 {name=M14 l=6.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -630 0 1 {name=p67 lab=vdda}
C {lab_pin.sym} 1360 -600 0 1 {name=p68 lab=vdda}
C {lab_pin.sym} 1360 -570 0 1 {name=p69 lab=vcn}
C {lab_pin.sym} 1320 -600 0 0 {name=p70 lab=vbp}
T {0.05 uA from one 3u / 6.5u finger, as wide as the bias
diode, so that its third holds over the corners} 1380 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -330 0 0 {name=M15 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -360 0 1 {name=p73 lab=vbn}
C {lab_pin.sym} 1320 -330 0 0 {name=p74 lab=vbn}
C {lab_pin.sym} 1360 -330 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 1360 -300 0 1 {name=p76 lab=vss}
T {diode, the NMOS unit of the sinks} 1380 -300 0 0 0.15 0.15 {}
T {SECOND STAGE} 1640 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -600 0 0 {name=M7 l=2u w=26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 1 {name=p77 lab=vdda}
C {lab_pin.sym} 1700 -600 0 1 {name=p78 lab=vdda}
C {lab_pin.sym} 1700 -570 0 1 {name=p79 lab=out}
C {lab_pin.sym} 1660 -600 0 0 {name=p80 lab=stage1}
T {two fingers of 13u / 2u, in weak inversion at 1.2 uA
for gm, with a gate level that leaves the load
0.28 V at ff_hot} 1720 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -330 0 0 {name=M6 l=8u w=16.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -360 0 1 {name=p81 lab=out}
C {lab_pin.sym} 1660 -330 0 0 {name=p82 lab=vbn}
C {lab_pin.sym} 1700 -330 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 1700 -300 0 1 {name=p84 lab=vss}
T {one 16.5u / 8u finger, a sink of about 1.2 uA at 0.3 V (tt),
12 times one input device for phase margin. A wide finger carries
2.7 times the current per um of the 2 um unit (2.2 to 3.2 over the corners).} 1720 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1960 -600 0 0 {name=R2_1 w=0.5e-6 l=21.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -630 0 0 {name=p262 lab=stage1}
C {lab_pin.sym} 1960 -570 0 0 {name=p263 lab=zero1}
C {sg13g2_pr/rhigh.sym} 2020 -600 0 0 {name=R2_2 w=0.5e-6 l=21.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -630 0 0 {name=p264 lab=zero1}
C {lab_pin.sym} 2020 -570 0 0 {name=p265 lab=zero2}
C {sg13g2_pr/rhigh.sym} 2080 -600 0 0 {name=R2_3 w=0.5e-6 l=21.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -630 0 0 {name=p266 lab=zero2}
C {lab_pin.sym} 2080 -570 0 0 {name=p267 lab=zero3}
C {sg13g2_pr/rhigh.sym} 2140 -600 0 0 {name=R2_4 w=0.5e-6 l=21.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 -630 0 0 {name=p268 lab=zero3}
C {lab_pin.sym} 2140 -570 0 0 {name=p269 lab=zero4}
C {sg13g2_pr/rhigh.sym} 2200 -600 0 0 {name=R2_5 w=0.5e-6 l=21.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -630 0 0 {name=p270 lab=zero4}
C {lab_pin.sym} 2200 -570 0 0 {name=p271 lab=zero5}
C {sg13g2_pr/rhigh.sym} 2260 -600 0 0 {name=R2_6 w=0.5e-6 l=21.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 -630 0 0 {name=p272 lab=zero5}
C {lab_pin.sym} 2260 -570 0 0 {name=p273 lab=zero6}
C {sg13g2_pr/rhigh.sym} 2320 -600 0 0 {name=R2_7 w=0.5e-6 l=21.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 -630 0 0 {name=p274 lab=zero6}
C {lab_pin.sym} 2320 -570 0 0 {name=p275 lab=zero}
T {R2: 7 straight 21.35 um units in series, 0.49 MOhm, 13 times 1/gm7 at tt,
places the zero just below the unity-gain frequency} 1960 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1960 -460 0 0 {name=C1A model=cap_cmim w=21.47e-6 l=21.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -490 0 0 {name=p87 lab=zero}
C {lab_pin.sym} 1960 -430 0 0 {name=p88 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2040 -460 0 0 {name=C1B model=cap_cmim w=21.47e-6 l=21.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 -490 0 0 {name=p302 lab=zero}
C {lab_pin.sym} 2040 -430 0 0 {name=p303 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2120 -460 0 0 {name=C1C model=cap_cmim w=21.47e-6 l=21.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -490 0 0 {name=p304 lab=zero}
C {lab_pin.sym} 2120 -430 0 0 {name=p305 lab=out}
C {sg13g2_pr/cap_cmim.sym} 2200 -460 0 0 {name=C1D model=cap_cmim w=21.47e-6 l=21.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -490 0 0 {name=p306 lab=zero}
C {lab_pin.sym} 2200 -430 0 0 {name=p307 lab=out}
T {2.78 pF Miller capacitor in four 21.47 um units,
top plates on zero} 1960 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1300 220 0 0 {name=R1_1 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 190 0 0 {name=p202 lab=vcn}
C {lab_pin.sym} 1300 250 0 0 {name=p203 lab=vcn1}
C {sg13g2_pr/rhigh.sym} 1360 220 0 0 {name=R1_2 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 190 0 0 {name=p204 lab=vcn1}
C {lab_pin.sym} 1360 250 0 0 {name=p205 lab=vcn2}
C {sg13g2_pr/rhigh.sym} 1420 220 0 0 {name=R1_3 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 190 0 0 {name=p206 lab=vcn2}
C {lab_pin.sym} 1420 250 0 0 {name=p207 lab=vcn3}
C {sg13g2_pr/rhigh.sym} 1480 220 0 0 {name=R1_4 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 190 0 0 {name=p208 lab=vcn3}
C {lab_pin.sym} 1480 250 0 0 {name=p209 lab=vcn4}
C {sg13g2_pr/rhigh.sym} 1540 220 0 0 {name=R1_5 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 190 0 0 {name=p210 lab=vcn4}
C {lab_pin.sym} 1540 250 0 0 {name=p211 lab=vcn5}
C {sg13g2_pr/rhigh.sym} 1600 220 0 0 {name=R1_6 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 190 0 0 {name=p212 lab=vcn5}
C {lab_pin.sym} 1600 250 0 0 {name=p213 lab=vcn6}
C {sg13g2_pr/rhigh.sym} 1660 220 0 0 {name=R1_7 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 190 0 0 {name=p214 lab=vcn6}
C {lab_pin.sym} 1660 250 0 0 {name=p215 lab=vcn7}
C {sg13g2_pr/rhigh.sym} 1720 220 0 0 {name=R1_8 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 190 0 0 {name=p216 lab=vcn7}
C {lab_pin.sym} 1720 250 0 0 {name=p217 lab=vcn8}
C {sg13g2_pr/rhigh.sym} 1780 220 0 0 {name=R1_9 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 190 0 0 {name=p218 lab=vcn8}
C {lab_pin.sym} 1780 250 0 0 {name=p219 lab=vcn9}
C {sg13g2_pr/rhigh.sym} 1840 220 0 0 {name=R1_10 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 190 0 0 {name=p220 lab=vcn9}
C {lab_pin.sym} 1840 250 0 0 {name=p221 lab=vcn10}
C {sg13g2_pr/rhigh.sym} 1900 220 0 0 {name=R1_11 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 190 0 0 {name=p222 lab=vcn10}
C {lab_pin.sym} 1900 250 0 0 {name=p223 lab=vcn11}
C {sg13g2_pr/rhigh.sym} 1960 220 0 0 {name=R1_12 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 190 0 0 {name=p224 lab=vcn11}
C {lab_pin.sym} 1960 250 0 0 {name=p225 lab=vcn12}
C {sg13g2_pr/rhigh.sym} 2020 220 0 0 {name=R1_13 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 190 0 0 {name=p226 lab=vcn12}
C {lab_pin.sym} 2020 250 0 0 {name=p227 lab=vcn13}
C {sg13g2_pr/rhigh.sym} 1300 340 0 0 {name=R1_14 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 310 0 0 {name=p228 lab=vcn13}
C {lab_pin.sym} 1300 370 0 0 {name=p229 lab=vcn14}
C {sg13g2_pr/rhigh.sym} 1360 340 0 0 {name=R1_15 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 310 0 0 {name=p230 lab=vcn14}
C {lab_pin.sym} 1360 370 0 0 {name=p231 lab=vcn15}
C {sg13g2_pr/rhigh.sym} 1420 340 0 0 {name=R1_16 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 310 0 0 {name=p232 lab=vcn15}
C {lab_pin.sym} 1420 370 0 0 {name=p233 lab=vcn16}
C {sg13g2_pr/rhigh.sym} 1480 340 0 0 {name=R1_17 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 310 0 0 {name=p234 lab=vcn16}
C {lab_pin.sym} 1480 370 0 0 {name=p235 lab=vcn17}
C {sg13g2_pr/rhigh.sym} 1540 340 0 0 {name=R1_18 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 310 0 0 {name=p236 lab=vcn17}
C {lab_pin.sym} 1540 370 0 0 {name=p237 lab=vcn18}
C {sg13g2_pr/rhigh.sym} 1600 340 0 0 {name=R1_19 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 310 0 0 {name=p238 lab=vcn18}
C {lab_pin.sym} 1600 370 0 0 {name=p239 lab=vcn19}
C {sg13g2_pr/rhigh.sym} 1660 340 0 0 {name=R1_20 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 310 0 0 {name=p240 lab=vcn19}
C {lab_pin.sym} 1660 370 0 0 {name=p241 lab=vcn20}
C {sg13g2_pr/rhigh.sym} 1720 340 0 0 {name=R1_21 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 310 0 0 {name=p242 lab=vcn20}
C {lab_pin.sym} 1720 370 0 0 {name=p243 lab=vcn21}
C {sg13g2_pr/rhigh.sym} 1780 340 0 0 {name=R1_22 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 310 0 0 {name=p244 lab=vcn21}
C {lab_pin.sym} 1780 370 0 0 {name=p245 lab=vcn22}
C {sg13g2_pr/rhigh.sym} 1840 340 0 0 {name=R1_23 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 310 0 0 {name=p246 lab=vcn22}
C {lab_pin.sym} 1840 370 0 0 {name=p247 lab=vcn23}
C {sg13g2_pr/rhigh.sym} 1900 340 0 0 {name=R1_24 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 310 0 0 {name=p248 lab=vcn23}
C {lab_pin.sym} 1900 370 0 0 {name=p249 lab=vcn24}
C {sg13g2_pr/rhigh.sym} 1960 340 0 0 {name=R1_25 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 310 0 0 {name=p250 lab=vcn24}
C {lab_pin.sym} 1960 370 0 0 {name=p251 lab=vcn25}
C {sg13g2_pr/rhigh.sym} 2020 340 0 0 {name=R1_26 w=0.5e-6 l=33.93e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 310 0 0 {name=p252 lab=vcn25}
C {lab_pin.sym} 2020 370 0 0 {name=p253 lab=vbn}
T {R1: 26 straight 33.93 um units in series, 2.86 MOhm at tt. It sets vcn 0.14 V above
vbn at tt, and the drop tracks kT/q, since the bias current comes from the same rhigh.} 1300 140 0 0 0.15 0.15 {}
