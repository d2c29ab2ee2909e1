v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {por: the logic's power-on reset. por_n is low from the supply's ramp until ok has been seen
(core running and the supply above the monitor's threshold), and again whenever lowv is high.
lowv is high while the supply is below about 0.7-0.85 V (Ms off at 2/3 of it) or the core carries
no current (Md and Mu off, Mk on): x is then held up. So en tied to the supply, or rising with it,
starts the logic from its reset state, whatever state its flops power up in.
Draws Mu's current once the core runs (about 50 nA at tt) and the divider's few nA.} -120 -620 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 200 -300 0 0 {name=p3 lab=pb}
C {ipin.sym} 200 60 0 0 {name=p4 lab=nb}
C {ipin.sym} 380 -300 0 0 {name=p5 lab=okc}
C {ipin.sym} 1000 -20 0 0 {name=p6 lab=ok}
C {opin.sym} 1240 -180 0 0 {name=p7 lab=por_n}
N -200 -400 1200 -400 {lab=vdd}
N -200 400 1200 400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Md1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=Md2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Md3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -400 20 -330 {lab=vdd}
N 20 -270 20 -210 {lab=t1}
N 20 -150 20 -90 {lab=t2}
N 20 -30 20 400 {lab=vss}
N -20 -300 -60 -300 {lab=t1}
N -60 -300 -60 -240 {lab=t1}
N -60 -240 20 -240 {lab=t1}
N -20 -180 -60 -180 {lab=t2}
N -60 -180 -60 -120 {lab=t2}
N -60 -120 20 -120 {lab=t2}
N -20 -60 -60 -60 {lab=vss}
N -60 -60 -60 0 {lab=vss}
N -60 0 20 0 {lab=vss}
C {lab_pin.sym} -60 -240 0 0 {name=l15 lab=t1}
C {lab_pin.sym} -60 -120 0 0 {name=l16 lab=t2}
C {lab_pin.sym} 20 -300 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=l2 lab=t1}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=t2}
T {Md1-Md3: a divider of three equal PMOS diodes, each in
its own well (bulk on its source), so that each takes a
third of the supply whatever its current: t1 = 2/3 vdd
from a ratio of like devices, not from a threshold.
0.15/10: a few nA at 1.32 V} -400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mu l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 -300 280 -300 {lab=pb}
N 320 -400 320 -330 {lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l4 lab=vdd}
N 320 -270 320 -180 {lab=x}
N 320 -180 320 -90 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=Mk l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -300 420 -300 {lab=okc}
N 460 -400 460 -330 {lab=vdd}
C {lab_pin.sym} 460 -300 0 1 {name=l5 lab=vdd}
N 460 -270 460 -180 {lab=x}
N 320 -180 460 -180 {lab=x}
C {lab_pin.sym} 400 -180 0 1 {name=l18 lab=x}
T {Mu: x's pull-up, a pb copy of the core's
current, 0.3/10 of its 8/10 diode (1/27:
about 50 nA at tt, 37 at slow_cold). Off
while the core is off} 140 -560 0 0 0.2 0.2 {}
T {Mk: x to vdd while okc = 0 (no core
current): lowv is then high by
construction, and nothing floats with
en low. Off once the core runs} 480 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=Ms l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l6 lab=t1}
C {lab_pin.sym} 320 -60 0 1 {name=l7 lab=vss}
N 320 -30 320 30 {lab=s}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=Md l=3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 60 280 60 {lab=nb}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=vss}
N 320 90 320 400 {lab=vss}
T {Ms: gate at t1 = 2/3 vdd. 0.15/50: it passes Mu's
current only once t1 is a little above its threshold,
so x falls at a supply of 0.70 to 0.85 V on a 1 ms
ramp (tt, corners and their crossings, scratch runs):
below that lowv is high. 0.15/5 passed Mu's current
at t1 = 0.29 V and lowv never rose at tt} 380 -100 0 0 0.2 0.2 {}
T {Md: an nb copy of the core's diode Mn1 (30/3),
1/6: 120 to 250 nA of pull-down, over twice Mu's
pull-up at every corner, so x falls well once Ms
is on; with the core stuck at the weak injector's
tens of nA it pulls little} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=Mcx l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -120 0 0 {name=l9 lab=x}
C {lab_pin.sym} 580 -150 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 580 -120 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 -90 0 1 {name=l12 lab=vdd}
T {Mcx: 4 um2 of gate from x to vdd
(about 30 fF): x follows a fast ramp
up, and a spike on pb or nb does not
move it} 620 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -180 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 860 -180 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
N 460 -180 660 -180 {lab=x}
N 740 -180 820 -180 {lab=xb}
N 900 -180 1040 -180 {lab=lowv}
N 1040 -180 1040 -200 {lab=lowv}
C {lab_pin.sym} 780 -180 0 1 {name=l13 lab=xb}
C {lab_pin.sym} 960 -180 0 1 {name=l14 lab=lowv}
T {x1, x2: square x (slow on a slow ramp) into lowv} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 -180 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
N 1160 -180 1240 -180 {lab=por_n}
N 1040 -160 1020 -160 {lab=qb}
N 1020 -160 1020 -100 {lab=qb}
N 1020 -100 1180 -100 {lab=qb}
C {lab_pin.sym} 1100 -100 0 1 {name=l19 lab=qb}
N 1180 -100 1180 0 {lab=qb}
N 1160 0 1180 0 {lab=qb}
N 1000 -20 1040 -20 {lab=ok}
N 1040 20 1020 20 {lab=por_n}
N 1020 20 1020 60 {lab=por_n}
N 1020 60 1200 60 {lab=por_n}
N 1200 60 1200 -180 {lab=por_n}
T {x3, x4: NOR latch. lowv clears it (por_n = 0) and
wins over ok; ok sets it once lowv is low. It holds
through sleep, where the monitor is off and ok low} 1000 100 0 0 0.2 0.2 {}
