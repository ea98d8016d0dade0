v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER} 40 -560 0 0 0.4 0.4 {}
T {About 0.15 uA a branch at tt, set by n Vt ln 8 across R1. The loop devices run in weak inversion.
vbp is the gate voltage for the OTA's PMOS sources, which repeat the M3 finger (1u / 2u).} 40 -520 0 0 0.2 0.2 {}
C {iopin.sym} 40 -440 0 0 {name=p1 lab=vdda}
C {iopin.sym} 40 -410 0 0 {name=p2 lab=vss}
C {opin.sym} 40 -380 0 0 {name=p3 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M3 l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=p4 lab=vdda}
C {lab_pin.sym} 320 -300 0 1 {name=p5 lab=vdda}
C {lab_pin.sym} 320 -270 0 1 {name=p6 lab=vbp}
C {lab_pin.sym} 280 -300 0 0 {name=p7 lab=vbp}
T {diode for vbp, three fingers of the
OTA's source unit for a 4 / 3 tail ratio} 340 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=M4 l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=p8 lab=vdda}
C {lab_pin.sym} 580 -300 0 1 {name=p9 lab=vdda}
C {lab_pin.sym} 580 -270 0 1 {name=p10 lab=vbn}
C {lab_pin.sym} 540 -300 0 0 {name=p11 lab=vbp}
T {1:1 copy of M3} 600 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -150 0 0 {name=M1A l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -180 0 1 {name=p105 lab=vbp}
C {lab_pin.sym} -1320 -150 0 0 {name=p106 lab=vbn}
C {lab_pin.sym} -1280 -150 0 1 {name=p107 lab=vss}
C {lab_pin.sym} -1280 -120 0 1 {name=p108 lab=deg}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 -150 0 0 {name=M1B l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1140 -180 0 1 {name=p109 lab=vbp}
C {lab_pin.sym} -1180 -150 0 0 {name=p110 lab=vbn}
C {lab_pin.sym} -1140 -150 0 1 {name=p111 lab=vss}
C {lab_pin.sym} -1140 -120 0 1 {name=p112 lab=deg}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 -150 0 0 {name=M1C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1000 -180 0 1 {name=p113 lab=vbp}
C {lab_pin.sym} -1040 -150 0 0 {name=p114 lab=vbn}
C {lab_pin.sym} -1000 -150 0 1 {name=p115 lab=vss}
C {lab_pin.sym} -1000 -120 0 1 {name=p116 lab=deg}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 -150 0 0 {name=M1D l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -860 -180 0 1 {name=p117 lab=vbp}
C {lab_pin.sym} -900 -150 0 0 {name=p118 lab=vbn}
C {lab_pin.sym} -860 -150 0 1 {name=p119 lab=vss}
C {lab_pin.sym} -860 -120 0 1 {name=p120 lab=deg}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -150 0 0 {name=M1E l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -180 0 1 {name=p121 lab=vbp}
C {lab_pin.sym} -760 -150 0 0 {name=p122 lab=vbn}
C {lab_pin.sym} -720 -150 0 1 {name=p123 lab=vss}
C {lab_pin.sym} -720 -120 0 1 {name=p124 lab=deg}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -150 0 0 {name=M1F l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -180 0 1 {name=p125 lab=vbp}
C {lab_pin.sym} -620 -150 0 0 {name=p126 lab=vbn}
C {lab_pin.sym} -580 -150 0 1 {name=p127 lab=vss}
C {lab_pin.sym} -580 -120 0 1 {name=p128 lab=deg}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -150 0 0 {name=M1G l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -180 0 1 {name=p129 lab=vbp}
C {lab_pin.sym} -480 -150 0 0 {name=p130 lab=vbn}
C {lab_pin.sym} -440 -150 0 1 {name=p131 lab=vss}
C {lab_pin.sym} -440 -120 0 1 {name=p132 lab=deg}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -150 0 0 {name=M1H l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -180 0 1 {name=p133 lab=vbp}
C {lab_pin.sym} -340 -150 0 0 {name=p134 lab=vbn}
C {lab_pin.sym} -300 -150 0 1 {name=p135 lab=vss}
C {lab_pin.sym} -300 -120 0 1 {name=p136 lab=deg}
T {eight separate units of M2 in parallel, so the loop gain is about 8
below the operating point and the nine units match in a common-centroid array} -1320 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -150 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -180 0 1 {name=p16 lab=vbn}
C {lab_pin.sym} 540 -150 0 0 {name=p17 lab=vbn}
C {lab_pin.sym} 580 -150 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 580 -120 0 1 {name=p19 lab=vss}
T {1u / 4u unit of the 1:8 pair, which keeps vbn
near 0.25 V, well clear of its off level} 600 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 -20 0 0 {name=R1 w=0.5e-6 l=20.6e-6 model=rhigh body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 320 -50 0 0 {name=p20 lab=deg}
C {lab_pin.sym} 320 10 0 0 {name=p21 lab=vss}
T {about 0.5 MOhm at tt (170 um of 0.5 um rhigh);
sets the bias to 0.3 uA from vdda} 340 30 0 0 0.15 0.15 {}
T {START-UP} 760 -560 0 0 0.4 0.4 {}
T {C1 holds sense low while vdda ramps, so M7 feeds vbn until the loop runs
and M5 lifts sense to vdda. The branch is armed at power-up only.
M6 only leaks, to give sense a DC path, and draws at most 2 nA once the bias is up.} 760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=p22 lab=vdda}
C {lab_pin.sym} 820 -300 0 1 {name=p23 lab=vdda}
C {lab_pin.sym} 820 -270 0 1 {name=p24 lab=sense}
C {lab_pin.sym} 780 -300 0 0 {name=p25 lab=vbp}
T {one source finger, able to source
about 50 nA into sense once the loop runs} 840 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=M7 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 1 {name=p26 lab=vdda}
C {lab_pin.sym} 1080 -300 0 1 {name=p27 lab=vdda}
C {lab_pin.sym} 1080 -270 0 1 {name=p28 lab=vbn}
C {lab_pin.sym} 1040 -300 0 0 {name=p29 lab=sense}
T {minimum width; it feeds M2 a few nA
while vdda is still low} 1100 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M6 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=p30 lab=sense}
C {lab_pin.sym} 780 -150 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=p32 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=p33 lab=vss}
T {gate at vss; its leakage stays far
below M5's current at every corner} 840 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1060 -150 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 0 {name=p34 lab=sense}
C {lab_pin.sym} 1060 -120 0 0 {name=p35 lab=vss}
T {0.22 pF, far above the gate and junction
coupling of sense to vdda} 1080 -100 0 0 0.15 0.15 {}
T {WIRE LOADS} 40 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 120 200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=p36 lab=vbp}
C {lab_pin.sym} 120 230 0 0 {name=p37 lab=vss}
T {vbp line to the OTA} 140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=p38 lab=vbn}
C {lab_pin.sym} 320 230 0 0 {name=p39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=p40 lab=deg}
C {lab_pin.sym} 520 230 0 0 {name=p41 lab=vss}
