v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {RC LADDER} 40 -520 0 0 0.4 0.4 {}
T {Typed out by bitrim_ladder.py beside this schematic. Units are 0.5 um
by 30.82 um (0.100 MOhm) without bends, and every section has an even count,
so both of its ends lie on the lower edge of the drawn row of units. Each
resistor's own capacitance lies along it, and the extraction adds the wiring.} 40 -480 0 0 0.2 0.2 {}
C {ipin.sym} 40 -330 0 0 {name=p1 lab=in}
C {opin.sym} 40 -300 0 0 {name=p2 lab=out}
C {iopin.sym} 40 -270 0 0 {name=p3 lab=vss}
T {R1: 6 units, 0.60 MOhm. R1/1000 sets the driver size.} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -100 0 0 {name=R1_1 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l1 lab=in}
C {lab_pin.sym} 200 -70 0 0 {name=l2 lab=r1_1}
C {sg13g2_pr/rhigh.sym} 280 -100 0 0 {name=R1_2 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -130 0 0 {name=l3 lab=r1_1}
C {lab_pin.sym} 280 -70 0 0 {name=l4 lab=r1_2}
C {sg13g2_pr/rhigh.sym} 360 -100 0 0 {name=R1_3 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -130 0 0 {name=l5 lab=r1_2}
C {lab_pin.sym} 360 -70 0 0 {name=l6 lab=r1_3}
C {sg13g2_pr/rhigh.sym} 440 -100 0 0 {name=R1_4 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -130 0 0 {name=l7 lab=r1_3}
C {lab_pin.sym} 440 -70 0 0 {name=l8 lab=r1_4}
C {sg13g2_pr/rhigh.sym} 520 -100 0 0 {name=R1_5 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -130 0 0 {name=l9 lab=r1_4}
C {lab_pin.sym} 520 -70 0 0 {name=l10 lab=r1_5}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=R1_6 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l11 lab=r1_5}
C {lab_pin.sym} 600 -70 0 0 {name=l12 lab=n1}
T {R2: 18 units, 1.80 MOhm, x3 taper} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 120 0 0 {name=R2_1 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 90 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 200 150 0 0 {name=l14 lab=r2_1}
C {sg13g2_pr/rhigh.sym} 280 120 0 0 {name=R2_2 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 90 0 0 {name=l15 lab=r2_1}
C {lab_pin.sym} 280 150 0 0 {name=l16 lab=r2_2}
C {sg13g2_pr/rhigh.sym} 360 120 0 0 {name=R2_3 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 90 0 0 {name=l17 lab=r2_2}
C {lab_pin.sym} 360 150 0 0 {name=l18 lab=r2_3}
C {sg13g2_pr/rhigh.sym} 440 120 0 0 {name=R2_4 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 90 0 0 {name=l19 lab=r2_3}
C {lab_pin.sym} 440 150 0 0 {name=l20 lab=r2_4}
C {sg13g2_pr/rhigh.sym} 520 120 0 0 {name=R2_5 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 90 0 0 {name=l21 lab=r2_4}
C {lab_pin.sym} 520 150 0 0 {name=l22 lab=r2_5}
C {sg13g2_pr/rhigh.sym} 600 120 0 0 {name=R2_6 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 90 0 0 {name=l23 lab=r2_5}
C {lab_pin.sym} 600 150 0 0 {name=l24 lab=r2_6}
C {sg13g2_pr/rhigh.sym} 680 120 0 0 {name=R2_7 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 90 0 0 {name=l25 lab=r2_6}
C {lab_pin.sym} 680 150 0 0 {name=l26 lab=r2_7}
C {sg13g2_pr/rhigh.sym} 760 120 0 0 {name=R2_8 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 90 0 0 {name=l27 lab=r2_7}
C {lab_pin.sym} 760 150 0 0 {name=l28 lab=r2_8}
C {sg13g2_pr/rhigh.sym} 840 120 0 0 {name=R2_9 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 90 0 0 {name=l29 lab=r2_8}
C {lab_pin.sym} 840 150 0 0 {name=l30 lab=r2_9}
C {sg13g2_pr/rhigh.sym} 920 120 0 0 {name=R2_10 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 90 0 0 {name=l31 lab=r2_9}
C {lab_pin.sym} 920 150 0 0 {name=l32 lab=r2_10}
C {sg13g2_pr/rhigh.sym} 1000 120 0 0 {name=R2_11 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 90 0 0 {name=l33 lab=r2_10}
C {lab_pin.sym} 1000 150 0 0 {name=l34 lab=r2_11}
C {sg13g2_pr/rhigh.sym} 1080 120 0 0 {name=R2_12 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 90 0 0 {name=l35 lab=r2_11}
C {lab_pin.sym} 1080 150 0 0 {name=l36 lab=r2_12}
C {sg13g2_pr/rhigh.sym} 1160 120 0 0 {name=R2_13 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 90 0 0 {name=l37 lab=r2_12}
C {lab_pin.sym} 1160 150 0 0 {name=l38 lab=r2_13}
C {sg13g2_pr/rhigh.sym} 1240 120 0 0 {name=R2_14 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 90 0 0 {name=l39 lab=r2_13}
C {lab_pin.sym} 1240 150 0 0 {name=l40 lab=r2_14}
C {sg13g2_pr/rhigh.sym} 1320 120 0 0 {name=R2_15 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 90 0 0 {name=l41 lab=r2_14}
C {lab_pin.sym} 1320 150 0 0 {name=l42 lab=r2_15}
C {sg13g2_pr/rhigh.sym} 1400 120 0 0 {name=R2_16 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 90 0 0 {name=l43 lab=r2_15}
C {lab_pin.sym} 1400 150 0 0 {name=l44 lab=r2_16}
C {sg13g2_pr/rhigh.sym} 1480 120 0 0 {name=R2_17 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 90 0 0 {name=l45 lab=r2_16}
C {lab_pin.sym} 1480 150 0 0 {name=l46 lab=r2_17}
C {sg13g2_pr/rhigh.sym} 1560 120 0 0 {name=R2_18 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 90 0 0 {name=l47 lab=r2_17}
C {lab_pin.sym} 1560 150 0 0 {name=l48 lab=n2}
T {R3: 48 units, 4.81 MOhm} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 340 0 0 {name=R3_1 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 310 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 200 370 0 0 {name=l50 lab=r3_1}
C {sg13g2_pr/rhigh.sym} 280 340 0 0 {name=R3_2 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 310 0 0 {name=l51 lab=r3_1}
C {lab_pin.sym} 280 370 0 0 {name=l52 lab=r3_2}
C {sg13g2_pr/rhigh.sym} 360 340 0 0 {name=R3_3 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 310 0 0 {name=l53 lab=r3_2}
C {lab_pin.sym} 360 370 0 0 {name=l54 lab=r3_3}
C {sg13g2_pr/rhigh.sym} 440 340 0 0 {name=R3_4 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 310 0 0 {name=l55 lab=r3_3}
C {lab_pin.sym} 440 370 0 0 {name=l56 lab=r3_4}
C {sg13g2_pr/rhigh.sym} 520 340 0 0 {name=R3_5 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 310 0 0 {name=l57 lab=r3_4}
C {lab_pin.sym} 520 370 0 0 {name=l58 lab=r3_5}
C {sg13g2_pr/rhigh.sym} 600 340 0 0 {name=R3_6 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 310 0 0 {name=l59 lab=r3_5}
C {lab_pin.sym} 600 370 0 0 {name=l60 lab=r3_6}
C {sg13g2_pr/rhigh.sym} 680 340 0 0 {name=R3_7 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 310 0 0 {name=l61 lab=r3_6}
C {lab_pin.sym} 680 370 0 0 {name=l62 lab=r3_7}
C {sg13g2_pr/rhigh.sym} 760 340 0 0 {name=R3_8 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 310 0 0 {name=l63 lab=r3_7}
C {lab_pin.sym} 760 370 0 0 {name=l64 lab=r3_8}
C {sg13g2_pr/rhigh.sym} 840 340 0 0 {name=R3_9 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 310 0 0 {name=l65 lab=r3_8}
C {lab_pin.sym} 840 370 0 0 {name=l66 lab=r3_9}
C {sg13g2_pr/rhigh.sym} 920 340 0 0 {name=R3_10 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 310 0 0 {name=l67 lab=r3_9}
C {lab_pin.sym} 920 370 0 0 {name=l68 lab=r3_10}
C {sg13g2_pr/rhigh.sym} 1000 340 0 0 {name=R3_11 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 310 0 0 {name=l69 lab=r3_10}
C {lab_pin.sym} 1000 370 0 0 {name=l70 lab=r3_11}
C {sg13g2_pr/rhigh.sym} 1080 340 0 0 {name=R3_12 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 310 0 0 {name=l71 lab=r3_11}
C {lab_pin.sym} 1080 370 0 0 {name=l72 lab=r3_12}
C {sg13g2_pr/rhigh.sym} 1160 340 0 0 {name=R3_13 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 310 0 0 {name=l73 lab=r3_12}
C {lab_pin.sym} 1160 370 0 0 {name=l74 lab=r3_13}
C {sg13g2_pr/rhigh.sym} 1240 340 0 0 {name=R3_14 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 310 0 0 {name=l75 lab=r3_13}
C {lab_pin.sym} 1240 370 0 0 {name=l76 lab=r3_14}
C {sg13g2_pr/rhigh.sym} 1320 340 0 0 {name=R3_15 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 310 0 0 {name=l77 lab=r3_14}
C {lab_pin.sym} 1320 370 0 0 {name=l78 lab=r3_15}
C {sg13g2_pr/rhigh.sym} 1400 340 0 0 {name=R3_16 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 310 0 0 {name=l79 lab=r3_15}
C {lab_pin.sym} 1400 370 0 0 {name=l80 lab=r3_16}
C {sg13g2_pr/rhigh.sym} 1480 340 0 0 {name=R3_17 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 310 0 0 {name=l81 lab=r3_16}
C {lab_pin.sym} 1480 370 0 0 {name=l82 lab=r3_17}
C {sg13g2_pr/rhigh.sym} 1560 340 0 0 {name=R3_18 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 310 0 0 {name=l83 lab=r3_17}
C {lab_pin.sym} 1560 370 0 0 {name=l84 lab=r3_18}
C {sg13g2_pr/rhigh.sym} 1640 340 0 0 {name=R3_19 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 310 0 0 {name=l85 lab=r3_18}
C {lab_pin.sym} 1640 370 0 0 {name=l86 lab=r3_19}
C {sg13g2_pr/rhigh.sym} 1720 340 0 0 {name=R3_20 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 310 0 0 {name=l87 lab=r3_19}
C {lab_pin.sym} 1720 370 0 0 {name=l88 lab=r3_20}
C {sg13g2_pr/rhigh.sym} 1800 340 0 0 {name=R3_21 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 310 0 0 {name=l89 lab=r3_20}
C {lab_pin.sym} 1800 370 0 0 {name=l90 lab=r3_21}
C {sg13g2_pr/rhigh.sym} 1880 340 0 0 {name=R3_22 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 310 0 0 {name=l91 lab=r3_21}
C {lab_pin.sym} 1880 370 0 0 {name=l92 lab=r3_22}
C {sg13g2_pr/rhigh.sym} 1960 340 0 0 {name=R3_23 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 310 0 0 {name=l93 lab=r3_22}
C {lab_pin.sym} 1960 370 0 0 {name=l94 lab=r3_23}
C {sg13g2_pr/rhigh.sym} 2040 340 0 0 {name=R3_24 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 310 0 0 {name=l95 lab=r3_23}
C {lab_pin.sym} 2040 370 0 0 {name=l96 lab=r3_24}
C {sg13g2_pr/rhigh.sym} 2120 340 0 0 {name=R3_25 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 310 0 0 {name=l97 lab=r3_24}
C {lab_pin.sym} 2120 370 0 0 {name=l98 lab=r3_25}
C {sg13g2_pr/rhigh.sym} 200 460 0 0 {name=R3_26 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 430 0 0 {name=l99 lab=r3_25}
C {lab_pin.sym} 200 490 0 0 {name=l100 lab=r3_26}
C {sg13g2_pr/rhigh.sym} 280 460 0 0 {name=R3_27 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 430 0 0 {name=l101 lab=r3_26}
C {lab_pin.sym} 280 490 0 0 {name=l102 lab=r3_27}
C {sg13g2_pr/rhigh.sym} 360 460 0 0 {name=R3_28 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 430 0 0 {name=l103 lab=r3_27}
C {lab_pin.sym} 360 490 0 0 {name=l104 lab=r3_28}
C {sg13g2_pr/rhigh.sym} 440 460 0 0 {name=R3_29 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 430 0 0 {name=l105 lab=r3_28}
C {lab_pin.sym} 440 490 0 0 {name=l106 lab=r3_29}
C {sg13g2_pr/rhigh.sym} 520 460 0 0 {name=R3_30 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 430 0 0 {name=l107 lab=r3_29}
C {lab_pin.sym} 520 490 0 0 {name=l108 lab=r3_30}
C {sg13g2_pr/rhigh.sym} 600 460 0 0 {name=R3_31 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 430 0 0 {name=l109 lab=r3_30}
C {lab_pin.sym} 600 490 0 0 {name=l110 lab=r3_31}
C {sg13g2_pr/rhigh.sym} 680 460 0 0 {name=R3_32 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 430 0 0 {name=l111 lab=r3_31}
C {lab_pin.sym} 680 490 0 0 {name=l112 lab=r3_32}
C {sg13g2_pr/rhigh.sym} 760 460 0 0 {name=R3_33 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 430 0 0 {name=l113 lab=r3_32}
C {lab_pin.sym} 760 490 0 0 {name=l114 lab=r3_33}
C {sg13g2_pr/rhigh.sym} 840 460 0 0 {name=R3_34 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 430 0 0 {name=l115 lab=r3_33}
C {lab_pin.sym} 840 490 0 0 {name=l116 lab=r3_34}
C {sg13g2_pr/rhigh.sym} 920 460 0 0 {name=R3_35 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 430 0 0 {name=l117 lab=r3_34}
C {lab_pin.sym} 920 490 0 0 {name=l118 lab=r3_35}
C {sg13g2_pr/rhigh.sym} 1000 460 0 0 {name=R3_36 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 430 0 0 {name=l119 lab=r3_35}
C {lab_pin.sym} 1000 490 0 0 {name=l120 lab=r3_36}
C {sg13g2_pr/rhigh.sym} 1080 460 0 0 {name=R3_37 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 430 0 0 {name=l121 lab=r3_36}
C {lab_pin.sym} 1080 490 0 0 {name=l122 lab=r3_37}
C {sg13g2_pr/rhigh.sym} 1160 460 0 0 {name=R3_38 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 430 0 0 {name=l123 lab=r3_37}
C {lab_pin.sym} 1160 490 0 0 {name=l124 lab=r3_38}
C {sg13g2_pr/rhigh.sym} 1240 460 0 0 {name=R3_39 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 430 0 0 {name=l125 lab=r3_38}
C {lab_pin.sym} 1240 490 0 0 {name=l126 lab=r3_39}
C {sg13g2_pr/rhigh.sym} 1320 460 0 0 {name=R3_40 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 430 0 0 {name=l127 lab=r3_39}
C {lab_pin.sym} 1320 490 0 0 {name=l128 lab=r3_40}
C {sg13g2_pr/rhigh.sym} 1400 460 0 0 {name=R3_41 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 430 0 0 {name=l129 lab=r3_40}
C {lab_pin.sym} 1400 490 0 0 {name=l130 lab=r3_41}
C {sg13g2_pr/rhigh.sym} 1480 460 0 0 {name=R3_42 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 430 0 0 {name=l131 lab=r3_41}
C {lab_pin.sym} 1480 490 0 0 {name=l132 lab=r3_42}
C {sg13g2_pr/rhigh.sym} 1560 460 0 0 {name=R3_43 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 430 0 0 {name=l133 lab=r3_42}
C {lab_pin.sym} 1560 490 0 0 {name=l134 lab=r3_43}
C {sg13g2_pr/rhigh.sym} 1640 460 0 0 {name=R3_44 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 430 0 0 {name=l135 lab=r3_43}
C {lab_pin.sym} 1640 490 0 0 {name=l136 lab=r3_44}
C {sg13g2_pr/rhigh.sym} 1720 460 0 0 {name=R3_45 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 430 0 0 {name=l137 lab=r3_44}
C {lab_pin.sym} 1720 490 0 0 {name=l138 lab=r3_45}
C {sg13g2_pr/rhigh.sym} 1800 460 0 0 {name=R3_46 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 430 0 0 {name=l139 lab=r3_45}
C {lab_pin.sym} 1800 490 0 0 {name=l140 lab=r3_46}
C {sg13g2_pr/rhigh.sym} 1880 460 0 0 {name=R3_47 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 430 0 0 {name=l141 lab=r3_46}
C {lab_pin.sym} 1880 490 0 0 {name=l142 lab=r3_47}
C {sg13g2_pr/rhigh.sym} 1960 460 0 0 {name=R3_48 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 430 0 0 {name=l143 lab=r3_47}
C {lab_pin.sym} 1960 490 0 0 {name=l144 lab=n3}
T {R4: 100 units, 10.0 MOhm, short of x3 so that the
last node stays above the resistor's own capacitance} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 680 0 0 {name=R4_1 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 650 0 0 {name=l145 lab=n3}
C {lab_pin.sym} 200 710 0 0 {name=l146 lab=r4_1}
C {sg13g2_pr/rhigh.sym} 280 680 0 0 {name=R4_2 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 650 0 0 {name=l147 lab=r4_1}
C {lab_pin.sym} 280 710 0 0 {name=l148 lab=r4_2}
C {sg13g2_pr/rhigh.sym} 360 680 0 0 {name=R4_3 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 650 0 0 {name=l149 lab=r4_2}
C {lab_pin.sym} 360 710 0 0 {name=l150 lab=r4_3}
C {sg13g2_pr/rhigh.sym} 440 680 0 0 {name=R4_4 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 650 0 0 {name=l151 lab=r4_3}
C {lab_pin.sym} 440 710 0 0 {name=l152 lab=r4_4}
C {sg13g2_pr/rhigh.sym} 520 680 0 0 {name=R4_5 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 650 0 0 {name=l153 lab=r4_4}
C {lab_pin.sym} 520 710 0 0 {name=l154 lab=r4_5}
C {sg13g2_pr/rhigh.sym} 600 680 0 0 {name=R4_6 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 650 0 0 {name=l155 lab=r4_5}
C {lab_pin.sym} 600 710 0 0 {name=l156 lab=r4_6}
C {sg13g2_pr/rhigh.sym} 680 680 0 0 {name=R4_7 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 650 0 0 {name=l157 lab=r4_6}
C {lab_pin.sym} 680 710 0 0 {name=l158 lab=r4_7}
C {sg13g2_pr/rhigh.sym} 760 680 0 0 {name=R4_8 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 650 0 0 {name=l159 lab=r4_7}
C {lab_pin.sym} 760 710 0 0 {name=l160 lab=r4_8}
C {sg13g2_pr/rhigh.sym} 840 680 0 0 {name=R4_9 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 650 0 0 {name=l161 lab=r4_8}
C {lab_pin.sym} 840 710 0 0 {name=l162 lab=r4_9}
C {sg13g2_pr/rhigh.sym} 920 680 0 0 {name=R4_10 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 650 0 0 {name=l163 lab=r4_9}
C {lab_pin.sym} 920 710 0 0 {name=l164 lab=r4_10}
C {sg13g2_pr/rhigh.sym} 1000 680 0 0 {name=R4_11 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 650 0 0 {name=l165 lab=r4_10}
C {lab_pin.sym} 1000 710 0 0 {name=l166 lab=r4_11}
C {sg13g2_pr/rhigh.sym} 1080 680 0 0 {name=R4_12 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 650 0 0 {name=l167 lab=r4_11}
C {lab_pin.sym} 1080 710 0 0 {name=l168 lab=r4_12}
C {sg13g2_pr/rhigh.sym} 1160 680 0 0 {name=R4_13 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 650 0 0 {name=l169 lab=r4_12}
C {lab_pin.sym} 1160 710 0 0 {name=l170 lab=r4_13}
C {sg13g2_pr/rhigh.sym} 1240 680 0 0 {name=R4_14 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 650 0 0 {name=l171 lab=r4_13}
C {lab_pin.sym} 1240 710 0 0 {name=l172 lab=r4_14}
C {sg13g2_pr/rhigh.sym} 1320 680 0 0 {name=R4_15 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 650 0 0 {name=l173 lab=r4_14}
C {lab_pin.sym} 1320 710 0 0 {name=l174 lab=r4_15}
C {sg13g2_pr/rhigh.sym} 1400 680 0 0 {name=R4_16 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 650 0 0 {name=l175 lab=r4_15}
C {lab_pin.sym} 1400 710 0 0 {name=l176 lab=r4_16}
C {sg13g2_pr/rhigh.sym} 1480 680 0 0 {name=R4_17 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 650 0 0 {name=l177 lab=r4_16}
C {lab_pin.sym} 1480 710 0 0 {name=l178 lab=r4_17}
C {sg13g2_pr/rhigh.sym} 1560 680 0 0 {name=R4_18 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 650 0 0 {name=l179 lab=r4_17}
C {lab_pin.sym} 1560 710 0 0 {name=l180 lab=r4_18}
C {sg13g2_pr/rhigh.sym} 1640 680 0 0 {name=R4_19 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 650 0 0 {name=l181 lab=r4_18}
C {lab_pin.sym} 1640 710 0 0 {name=l182 lab=r4_19}
C {sg13g2_pr/rhigh.sym} 1720 680 0 0 {name=R4_20 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 650 0 0 {name=l183 lab=r4_19}
C {lab_pin.sym} 1720 710 0 0 {name=l184 lab=r4_20}
C {sg13g2_pr/rhigh.sym} 1800 680 0 0 {name=R4_21 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 650 0 0 {name=l185 lab=r4_20}
C {lab_pin.sym} 1800 710 0 0 {name=l186 lab=r4_21}
C {sg13g2_pr/rhigh.sym} 1880 680 0 0 {name=R4_22 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 650 0 0 {name=l187 lab=r4_21}
C {lab_pin.sym} 1880 710 0 0 {name=l188 lab=r4_22}
C {sg13g2_pr/rhigh.sym} 1960 680 0 0 {name=R4_23 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 650 0 0 {name=l189 lab=r4_22}
C {lab_pin.sym} 1960 710 0 0 {name=l190 lab=r4_23}
C {sg13g2_pr/rhigh.sym} 2040 680 0 0 {name=R4_24 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 650 0 0 {name=l191 lab=r4_23}
C {lab_pin.sym} 2040 710 0 0 {name=l192 lab=r4_24}
C {sg13g2_pr/rhigh.sym} 2120 680 0 0 {name=R4_25 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 650 0 0 {name=l193 lab=r4_24}
C {lab_pin.sym} 2120 710 0 0 {name=l194 lab=r4_25}
C {sg13g2_pr/rhigh.sym} 200 800 0 0 {name=R4_26 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l195 lab=r4_25}
C {lab_pin.sym} 200 830 0 0 {name=l196 lab=r4_26}
C {sg13g2_pr/rhigh.sym} 280 800 0 0 {name=R4_27 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 770 0 0 {name=l197 lab=r4_26}
C {lab_pin.sym} 280 830 0 0 {name=l198 lab=r4_27}
C {sg13g2_pr/rhigh.sym} 360 800 0 0 {name=R4_28 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 770 0 0 {name=l199 lab=r4_27}
C {lab_pin.sym} 360 830 0 0 {name=l200 lab=r4_28}
C {sg13g2_pr/rhigh.sym} 440 800 0 0 {name=R4_29 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 770 0 0 {name=l201 lab=r4_28}
C {lab_pin.sym} 440 830 0 0 {name=l202 lab=r4_29}
C {sg13g2_pr/rhigh.sym} 520 800 0 0 {name=R4_30 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l203 lab=r4_29}
C {lab_pin.sym} 520 830 0 0 {name=l204 lab=r4_30}
C {sg13g2_pr/rhigh.sym} 600 800 0 0 {name=R4_31 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l205 lab=r4_30}
C {lab_pin.sym} 600 830 0 0 {name=l206 lab=r4_31}
C {sg13g2_pr/rhigh.sym} 680 800 0 0 {name=R4_32 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 770 0 0 {name=l207 lab=r4_31}
C {lab_pin.sym} 680 830 0 0 {name=l208 lab=r4_32}
C {sg13g2_pr/rhigh.sym} 760 800 0 0 {name=R4_33 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 770 0 0 {name=l209 lab=r4_32}
C {lab_pin.sym} 760 830 0 0 {name=l210 lab=r4_33}
C {sg13g2_pr/rhigh.sym} 840 800 0 0 {name=R4_34 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l211 lab=r4_33}
C {lab_pin.sym} 840 830 0 0 {name=l212 lab=r4_34}
C {sg13g2_pr/rhigh.sym} 920 800 0 0 {name=R4_35 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 770 0 0 {name=l213 lab=r4_34}
C {lab_pin.sym} 920 830 0 0 {name=l214 lab=r4_35}
C {sg13g2_pr/rhigh.sym} 1000 800 0 0 {name=R4_36 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l215 lab=r4_35}
C {lab_pin.sym} 1000 830 0 0 {name=l216 lab=r4_36}
C {sg13g2_pr/rhigh.sym} 1080 800 0 0 {name=R4_37 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 770 0 0 {name=l217 lab=r4_36}
C {lab_pin.sym} 1080 830 0 0 {name=l218 lab=r4_37}
C {sg13g2_pr/rhigh.sym} 1160 800 0 0 {name=R4_38 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 770 0 0 {name=l219 lab=r4_37}
C {lab_pin.sym} 1160 830 0 0 {name=l220 lab=r4_38}
C {sg13g2_pr/rhigh.sym} 1240 800 0 0 {name=R4_39 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 770 0 0 {name=l221 lab=r4_38}
C {lab_pin.sym} 1240 830 0 0 {name=l222 lab=r4_39}
C {sg13g2_pr/rhigh.sym} 1320 800 0 0 {name=R4_40 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 770 0 0 {name=l223 lab=r4_39}
C {lab_pin.sym} 1320 830 0 0 {name=l224 lab=r4_40}
C {sg13g2_pr/rhigh.sym} 1400 800 0 0 {name=R4_41 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l225 lab=r4_40}
C {lab_pin.sym} 1400 830 0 0 {name=l226 lab=r4_41}
C {sg13g2_pr/rhigh.sym} 1480 800 0 0 {name=R4_42 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 770 0 0 {name=l227 lab=r4_41}
C {lab_pin.sym} 1480 830 0 0 {name=l228 lab=r4_42}
C {sg13g2_pr/rhigh.sym} 1560 800 0 0 {name=R4_43 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l229 lab=r4_42}
C {lab_pin.sym} 1560 830 0 0 {name=l230 lab=r4_43}
C {sg13g2_pr/rhigh.sym} 1640 800 0 0 {name=R4_44 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 770 0 0 {name=l231 lab=r4_43}
C {lab_pin.sym} 1640 830 0 0 {name=l232 lab=r4_44}
C {sg13g2_pr/rhigh.sym} 1720 800 0 0 {name=R4_45 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 770 0 0 {name=l233 lab=r4_44}
C {lab_pin.sym} 1720 830 0 0 {name=l234 lab=r4_45}
C {sg13g2_pr/rhigh.sym} 1800 800 0 0 {name=R4_46 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l235 lab=r4_45}
C {lab_pin.sym} 1800 830 0 0 {name=l236 lab=r4_46}
C {sg13g2_pr/rhigh.sym} 1880 800 0 0 {name=R4_47 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 770 0 0 {name=l237 lab=r4_46}
C {lab_pin.sym} 1880 830 0 0 {name=l238 lab=r4_47}
C {sg13g2_pr/rhigh.sym} 1960 800 0 0 {name=R4_48 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 770 0 0 {name=l239 lab=r4_47}
C {lab_pin.sym} 1960 830 0 0 {name=l240 lab=r4_48}
C {sg13g2_pr/rhigh.sym} 2040 800 0 0 {name=R4_49 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 770 0 0 {name=l241 lab=r4_48}
C {lab_pin.sym} 2040 830 0 0 {name=l242 lab=r4_49}
C {sg13g2_pr/rhigh.sym} 2120 800 0 0 {name=R4_50 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 770 0 0 {name=l243 lab=r4_49}
C {lab_pin.sym} 2120 830 0 0 {name=l244 lab=r4_50}
C {sg13g2_pr/rhigh.sym} 200 920 0 0 {name=R4_51 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 890 0 0 {name=l245 lab=r4_50}
C {lab_pin.sym} 200 950 0 0 {name=l246 lab=r4_51}
C {sg13g2_pr/rhigh.sym} 280 920 0 0 {name=R4_52 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 890 0 0 {name=l247 lab=r4_51}
C {lab_pin.sym} 280 950 0 0 {name=l248 lab=r4_52}
C {sg13g2_pr/rhigh.sym} 360 920 0 0 {name=R4_53 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 890 0 0 {name=l249 lab=r4_52}
C {lab_pin.sym} 360 950 0 0 {name=l250 lab=r4_53}
C {sg13g2_pr/rhigh.sym} 440 920 0 0 {name=R4_54 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 890 0 0 {name=l251 lab=r4_53}
C {lab_pin.sym} 440 950 0 0 {name=l252 lab=r4_54}
C {sg13g2_pr/rhigh.sym} 520 920 0 0 {name=R4_55 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 890 0 0 {name=l253 lab=r4_54}
C {lab_pin.sym} 520 950 0 0 {name=l254 lab=r4_55}
C {sg13g2_pr/rhigh.sym} 600 920 0 0 {name=R4_56 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 890 0 0 {name=l255 lab=r4_55}
C {lab_pin.sym} 600 950 0 0 {name=l256 lab=r4_56}
C {sg13g2_pr/rhigh.sym} 680 920 0 0 {name=R4_57 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 890 0 0 {name=l257 lab=r4_56}
C {lab_pin.sym} 680 950 0 0 {name=l258 lab=r4_57}
C {sg13g2_pr/rhigh.sym} 760 920 0 0 {name=R4_58 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 890 0 0 {name=l259 lab=r4_57}
C {lab_pin.sym} 760 950 0 0 {name=l260 lab=r4_58}
C {sg13g2_pr/rhigh.sym} 840 920 0 0 {name=R4_59 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 890 0 0 {name=l261 lab=r4_58}
C {lab_pin.sym} 840 950 0 0 {name=l262 lab=r4_59}
C {sg13g2_pr/rhigh.sym} 920 920 0 0 {name=R4_60 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 890 0 0 {name=l263 lab=r4_59}
C {lab_pin.sym} 920 950 0 0 {name=l264 lab=r4_60}
C {sg13g2_pr/rhigh.sym} 1000 920 0 0 {name=R4_61 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 890 0 0 {name=l265 lab=r4_60}
C {lab_pin.sym} 1000 950 0 0 {name=l266 lab=r4_61}
C {sg13g2_pr/rhigh.sym} 1080 920 0 0 {name=R4_62 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 890 0 0 {name=l267 lab=r4_61}
C {lab_pin.sym} 1080 950 0 0 {name=l268 lab=r4_62}
C {sg13g2_pr/rhigh.sym} 1160 920 0 0 {name=R4_63 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 890 0 0 {name=l269 lab=r4_62}
C {lab_pin.sym} 1160 950 0 0 {name=l270 lab=r4_63}
C {sg13g2_pr/rhigh.sym} 1240 920 0 0 {name=R4_64 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 890 0 0 {name=l271 lab=r4_63}
C {lab_pin.sym} 1240 950 0 0 {name=l272 lab=r4_64}
C {sg13g2_pr/rhigh.sym} 1320 920 0 0 {name=R4_65 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 890 0 0 {name=l273 lab=r4_64}
C {lab_pin.sym} 1320 950 0 0 {name=l274 lab=r4_65}
C {sg13g2_pr/rhigh.sym} 1400 920 0 0 {name=R4_66 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 890 0 0 {name=l275 lab=r4_65}
C {lab_pin.sym} 1400 950 0 0 {name=l276 lab=r4_66}
C {sg13g2_pr/rhigh.sym} 1480 920 0 0 {name=R4_67 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 890 0 0 {name=l277 lab=r4_66}
C {lab_pin.sym} 1480 950 0 0 {name=l278 lab=r4_67}
C {sg13g2_pr/rhigh.sym} 1560 920 0 0 {name=R4_68 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 890 0 0 {name=l279 lab=r4_67}
C {lab_pin.sym} 1560 950 0 0 {name=l280 lab=r4_68}
C {sg13g2_pr/rhigh.sym} 1640 920 0 0 {name=R4_69 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 890 0 0 {name=l281 lab=r4_68}
C {lab_pin.sym} 1640 950 0 0 {name=l282 lab=r4_69}
C {sg13g2_pr/rhigh.sym} 1720 920 0 0 {name=R4_70 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 890 0 0 {name=l283 lab=r4_69}
C {lab_pin.sym} 1720 950 0 0 {name=l284 lab=r4_70}
C {sg13g2_pr/rhigh.sym} 1800 920 0 0 {name=R4_71 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 890 0 0 {name=l285 lab=r4_70}
C {lab_pin.sym} 1800 950 0 0 {name=l286 lab=r4_71}
C {sg13g2_pr/rhigh.sym} 1880 920 0 0 {name=R4_72 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 890 0 0 {name=l287 lab=r4_71}
C {lab_pin.sym} 1880 950 0 0 {name=l288 lab=r4_72}
C {sg13g2_pr/rhigh.sym} 1960 920 0 0 {name=R4_73 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 890 0 0 {name=l289 lab=r4_72}
C {lab_pin.sym} 1960 950 0 0 {name=l290 lab=r4_73}
C {sg13g2_pr/rhigh.sym} 2040 920 0 0 {name=R4_74 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 890 0 0 {name=l291 lab=r4_73}
C {lab_pin.sym} 2040 950 0 0 {name=l292 lab=r4_74}
C {sg13g2_pr/rhigh.sym} 2120 920 0 0 {name=R4_75 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 890 0 0 {name=l293 lab=r4_74}
C {lab_pin.sym} 2120 950 0 0 {name=l294 lab=r4_75}
C {sg13g2_pr/rhigh.sym} 200 1040 0 0 {name=R4_76 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1010 0 0 {name=l295 lab=r4_75}
C {lab_pin.sym} 200 1070 0 0 {name=l296 lab=r4_76}
C {sg13g2_pr/rhigh.sym} 280 1040 0 0 {name=R4_77 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1010 0 0 {name=l297 lab=r4_76}
C {lab_pin.sym} 280 1070 0 0 {name=l298 lab=r4_77}
C {sg13g2_pr/rhigh.sym} 360 1040 0 0 {name=R4_78 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1010 0 0 {name=l299 lab=r4_77}
C {lab_pin.sym} 360 1070 0 0 {name=l300 lab=r4_78}
C {sg13g2_pr/rhigh.sym} 440 1040 0 0 {name=R4_79 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1010 0 0 {name=l301 lab=r4_78}
C {lab_pin.sym} 440 1070 0 0 {name=l302 lab=r4_79}
C {sg13g2_pr/rhigh.sym} 520 1040 0 0 {name=R4_80 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1010 0 0 {name=l303 lab=r4_79}
C {lab_pin.sym} 520 1070 0 0 {name=l304 lab=r4_80}
C {sg13g2_pr/rhigh.sym} 600 1040 0 0 {name=R4_81 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1010 0 0 {name=l305 lab=r4_80}
C {lab_pin.sym} 600 1070 0 0 {name=l306 lab=r4_81}
C {sg13g2_pr/rhigh.sym} 680 1040 0 0 {name=R4_82 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1010 0 0 {name=l307 lab=r4_81}
C {lab_pin.sym} 680 1070 0 0 {name=l308 lab=r4_82}
C {sg13g2_pr/rhigh.sym} 760 1040 0 0 {name=R4_83 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 1010 0 0 {name=l309 lab=r4_82}
C {lab_pin.sym} 760 1070 0 0 {name=l310 lab=r4_83}
C {sg13g2_pr/rhigh.sym} 840 1040 0 0 {name=R4_84 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1010 0 0 {name=l311 lab=r4_83}
C {lab_pin.sym} 840 1070 0 0 {name=l312 lab=r4_84}
C {sg13g2_pr/rhigh.sym} 920 1040 0 0 {name=R4_85 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1010 0 0 {name=l313 lab=r4_84}
C {lab_pin.sym} 920 1070 0 0 {name=l314 lab=r4_85}
C {sg13g2_pr/rhigh.sym} 1000 1040 0 0 {name=R4_86 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1010 0 0 {name=l315 lab=r4_85}
C {lab_pin.sym} 1000 1070 0 0 {name=l316 lab=r4_86}
C {sg13g2_pr/rhigh.sym} 1080 1040 0 0 {name=R4_87 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1010 0 0 {name=l317 lab=r4_86}
C {lab_pin.sym} 1080 1070 0 0 {name=l318 lab=r4_87}
C {sg13g2_pr/rhigh.sym} 1160 1040 0 0 {name=R4_88 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1010 0 0 {name=l319 lab=r4_87}
C {lab_pin.sym} 1160 1070 0 0 {name=l320 lab=r4_88}
C {sg13g2_pr/rhigh.sym} 1240 1040 0 0 {name=R4_89 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1010 0 0 {name=l321 lab=r4_88}
C {lab_pin.sym} 1240 1070 0 0 {name=l322 lab=r4_89}
C {sg13g2_pr/rhigh.sym} 1320 1040 0 0 {name=R4_90 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1010 0 0 {name=l323 lab=r4_89}
C {lab_pin.sym} 1320 1070 0 0 {name=l324 lab=r4_90}
C {sg13g2_pr/rhigh.sym} 1400 1040 0 0 {name=R4_91 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1010 0 0 {name=l325 lab=r4_90}
C {lab_pin.sym} 1400 1070 0 0 {name=l326 lab=r4_91}
C {sg13g2_pr/rhigh.sym} 1480 1040 0 0 {name=R4_92 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1010 0 0 {name=l327 lab=r4_91}
C {lab_pin.sym} 1480 1070 0 0 {name=l328 lab=r4_92}
C {sg13g2_pr/rhigh.sym} 1560 1040 0 0 {name=R4_93 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1010 0 0 {name=l329 lab=r4_92}
C {lab_pin.sym} 1560 1070 0 0 {name=l330 lab=r4_93}
C {sg13g2_pr/rhigh.sym} 1640 1040 0 0 {name=R4_94 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1010 0 0 {name=l331 lab=r4_93}
C {lab_pin.sym} 1640 1070 0 0 {name=l332 lab=r4_94}
C {sg13g2_pr/rhigh.sym} 1720 1040 0 0 {name=R4_95 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 1010 0 0 {name=l333 lab=r4_94}
C {lab_pin.sym} 1720 1070 0 0 {name=l334 lab=r4_95}
C {sg13g2_pr/rhigh.sym} 1800 1040 0 0 {name=R4_96 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1010 0 0 {name=l335 lab=r4_95}
C {lab_pin.sym} 1800 1070 0 0 {name=l336 lab=r4_96}
C {sg13g2_pr/rhigh.sym} 1880 1040 0 0 {name=R4_97 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1010 0 0 {name=l337 lab=r4_96}
C {lab_pin.sym} 1880 1070 0 0 {name=l338 lab=r4_97}
C {sg13g2_pr/rhigh.sym} 1960 1040 0 0 {name=R4_98 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1010 0 0 {name=l339 lab=r4_97}
C {lab_pin.sym} 1960 1070 0 0 {name=l340 lab=r4_98}
C {sg13g2_pr/rhigh.sym} 2040 1040 0 0 {name=R4_99 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1010 0 0 {name=l341 lab=r4_98}
C {lab_pin.sym} 2040 1070 0 0 {name=l342 lab=r4_99}
C {sg13g2_pr/rhigh.sym} 2120 1040 0 0 {name=R4_100 w=0.5e-6 l=30.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1010 0 0 {name=l343 lab=r4_99}
C {lab_pin.sym} 2120 1070 0 0 {name=l344 lab=out}
T {C1: 8 units of 28.73 um, 9.94 pF} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1260 0 0 {name=C1_1 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1230 0 0 {name=l345 lab=n1}
C {lab_pin.sym} 200 1290 0 0 {name=l346 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 1260 0 0 {name=C1_2 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l347 lab=n1}
C {lab_pin.sym} 280 1290 0 0 {name=l348 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1260 0 0 {name=C1_3 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1230 0 0 {name=l349 lab=n1}
C {lab_pin.sym} 360 1290 0 0 {name=l350 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 1260 0 0 {name=C1_4 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l351 lab=n1}
C {lab_pin.sym} 440 1290 0 0 {name=l352 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 1260 0 0 {name=C1_5 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l353 lab=n1}
C {lab_pin.sym} 520 1290 0 0 {name=l354 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1260 0 0 {name=C1_6 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1230 0 0 {name=l355 lab=n1}
C {lab_pin.sym} 600 1290 0 0 {name=l356 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 1260 0 0 {name=C1_7 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 1230 0 0 {name=l357 lab=n1}
C {lab_pin.sym} 680 1290 0 0 {name=l358 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 1260 0 0 {name=C1_8 model=cap_cmim w=28.73e-6 l=28.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 1230 0 0 {name=l359 lab=n1}
C {lab_pin.sym} 760 1290 0 0 {name=l360 lab=vss}
T {C2: 4 units of 23.67 um, 3.38 pF} 40 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1460 0 0 {name=C2_1 model=cap_cmim w=23.67e-6 l=23.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1430 0 0 {name=l361 lab=n2}
C {lab_pin.sym} 200 1490 0 0 {name=l362 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 1460 0 0 {name=C2_2 model=cap_cmim w=23.67e-6 l=23.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 1430 0 0 {name=l363 lab=n2}
C {lab_pin.sym} 280 1490 0 0 {name=l364 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1460 0 0 {name=C2_3 model=cap_cmim w=23.67e-6 l=23.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1430 0 0 {name=l365 lab=n2}
C {lab_pin.sym} 360 1490 0 0 {name=l366 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 1460 0 0 {name=C2_4 model=cap_cmim w=23.67e-6 l=23.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 1430 0 0 {name=l367 lab=n2}
C {lab_pin.sym} 440 1490 0 0 {name=l368 lab=vss}
T {C3: 1.14 pF} 40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1660 0 0 {name=C3 model=cap_cmim w=27.5e-6 l=27.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1630 0 0 {name=l369 lab=n3}
C {lab_pin.sym} 200 1690 0 0 {name=l370 lab=vss}
T {C4: 0.39 pF. R4 adds 0.3 pF along its length.} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1860 0 0 {name=C4 model=cap_cmim w=16.1e-6 l=16.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1830 0 0 {name=l371 lab=out}
C {lab_pin.sym} 200 1890 0 0 {name=l372 lab=vss}
