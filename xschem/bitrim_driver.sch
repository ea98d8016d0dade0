v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=p1 lab=vrail}
C {lab_pin.sym} 220 -140 0 1 {name=p2 lab=vrail}
C {lab_pin.sym} 220 -110 0 1 {name=p3 lab=out}
C {lab_pin.sym} 180 -140 0 0 {name=p4 lab=in}
C {lab_pin.sym} 220 10 0 1 {name=p5 lab=out}
C {lab_pin.sym} 180 40 0 0 {name=p6 lab=in}
C {lab_pin.sym} 220 40 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 220 70 0 1 {name=p8 lab=vss}
C {iopin.sym} 40 -200 0 0 {name=p9 lab=vrail}
C {iopin.sym} 40 -170 0 0 {name=p10 lab=vss}
C {ipin.sym} 40 -140 0 0 {name=p11 lab=in}
C {opin.sym} 40 -110 0 0 {name=p12 lab=out}
C {sg13g2_pr/cap_cpara.sym} 300 -80 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -110 0 1 {name=p13 lab=out}
C {lab_pin.sym} 300 -50 0 1 {name=p14 lab=vss}
