v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER} 40 -560 0 0 0.4 0.4 {}
T {About 0.15 uA a branch at tt, set by n Vt ln 8 across R1. The loop devices run in weak inversion.
vbp is the gate voltage for the OTA's PMOS sources, single fingers at least as wide as M3 (3u / 2u).} 40 -520 0 0 0.2 0.2 {}
C {iopin.sym} 40 -440 0 0 {name=p1 lab=vdda}
C {iopin.sym} 40 -410 0 0 {name=p2 lab=vss}
C {opin.sym} 40 -380 0 0 {name=p3 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M3 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=p4 lab=vdda}
C {lab_pin.sym} 320 -300 0 1 {name=p5 lab=vdda}
C {lab_pin.sym} 320 -270 0 1 {name=p6 lab=vbp}
C {lab_pin.sym} 280 -300 0 0 {name=p7 lab=vbp}
T {diode for vbp, one 3 um finger
for a 4 / 3 ratio to the OTA's tail} 340 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=M4 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 -150 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1420 -180 0 1 {name=p140 lab=vss}
C {lab_pin.sym} -1460 -150 0 0 {name=p141 lab=vss}
C {lab_pin.sym} -1420 -150 0 1 {name=p142 lab=vss}
C {lab_pin.sym} -1420 -120 0 1 {name=p143 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -150 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -180 0 1 {name=p150 lab=vss}
C {lab_pin.sym} -200 -150 0 0 {name=p151 lab=vss}
C {lab_pin.sym} -160 -150 0 1 {name=p152 lab=vss}
C {lab_pin.sym} -160 -120 0 1 {name=p153 lab=vss}
T {M8 and M9: dummy units at the ends of the
array, every terminal on vss} -1440 -240 0 0 0.15 0.15 {}
T {eight separate units of M2 in parallel, so the loop gain is about 8
below the operating point and the nine units match in a common-centroid array} -1320 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -150 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -180 0 1 {name=p16 lab=vbn}
C {lab_pin.sym} 540 -150 0 0 {name=p17 lab=vbn}
C {lab_pin.sym} 580 -150 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 580 -120 0 1 {name=p19 lab=vss}
T {1u / 4u unit of the 1:8 pair, which keeps vbn
near 0.25 V, well clear of its off level} 600 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 40 0 0 {name=R1_1 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 10 0 0 {name=p202 lab=deg}
C {lab_pin.sym} 200 70 0 0 {name=p203 lab=deg1}
C {sg13g2_pr/rhigh.sym} 280 40 0 0 {name=R1_2 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 10 0 0 {name=p204 lab=deg1}
C {lab_pin.sym} 280 70 0 0 {name=p205 lab=deg2}
C {sg13g2_pr/rhigh.sym} 360 40 0 0 {name=R1_3 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 10 0 0 {name=p206 lab=deg2}
C {lab_pin.sym} 360 70 0 0 {name=p207 lab=deg3}
C {sg13g2_pr/rhigh.sym} 440 40 0 0 {name=R1_4 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 10 0 0 {name=p208 lab=deg3}
C {lab_pin.sym} 440 70 0 0 {name=p209 lab=deg4}
C {sg13g2_pr/rhigh.sym} 520 40 0 0 {name=R1_5 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 10 0 0 {name=p210 lab=deg4}
C {lab_pin.sym} 520 70 0 0 {name=p211 lab=deg5}
C {sg13g2_pr/rhigh.sym} 600 40 0 0 {name=R1_6 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 10 0 0 {name=p212 lab=deg5}
C {lab_pin.sym} 600 70 0 0 {name=p213 lab=deg6}
C {sg13g2_pr/rhigh.sym} 680 40 0 0 {name=R1_7 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 10 0 0 {name=p214 lab=deg6}
C {lab_pin.sym} 680 70 0 0 {name=p215 lab=deg7}
C {sg13g2_pr/rhigh.sym} 760 40 0 0 {name=R1_8 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 10 0 0 {name=p216 lab=deg7}
C {lab_pin.sym} 760 70 0 0 {name=p217 lab=deg8}
C {sg13g2_pr/rhigh.sym} 840 40 0 0 {name=R1_9 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 10 0 0 {name=p218 lab=deg8}
C {lab_pin.sym} 840 70 0 0 {name=p219 lab=deg9}
C {sg13g2_pr/rhigh.sym} 920 40 0 0 {name=R1_10 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 10 0 0 {name=p220 lab=deg9}
C {lab_pin.sym} 920 70 0 0 {name=p221 lab=deg10}
C {sg13g2_pr/rhigh.sym} 1000 40 0 0 {name=R1_11 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 10 0 0 {name=p222 lab=deg10}
C {lab_pin.sym} 1000 70 0 0 {name=p223 lab=deg11}
C {sg13g2_pr/rhigh.sym} 1080 40 0 0 {name=R1_12 w=0.5e-6 l=14.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 10 0 0 {name=p224 lab=deg11}
C {lab_pin.sym} 1080 70 0 0 {name=p225 lab=vss}
T {R1: twelve straight 14.04 um units in series, 0.55 MOhm at tt, as the former
bent resistor. It sets the bias to 0.3 uA from vdda. Straight units draw as one row.} 200 90 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=M7 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 1 {name=p26 lab=vdda}
C {lab_pin.sym} 1080 -300 0 1 {name=p27 lab=vdda}
C {lab_pin.sym} 1080 -270 0 1 {name=p28 lab=vbn}
C {lab_pin.sym} 1040 -300 0 0 {name=p29 lab=sense}
T {0.3u / 4u, the W/L of a minimum-width 2 um device in the
narrowest form that draws clean; it feeds M2 a few nA while vdda is still low} 1100 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M6 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=p30 lab=sense}
C {lab_pin.sym} 780 -150 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=p32 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=p33 lab=vss}
T {0.3u / 8u, gate at vss; its leakage stays far
below M5's current at every corner} 840 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1060 -150 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 0 {name=p34 lab=sense}
C {lab_pin.sym} 1060 -120 0 0 {name=p35 lab=vss}
T {0.22 pF, far above the gate and junction
coupling of sense to vdda} 1080 -100 0 0 0.15 0.15 {}
