v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {RC LADDER} 40 -520 0 0 0.4 0.4 {}
T {Typed out by bitrim_ladder.py beside this schematic. Units are 0.5 um
by 91.73 um (0.297 MOhm) without bends. That unit puts all four sections within
1.5% of 0.60, 1.80, 4.81 and 10.0 MOhm with counts of 2, 6, 16 and 34, and the
node taps, 2, 8 and 24 units from the input, lie on one edge of the drawn units.
Each resistor's own capacitance lies along it, and the extraction adds the wiring.} 40 -480 0 0 0.2 0.2 {}
C {ipin.sym} 40 -330 0 0 {name=p1 lab=in}
C {opin.sym} 40 -300 0 0 {name=p2 lab=out}
C {iopin.sym} 40 -270 0 0 {name=p3 lab=vss}
T {R1: 2 units, 0.595 MOhm. R1/1000 sets the driver size.} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -100 0 0 {name=R1_1 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l1 lab=in}
C {lab_pin.sym} 200 -70 0 0 {name=l2 lab=r1_1}
C {sg13g2_pr/rhigh.sym} 280 -100 0 0 {name=R1_2 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -130 0 0 {name=l3 lab=r1_1}
C {lab_pin.sym} 280 -70 0 0 {name=l4 lab=n1}
T {R2: 6 units, 1.78 MOhm, x3 taper} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 120 0 0 {name=R2_1 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 90 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 200 150 0 0 {name=l6 lab=r2_1}
C {sg13g2_pr/rhigh.sym} 280 120 0 0 {name=R2_2 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 90 0 0 {name=l7 lab=r2_1}
C {lab_pin.sym} 280 150 0 0 {name=l8 lab=r2_2}
C {sg13g2_pr/rhigh.sym} 360 120 0 0 {name=R2_3 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 90 0 0 {name=l9 lab=r2_2}
C {lab_pin.sym} 360 150 0 0 {name=l10 lab=r2_3}
C {sg13g2_pr/rhigh.sym} 440 120 0 0 {name=R2_4 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 90 0 0 {name=l11 lab=r2_3}
C {lab_pin.sym} 440 150 0 0 {name=l12 lab=r2_4}
C {sg13g2_pr/rhigh.sym} 520 120 0 0 {name=R2_5 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 90 0 0 {name=l13 lab=r2_4}
C {lab_pin.sym} 520 150 0 0 {name=l14 lab=r2_5}
C {sg13g2_pr/rhigh.sym} 600 120 0 0 {name=R2_6 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 90 0 0 {name=l15 lab=r2_5}
C {lab_pin.sym} 600 150 0 0 {name=l16 lab=n2}
T {R3: 16 units, 4.76 MOhm} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 340 0 0 {name=R3_1 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 310 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 200 370 0 0 {name=l18 lab=r3_1}
C {sg13g2_pr/rhigh.sym} 280 340 0 0 {name=R3_2 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 310 0 0 {name=l19 lab=r3_1}
C {lab_pin.sym} 280 370 0 0 {name=l20 lab=r3_2}
C {sg13g2_pr/rhigh.sym} 360 340 0 0 {name=R3_3 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 310 0 0 {name=l21 lab=r3_2}
C {lab_pin.sym} 360 370 0 0 {name=l22 lab=r3_3}
C {sg13g2_pr/rhigh.sym} 440 340 0 0 {name=R3_4 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 310 0 0 {name=l23 lab=r3_3}
C {lab_pin.sym} 440 370 0 0 {name=l24 lab=r3_4}
C {sg13g2_pr/rhigh.sym} 520 340 0 0 {name=R3_5 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 310 0 0 {name=l25 lab=r3_4}
C {lab_pin.sym} 520 370 0 0 {name=l26 lab=r3_5}
C {sg13g2_pr/rhigh.sym} 600 340 0 0 {name=R3_6 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 310 0 0 {name=l27 lab=r3_5}
C {lab_pin.sym} 600 370 0 0 {name=l28 lab=r3_6}
C {sg13g2_pr/rhigh.sym} 680 340 0 0 {name=R3_7 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 310 0 0 {name=l29 lab=r3_6}
C {lab_pin.sym} 680 370 0 0 {name=l30 lab=r3_7}
C {sg13g2_pr/rhigh.sym} 760 340 0 0 {name=R3_8 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 310 0 0 {name=l31 lab=r3_7}
C {lab_pin.sym} 760 370 0 0 {name=l32 lab=r3_8}
C {sg13g2_pr/rhigh.sym} 840 340 0 0 {name=R3_9 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 310 0 0 {name=l33 lab=r3_8}
C {lab_pin.sym} 840 370 0 0 {name=l34 lab=r3_9}
C {sg13g2_pr/rhigh.sym} 920 340 0 0 {name=R3_10 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 310 0 0 {name=l35 lab=r3_9}
C {lab_pin.sym} 920 370 0 0 {name=l36 lab=r3_10}
C {sg13g2_pr/rhigh.sym} 1000 340 0 0 {name=R3_11 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 310 0 0 {name=l37 lab=r3_10}
C {lab_pin.sym} 1000 370 0 0 {name=l38 lab=r3_11}
C {sg13g2_pr/rhigh.sym} 1080 340 0 0 {name=R3_12 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 310 0 0 {name=l39 lab=r3_11}
C {lab_pin.sym} 1080 370 0 0 {name=l40 lab=r3_12}
C {sg13g2_pr/rhigh.sym} 1160 340 0 0 {name=R3_13 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 310 0 0 {name=l41 lab=r3_12}
C {lab_pin.sym} 1160 370 0 0 {name=l42 lab=r3_13}
C {sg13g2_pr/rhigh.sym} 1240 340 0 0 {name=R3_14 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 310 0 0 {name=l43 lab=r3_13}
C {lab_pin.sym} 1240 370 0 0 {name=l44 lab=r3_14}
C {sg13g2_pr/rhigh.sym} 1320 340 0 0 {name=R3_15 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 310 0 0 {name=l45 lab=r3_14}
C {lab_pin.sym} 1320 370 0 0 {name=l46 lab=r3_15}
C {sg13g2_pr/rhigh.sym} 1400 340 0 0 {name=R3_16 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 310 0 0 {name=l47 lab=r3_15}
C {lab_pin.sym} 1400 370 0 0 {name=l48 lab=n3}
T {R4: 34 units, 10.1 MOhm, short of x3 so that the
last node stays above the resistor's own capacitance} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 560 0 0 {name=R4_1 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 530 0 0 {name=l49 lab=n3}
C {lab_pin.sym} 200 590 0 0 {name=l50 lab=r4_1}
C {sg13g2_pr/rhigh.sym} 280 560 0 0 {name=R4_2 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 530 0 0 {name=l51 lab=r4_1}
C {lab_pin.sym} 280 590 0 0 {name=l52 lab=r4_2}
C {sg13g2_pr/rhigh.sym} 360 560 0 0 {name=R4_3 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 530 0 0 {name=l53 lab=r4_2}
C {lab_pin.sym} 360 590 0 0 {name=l54 lab=r4_3}
C {sg13g2_pr/rhigh.sym} 440 560 0 0 {name=R4_4 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 530 0 0 {name=l55 lab=r4_3}
C {lab_pin.sym} 440 590 0 0 {name=l56 lab=r4_4}
C {sg13g2_pr/rhigh.sym} 520 560 0 0 {name=R4_5 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 530 0 0 {name=l57 lab=r4_4}
C {lab_pin.sym} 520 590 0 0 {name=l58 lab=r4_5}
C {sg13g2_pr/rhigh.sym} 600 560 0 0 {name=R4_6 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 530 0 0 {name=l59 lab=r4_5}
C {lab_pin.sym} 600 590 0 0 {name=l60 lab=r4_6}
C {sg13g2_pr/rhigh.sym} 680 560 0 0 {name=R4_7 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 530 0 0 {name=l61 lab=r4_6}
C {lab_pin.sym} 680 590 0 0 {name=l62 lab=r4_7}
C {sg13g2_pr/rhigh.sym} 760 560 0 0 {name=R4_8 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 530 0 0 {name=l63 lab=r4_7}
C {lab_pin.sym} 760 590 0 0 {name=l64 lab=r4_8}
C {sg13g2_pr/rhigh.sym} 840 560 0 0 {name=R4_9 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 530 0 0 {name=l65 lab=r4_8}
C {lab_pin.sym} 840 590 0 0 {name=l66 lab=r4_9}
C {sg13g2_pr/rhigh.sym} 920 560 0 0 {name=R4_10 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 530 0 0 {name=l67 lab=r4_9}
C {lab_pin.sym} 920 590 0 0 {name=l68 lab=r4_10}
C {sg13g2_pr/rhigh.sym} 1000 560 0 0 {name=R4_11 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 530 0 0 {name=l69 lab=r4_10}
C {lab_pin.sym} 1000 590 0 0 {name=l70 lab=r4_11}
C {sg13g2_pr/rhigh.sym} 1080 560 0 0 {name=R4_12 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 530 0 0 {name=l71 lab=r4_11}
C {lab_pin.sym} 1080 590 0 0 {name=l72 lab=r4_12}
C {sg13g2_pr/rhigh.sym} 1160 560 0 0 {name=R4_13 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 530 0 0 {name=l73 lab=r4_12}
C {lab_pin.sym} 1160 590 0 0 {name=l74 lab=r4_13}
C {sg13g2_pr/rhigh.sym} 1240 560 0 0 {name=R4_14 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 530 0 0 {name=l75 lab=r4_13}
C {lab_pin.sym} 1240 590 0 0 {name=l76 lab=r4_14}
C {sg13g2_pr/rhigh.sym} 1320 560 0 0 {name=R4_15 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 530 0 0 {name=l77 lab=r4_14}
C {lab_pin.sym} 1320 590 0 0 {name=l78 lab=r4_15}
C {sg13g2_pr/rhigh.sym} 1400 560 0 0 {name=R4_16 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 530 0 0 {name=l79 lab=r4_15}
C {lab_pin.sym} 1400 590 0 0 {name=l80 lab=r4_16}
C {sg13g2_pr/rhigh.sym} 1480 560 0 0 {name=R4_17 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 530 0 0 {name=l81 lab=r4_16}
C {lab_pin.sym} 1480 590 0 0 {name=l82 lab=r4_17}
C {sg13g2_pr/rhigh.sym} 1560 560 0 0 {name=R4_18 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 530 0 0 {name=l83 lab=r4_17}
C {lab_pin.sym} 1560 590 0 0 {name=l84 lab=r4_18}
C {sg13g2_pr/rhigh.sym} 1640 560 0 0 {name=R4_19 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 530 0 0 {name=l85 lab=r4_18}
C {lab_pin.sym} 1640 590 0 0 {name=l86 lab=r4_19}
C {sg13g2_pr/rhigh.sym} 1720 560 0 0 {name=R4_20 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 530 0 0 {name=l87 lab=r4_19}
C {lab_pin.sym} 1720 590 0 0 {name=l88 lab=r4_20}
C {sg13g2_pr/rhigh.sym} 1800 560 0 0 {name=R4_21 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 530 0 0 {name=l89 lab=r4_20}
C {lab_pin.sym} 1800 590 0 0 {name=l90 lab=r4_21}
C {sg13g2_pr/rhigh.sym} 1880 560 0 0 {name=R4_22 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 530 0 0 {name=l91 lab=r4_21}
C {lab_pin.sym} 1880 590 0 0 {name=l92 lab=r4_22}
C {sg13g2_pr/rhigh.sym} 1960 560 0 0 {name=R4_23 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 530 0 0 {name=l93 lab=r4_22}
C {lab_pin.sym} 1960 590 0 0 {name=l94 lab=r4_23}
C {sg13g2_pr/rhigh.sym} 2040 560 0 0 {name=R4_24 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 530 0 0 {name=l95 lab=r4_23}
C {lab_pin.sym} 2040 590 0 0 {name=l96 lab=r4_24}
C {sg13g2_pr/rhigh.sym} 2120 560 0 0 {name=R4_25 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 530 0 0 {name=l97 lab=r4_24}
C {lab_pin.sym} 2120 590 0 0 {name=l98 lab=r4_25}
C {sg13g2_pr/rhigh.sym} 200 680 0 0 {name=R4_26 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 650 0 0 {name=l99 lab=r4_25}
C {lab_pin.sym} 200 710 0 0 {name=l100 lab=r4_26}
C {sg13g2_pr/rhigh.sym} 280 680 0 0 {name=R4_27 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 650 0 0 {name=l101 lab=r4_26}
C {lab_pin.sym} 280 710 0 0 {name=l102 lab=r4_27}
C {sg13g2_pr/rhigh.sym} 360 680 0 0 {name=R4_28 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 650 0 0 {name=l103 lab=r4_27}
C {lab_pin.sym} 360 710 0 0 {name=l104 lab=r4_28}
C {sg13g2_pr/rhigh.sym} 440 680 0 0 {name=R4_29 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 650 0 0 {name=l105 lab=r4_28}
C {lab_pin.sym} 440 710 0 0 {name=l106 lab=r4_29}
C {sg13g2_pr/rhigh.sym} 520 680 0 0 {name=R4_30 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 650 0 0 {name=l107 lab=r4_29}
C {lab_pin.sym} 520 710 0 0 {name=l108 lab=r4_30}
C {sg13g2_pr/rhigh.sym} 600 680 0 0 {name=R4_31 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 650 0 0 {name=l109 lab=r4_30}
C {lab_pin.sym} 600 710 0 0 {name=l110 lab=r4_31}
C {sg13g2_pr/rhigh.sym} 680 680 0 0 {name=R4_32 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 650 0 0 {name=l111 lab=r4_31}
C {lab_pin.sym} 680 710 0 0 {name=l112 lab=r4_32}
C {sg13g2_pr/rhigh.sym} 760 680 0 0 {name=R4_33 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 650 0 0 {name=l113 lab=r4_32}
C {lab_pin.sym} 760 710 0 0 {name=l114 lab=r4_33}
C {sg13g2_pr/rhigh.sym} 840 680 0 0 {name=R4_34 w=0.5e-6 l=91.73e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 650 0 0 {name=l115 lab=r4_33}
C {lab_pin.sym} 840 710 0 0 {name=l116 lab=out}
T {C1: 8 units of 28.73 um, 9.94 pF} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=C1_1 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l117 lab=n1}
C {lab_pin.sym} 200 930 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 900 0 0 {name=C1_2 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l119 lab=n1}
C {lab_pin.sym} 280 930 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 900 0 0 {name=C1_3 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 870 0 0 {name=l121 lab=n1}
C {lab_pin.sym} 360 930 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 900 0 0 {name=C1_4 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l123 lab=n1}
C {lab_pin.sym} 440 930 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 900 0 0 {name=C1_5 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l125 lab=n1}
C {lab_pin.sym} 520 930 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C1_6 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l127 lab=n1}
C {lab_pin.sym} 600 930 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 900 0 0 {name=C1_7 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 870 0 0 {name=l129 lab=n1}
C {lab_pin.sym} 680 930 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 900 0 0 {name=C1_8 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 870 0 0 {name=l131 lab=n1}
C {lab_pin.sym} 760 930 0 0 {name=l132 lab=vss}
T {C2: 4 units of 23.67 um, 3.38 pF} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=C2_1 model=cap_cmim w=23.67e-6 l=23.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l133 lab=n2}
C {lab_pin.sym} 200 1130 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 1100 0 0 {name=C2_2 model=cap_cmim w=23.67e-6 l=23.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l135 lab=n2}
C {lab_pin.sym} 280 1130 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1100 0 0 {name=C2_3 model=cap_cmim w=23.67e-6 l=23.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 0 {name=l137 lab=n2}
C {lab_pin.sym} 360 1130 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 1100 0 0 {name=C2_4 model=cap_cmim w=23.67e-6 l=23.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l139 lab=n2}
C {lab_pin.sym} 440 1130 0 0 {name=l140 lab=vss}
T {C3: 1.14 pF} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=C3 model=cap_cmim w=27.5e-6 l=27.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l141 lab=n3}
C {lab_pin.sym} 200 1330 0 0 {name=l142 lab=vss}
T {C4: 0.39 pF. R4 adds 0.3 pF along its length.} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=C4 model=cap_cmim w=16.1e-6 l=16.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l143 lab=out}
C {lab_pin.sym} 200 1530 0 0 {name=l144 lab=vss}
