v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Pull-up 40 um in 4 um fingers. With only 0.6 V of gate
drive it reaches about 490 Ohm at ss and 0 C, below
R1/1000 = 600 Ohm.} 270 -200 0 0 0.2 0.2 {}
T {Pull-down 2.5 um. Full core gate drive gives about
270 Ohm at tt, close to the pull-up, and about 330 Ohm
at ss and 0 C. A wider device would speed the falling
edge and widen the edge skew.} 270 20 0 0 0.2 0.2 {}
T {Estimated wire load} 340 -110 0 0 0.2 0.2 {}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=vrail}
C {iopin.sym} 40 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -140 0 0 {name=p3 lab=in}
C {opin.sym} 40 -110 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M1 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=p5 lab=vrail}
C {lab_pin.sym} 220 -140 0 1 {name=p6 lab=vrail}
C {lab_pin.sym} 220 -110 0 1 {name=p7 lab=out}
C {lab_pin.sym} 180 -140 0 0 {name=p8 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=p9 lab=out}
C {lab_pin.sym} 180 40 0 0 {name=p10 lab=in}
C {lab_pin.sym} 220 40 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 220 70 0 1 {name=p12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 -50 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 -80 0 1 {name=p13 lab=out}
C {lab_pin.sym} 360 -20 0 1 {name=p14 lab=vss}
