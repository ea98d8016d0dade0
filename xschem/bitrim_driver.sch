v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Pull-up 56 um in 8 fingers of 7 um. With only the 0.6 V
rail as gate drive it gives about 350 Ohm at ss and 0 C,
below R1/1000 (R1 is 0.59 MOhm at tt), and its width speeds the
slow corner's rise to centre the rise minus fall delay.
Fingers wider than 12 um give a wrong on-resistance in the
kit's model.} 270 -200 0 0 0.2 0.2 {}
T {Pull-down 11 um in 2 fingers of 5.5 um, source on vrefl
and body on vss. With vrefl at 0.3 V it turns on only
when qb passes about 0.8 V, so it is sized for about
100 Ohm at ss, 0 C and 1.08 V (R1/1000 needs 5 um) and
to shorten the fall once it is on.} 270 20 0 0 0.2 0.2 {}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=vrail}
C {iopin.sym} 40 -170 0 0 {name=p13 lab=vrefl}
C {iopin.sym} 40 -140 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -110 0 0 {name=p3 lab=in}
C {opin.sym} 40 -80 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M1 l=0.13u w=56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=p5 lab=vrail}
C {lab_pin.sym} 220 -140 0 1 {name=p6 lab=vrail}
C {lab_pin.sym} 220 -110 0 1 {name=p7 lab=out}
C {lab_pin.sym} 180 -140 0 0 {name=p8 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M2 l=0.13u w=11u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=p9 lab=out}
C {lab_pin.sym} 180 40 0 0 {name=p10 lab=in}
C {lab_pin.sym} 220 40 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 220 70 0 1 {name=p12 lab=vrefl}
