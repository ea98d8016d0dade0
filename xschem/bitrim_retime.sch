v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Clock buffers 0.5/1 um. They load clk with a few fF,
and their delay is common to both data edges.} 40 260 0 0 0.2 0.2 {}
T {Master at small sizes. d is stable for half a period
on either side of the falling edge, so its speed is free.} 440 260 0 0 0.2 0.2 {}
T {Master keeper at minimum. It only holds master_b
while clk is low.} 840 260 0 0 0.2 0.2 {}
T {Slave input 3.8 um PMOS and 1.1 um NMOS to drive
the qb stage. Their ratio centres the driver's rise minus
fall delay between vrefl 0 and 0.3 V: a wider PMOS lowers
it, by about 4 to 6 ps for 0.1 um at ss_cold.} 1040 260 0 0 0.2 0.2 {}
T {Slave inverter, keeper and q at minimum.
They are off the qb path.} 1240 260 0 0 0.2 0.2 {}
T {qb stage for about 150 fF of driver gate. The 11 um NMOS
takes qb to ground fast, because the driver's 0.6 V
pull-up conducts only within about 0.15 V of ground.
The 6 um PMOS takes qb high fast, because with vrefl at
0.3 V the driver's pull-down turns on only near 0.8 V.
From vrefl 0 to 0.3 V the skew at ss_cold moves by
0.33 ns with a 2.8 um PMOS and by 0.15 ns with 6 um.} 1840 260 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vddd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=d}
C {opin.sym} -200 -180 0 0 {name=p5 lab=q}
C {opin.sym} -200 -150 0 0 {name=p6 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=p7 lab=vddd}
C {lab_pin.sym} 120 -140 0 1 {name=p8 lab=vddd}
C {lab_pin.sym} 120 -110 0 1 {name=p9 lab=clkn}
C {lab_pin.sym} 80 -140 0 0 {name=p10 lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=p11 lab=clkn}
C {lab_pin.sym} 80 40 0 0 {name=p12 lab=clk}
C {lab_pin.sym} 120 40 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 120 70 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=p15 lab=vddd}
C {lab_pin.sym} 320 -140 0 1 {name=p16 lab=vddd}
C {lab_pin.sym} 320 -110 0 1 {name=p17 lab=clkp}
C {lab_pin.sym} 280 -140 0 0 {name=p18 lab=clkn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=p19 lab=clkp}
C {lab_pin.sym} 280 40 0 0 {name=p20 lab=clkn}
C {lab_pin.sym} 320 40 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 320 70 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -260 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=p23 lab=vddd}
C {lab_pin.sym} 520 -260 0 1 {name=p24 lab=vddd}
C {lab_pin.sym} 520 -230 0 1 {name=p25 lab=master_in_p}
C {lab_pin.sym} 480 -260 0 0 {name=p26 lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=p27 lab=master_in_p}
C {lab_pin.sym} 520 -140 0 1 {name=p28 lab=vddd}
C {lab_pin.sym} 520 -110 0 1 {name=p29 lab=master_b}
C {lab_pin.sym} 480 -140 0 0 {name=p30 lab=clkn}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=p31 lab=master_b}
C {lab_pin.sym} 480 40 0 0 {name=p32 lab=clkp}
C {lab_pin.sym} 520 40 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 520 70 0 1 {name=p34 lab=master_in_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=p35 lab=master_in_n}
C {lab_pin.sym} 480 160 0 0 {name=p36 lab=d}
C {lab_pin.sym} 520 160 0 1 {name=p37 lab=vss}
C {lab_pin.sym} 520 190 0 1 {name=p38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=p39 lab=vddd}
C {lab_pin.sym} 720 -140 0 1 {name=p40 lab=vddd}
C {lab_pin.sym} 720 -110 0 1 {name=p41 lab=master}
C {lab_pin.sym} 680 -140 0 0 {name=p42 lab=master_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=p43 lab=master}
C {lab_pin.sym} 680 40 0 0 {name=p44 lab=master_b}
C {lab_pin.sym} 720 40 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 720 70 0 1 {name=p46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -260 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=p47 lab=vddd}
C {lab_pin.sym} 920 -260 0 1 {name=p48 lab=vddd}
C {lab_pin.sym} 920 -230 0 1 {name=p49 lab=master_keep_p}
C {lab_pin.sym} 880 -260 0 0 {name=p50 lab=master}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -140 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=p51 lab=master_keep_p}
C {lab_pin.sym} 920 -140 0 1 {name=p52 lab=vddd}
C {lab_pin.sym} 920 -110 0 1 {name=p53 lab=master_b}
C {lab_pin.sym} 880 -140 0 0 {name=p54 lab=clkp}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=p55 lab=master_b}
C {lab_pin.sym} 880 40 0 0 {name=p56 lab=clkn}
C {lab_pin.sym} 920 40 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 920 70 0 1 {name=p58 lab=master_keep_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=p59 lab=master_keep_n}
C {lab_pin.sym} 880 160 0 0 {name=p60 lab=master}
C {lab_pin.sym} 920 160 0 1 {name=p61 lab=vss}
C {lab_pin.sym} 920 190 0 1 {name=p62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -260 0 0 {name=M15 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -290 0 1 {name=p63 lab=vddd}
C {lab_pin.sym} 1120 -260 0 1 {name=p64 lab=vddd}
C {lab_pin.sym} 1120 -230 0 1 {name=p65 lab=slave_in_p}
C {lab_pin.sym} 1080 -260 0 0 {name=p66 lab=master_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -140 0 0 {name=M16 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=p67 lab=slave_in_p}
C {lab_pin.sym} 1120 -140 0 1 {name=p68 lab=vddd}
C {lab_pin.sym} 1120 -110 0 1 {name=p69 lab=slave}
C {lab_pin.sym} 1080 -140 0 0 {name=p70 lab=clkp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 40 0 0 {name=M17 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=p71 lab=slave}
C {lab_pin.sym} 1080 40 0 0 {name=p72 lab=clkn}
C {lab_pin.sym} 1120 40 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 1120 70 0 1 {name=p74 lab=slave_in_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=M18 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=p75 lab=slave_in_n}
C {lab_pin.sym} 1080 160 0 0 {name=p76 lab=master_b}
C {lab_pin.sym} 1120 160 0 1 {name=p77 lab=vss}
C {lab_pin.sym} 1120 190 0 1 {name=p78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -140 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=p79 lab=vddd}
C {lab_pin.sym} 1320 -140 0 1 {name=p80 lab=vddd}
C {lab_pin.sym} 1320 -110 0 1 {name=p81 lab=slave_b}
C {lab_pin.sym} 1280 -140 0 0 {name=p82 lab=slave}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=p83 lab=slave_b}
C {lab_pin.sym} 1280 40 0 0 {name=p84 lab=slave}
C {lab_pin.sym} 1320 40 0 1 {name=p85 lab=vss}
C {lab_pin.sym} 1320 70 0 1 {name=p86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -260 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=p87 lab=vddd}
C {lab_pin.sym} 1520 -260 0 1 {name=p88 lab=vddd}
C {lab_pin.sym} 1520 -230 0 1 {name=p89 lab=slave_keep_p}
C {lab_pin.sym} 1480 -260 0 0 {name=p90 lab=slave_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -140 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=p91 lab=slave_keep_p}
C {lab_pin.sym} 1520 -140 0 1 {name=p92 lab=vddd}
C {lab_pin.sym} 1520 -110 0 1 {name=p93 lab=slave}
C {lab_pin.sym} 1480 -140 0 0 {name=p94 lab=clkn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 1 {name=p95 lab=slave}
C {lab_pin.sym} 1480 40 0 0 {name=p96 lab=clkp}
C {lab_pin.sym} 1520 40 0 1 {name=p97 lab=vss}
C {lab_pin.sym} 1520 70 0 1 {name=p98 lab=slave_keep_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=p99 lab=slave_keep_n}
C {lab_pin.sym} 1480 160 0 0 {name=p100 lab=slave_b}
C {lab_pin.sym} 1520 160 0 1 {name=p101 lab=vss}
C {lab_pin.sym} 1520 190 0 1 {name=p102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -140 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=p103 lab=vddd}
C {lab_pin.sym} 1720 -140 0 1 {name=p104 lab=vddd}
C {lab_pin.sym} 1720 -110 0 1 {name=p105 lab=q}
C {lab_pin.sym} 1680 -140 0 0 {name=p106 lab=slave_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 40 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 10 0 1 {name=p107 lab=q}
C {lab_pin.sym} 1680 40 0 0 {name=p108 lab=slave_b}
C {lab_pin.sym} 1720 40 0 1 {name=p109 lab=vss}
C {lab_pin.sym} 1720 70 0 1 {name=p110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -140 0 0 {name=M27 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=p111 lab=vddd}
C {lab_pin.sym} 1920 -140 0 1 {name=p112 lab=vddd}
C {lab_pin.sym} 1920 -110 0 1 {name=p113 lab=qb}
C {lab_pin.sym} 1880 -140 0 0 {name=p114 lab=slave}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 40 0 0 {name=M28 l=0.13u w=11u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 10 0 1 {name=p115 lab=qb}
C {lab_pin.sym} 1880 40 0 0 {name=p116 lab=slave}
C {lab_pin.sym} 1920 40 0 1 {name=p117 lab=vss}
C {lab_pin.sym} 1920 70 0 1 {name=p118 lab=vss}
