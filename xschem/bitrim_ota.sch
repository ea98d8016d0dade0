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
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 0 {name=M5 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -630 0 1 {name=p7 lab=vdda}
C {lab_pin.sym} 440 -600 0 1 {name=p8 lab=vdda}
C {lab_pin.sym} 440 -570 0 1 {name=p9 lab=tail}
C {lab_pin.sym} 400 -600 0 0 {name=p10 lab=vbp}
T {four source fingers, 0.2 uA} 460 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -460 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=p11 lab=tail}
C {lab_pin.sym} 320 -460 0 1 {name=p12 lab=vdda}
C {lab_pin.sym} 320 -430 0 1 {name=p13 lab=fold1}
C {lab_pin.sym} 280 -460 0 0 {name=p14 lab=inn}
T {4 um2 each: gate current below 10 pA at ff and
70 C over the input range, offset trimmed at 27 C} 100 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -460 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -490 0 1 {name=p15 lab=tail}
C {lab_pin.sym} 580 -460 0 1 {name=p16 lab=vdda}
C {lab_pin.sym} 580 -430 0 1 {name=p17 lab=fold2}
C {lab_pin.sym} 540 -460 0 0 {name=p18 lab=inp}
T {matched to M1} 600 -480 0 0 0.15 0.15 {}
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
T {CASCODES AND LOAD} 780 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -600 0 0 {name=M10 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -630 0 1 {name=p43 lab=vdda}
C {lab_pin.sym} 840 -600 0 1 {name=p44 lab=vdda}
C {lab_pin.sym} 840 -570 0 1 {name=p45 lab=upper1}
C {lab_pin.sym} 800 -600 0 0 {name=p46 lab=load}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -500 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -530 0 1 {name=p47 lab=upper1}
C {lab_pin.sym} 840 -500 0 1 {name=p48 lab=vdda}
C {lab_pin.sym} 840 -470 0 1 {name=p49 lab=load}
C {lab_pin.sym} 800 -500 0 0 {name=p50 lab=load}
T {self-cascode load: the 8u / 1u top device is 32 times
stronger than the 2u / 8u one below, which then sits near
the edge of saturation and lifts the load resistance,
about 5 dB of first-stage gain over a single device} 660 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -600 0 0 {name=M11 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 1 {name=p51 lab=vdda}
C {lab_pin.sym} 1100 -600 0 1 {name=p52 lab=vdda}
C {lab_pin.sym} 1100 -570 0 1 {name=p53 lab=upper2}
C {lab_pin.sym} 1060 -600 0 0 {name=p54 lab=load}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -500 0 0 {name=M13 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -600 0 0 {name=M14 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -630 0 1 {name=p67 lab=vdda}
C {lab_pin.sym} 1360 -600 0 1 {name=p68 lab=vdda}
C {lab_pin.sym} 1360 -570 0 1 {name=p69 lab=vcn}
C {lab_pin.sym} 1320 -600 0 0 {name=p70 lab=vbp}
T {one source finger, 0.05 uA} 1380 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1360 -460 0 0 {name=R1 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1360 -490 0 0 {name=p71 lab=vcn}
C {lab_pin.sym} 1360 -430 0 0 {name=p72 lab=vbn}
T {about 2.6 MOhm, sets vcn 0.14 V above vbn at tt.
The drop tracks kT/q, since the bias current
comes from the same rhigh.} 1380 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -330 0 0 {name=M15 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -360 0 1 {name=p73 lab=vbn}
C {lab_pin.sym} 1320 -330 0 0 {name=p74 lab=vbn}
C {lab_pin.sym} 1360 -330 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 1360 -300 0 1 {name=p76 lab=vss}
T {diode, the NMOS unit of the sinks and M6} 1380 -300 0 0 0.15 0.15 {}
T {SECOND STAGE} 1640 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -600 0 0 {name=M7 l=2u w=26u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 1 {name=p77 lab=vdda}
C {lab_pin.sym} 1700 -600 0 1 {name=p78 lab=vdda}
C {lab_pin.sym} 1700 -570 0 1 {name=p79 lab=out}
C {lab_pin.sym} 1660 -600 0 0 {name=p80 lab=stage1}
T {26 fingers of 1u / 2u, in weak inversion at 1.2 uA
for gm, with a gate level that leaves the load
0.28 V at ff_hot} 1720 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -330 0 0 {name=M6 l=8u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -360 0 1 {name=p81 lab=out}
C {lab_pin.sym} 1660 -330 0 0 {name=p82 lab=vbn}
C {lab_pin.sym} 1700 -330 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 1700 -300 0 1 {name=p84 lab=vss}
T {22 fingers of the M15 unit, a sink of about 1.2 uA
at 0.3 V, 12 times one input device for phase margin} 1720 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1960 -600 0 0 {name=R2 w=0.5e-6 l=20.85e-6 model=rhigh body=vss spiceprefix=X b=6 m=1}
C {lab_pin.sym} 1960 -630 0 0 {name=p85 lab=stage1}
C {lab_pin.sym} 1960 -570 0 0 {name=p86 lab=zero}
T {about 0.44 MOhm, 13 times 1/gm7 at tt,
places the zero just below the unity-gain frequency} 1980 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1960 -460 0 0 {name=C1 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -490 0 0 {name=p87 lab=zero}
C {lab_pin.sym} 1960 -430 0 0 {name=p88 lab=out}
T {2.8 pF Miller capacitor} 1980 -460 0 0 0.15 0.15 {}
T {WIRE LOADS} 780 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 820 140 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 820 110 0 0 {name=p89 lab=out}
C {lab_pin.sym} 820 170 0 0 {name=p90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 140 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 110 0 0 {name=p91 lab=stage1}
C {lab_pin.sym} 960 170 0 0 {name=p92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 140 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 110 0 0 {name=p93 lab=tail}
C {lab_pin.sym} 1100 170 0 0 {name=p94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 140 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 110 0 0 {name=p95 lab=load}
C {lab_pin.sym} 1240 170 0 0 {name=p96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 140 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1380 110 0 0 {name=p97 lab=fold1}
C {lab_pin.sym} 1380 170 0 0 {name=p98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 140 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 110 0 0 {name=p99 lab=fold2}
C {lab_pin.sym} 1520 170 0 0 {name=p100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 140 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1660 110 0 0 {name=p101 lab=vbn}
C {lab_pin.sym} 1660 170 0 0 {name=p102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 140 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 110 0 0 {name=p103 lab=vcn}
C {lab_pin.sym} 1800 170 0 0 {name=p104 lab=vss}
