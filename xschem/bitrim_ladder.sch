v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {RC LADDER} 40 -420 0 0 0.4 0.4 {}
T {Node capacitance targets 10, 3.5, 1.4 and 0.6 pF include the rhigh end capacitance,
the OTA input and the wire estimate, so each cap_cmim is the remainder} 40 -380 0 0 0.2 0.2 {}
C {ipin.sym} 40 -270 0 0 {name=p2 lab=in}
C {opin.sym} 40 -240 0 0 {name=p3 lab=out}
C {iopin.sym} 40 -210 0 0 {name=p1 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 -200 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=8 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=p4 lab=in}
C {lab_pin.sym} 200 -170 0 0 {name=p5 lab=n1}
T {0.6 MOhm, R1/1000 sets the driver size} 220 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 -200 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=26 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=p6 lab=n1}
C {lab_pin.sym} 400 -170 0 0 {name=p7 lab=n2}
T {1.8 MOhm, x3 taper} 420 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 -200 0 0 {name=R3 w=0.5e-6 l=19.92e-6 model=rhigh body=vss spiceprefix=X b=71 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=p8 lab=n2}
C {lab_pin.sym} 600 -170 0 0 {name=p9 lab=n3}
T {4.8 MOhm} 620 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 -200 0 0 {name=R4 w=0.5e-6 l=20.05e-6 model=rhigh body=vss spiceprefix=X b=148 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=p10 lab=n3}
C {lab_pin.sym} 800 -170 0 0 {name=p11 lab=out}
T {10 MOhm, shortened from x3 to keep
the last node above its own parasitics} 820 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1A model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=p12 lab=n1}
C {lab_pin.sym} 160 30 0 0 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1B model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=p14 lab=n1}
C {lab_pin.sym} 240 30 0 0 {name=p15 lab=vss}
T {two halves of 9.94 pF, each
inside the PCell's size range} 140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=47.4e-6 l=47.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p16 lab=n2}
C {lab_pin.sym} 400 30 0 0 {name=p17 lab=vss}
T {3.38 pF} 420 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=27.5e-6 l=27.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=p18 lab=n3}
C {lab_pin.sym} 600 30 0 0 {name=p19 lab=vss}
T {1.14 pF} 620 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C4 model=cap_cmim w=16.1e-6 l=16.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=p20 lab=out}
C {lab_pin.sym} 800 30 0 0 {name=p21 lab=vss}
T {0.39 pF, with R4's end and the OTA gate about 0.2 pF more} 820 60 0 0 0.15 0.15 {}
T {WIRE ESTIMATES} 40 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 240 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 210 0 0 {name=p22 lab=n1}
C {lab_pin.sym} 200 270 0 0 {name=p23 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 240 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=p24 lab=n2}
C {lab_pin.sym} 400 270 0 0 {name=p25 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 240 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 210 0 0 {name=p26 lab=n3}
C {lab_pin.sym} 600 270 0 0 {name=p27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 240 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=p28 lab=out}
C {lab_pin.sym} 800 270 0 0 {name=p29 lab=vss}
