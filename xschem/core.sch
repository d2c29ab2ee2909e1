v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {core: weak-inversion beta multiplier, K = 16; the NMOS side is cascoded from the loop's own diodes.
I = n UT ln16 / R_core (R_core is the trim cell on rs): about 1 uA a branch at tt, code 16.} -640 -620 0 0 0.3 0.3 {}
C {iopin.sym} -640 -420 0 1 {name=p0 lab=vdd}
C {iopin.sym} -640 80 0 1 {name=p1 lab=vss}
C {ipin.sym} -640 -50 0 0 {name=p2 lab=en}
C {opin.sym} 700 -220 0 0 {name=p3 lab=pb}
C {opin.sym} 3300 -110 0 0 {name=p4 lab=nb}
C {opin.sym} -360 -270 0 1 {name=p5 lab=nc}
C {iopin.sym} 3300 40 0 0 {name=p6 lab=rs}
C {ipin.sym} -360 -380 0 0 {name=p7 lab=inj}
N -640 -420 600 -420 {}
N -640 80 350 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Mpb l=10u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 520 -330 520 -420 {}
N 520 -300 600 -300 {}
N 600 -300 600 -420 {}
N 520 -270 520 -190 {}
N 520 -240 460 -240 {}
N 460 -240 460 -300 {}
N 520 -220 700 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 1 {name=Mpa l=10u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N -20 -330 -20 -420 {}
N -20 -300 -100 -300 {}
N -100 -300 -100 -420 {}
N -20 -270 -20 -190 {}
N 20 -300 480 -300 {}
T {Mpa, Mpb: PMOS 1:1, each two 4/10 units (m=2), long L, uncascoded:
0.5 uA a unit at tt, as in the mirror bank, with VSG 0.51 V (0.57 V
at slow_cold), so the diode branch fits at 1.08 V; gm/I 11.8 at
slow_cold. Two units: twice the diode's gm against pb's load (the
bank's unit gates), so the search's steps settle in 3 cycles.
Diode on the resistor branch.} 640 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 1 {name=Mcd l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -160 -80 -160 {}
C {lab_pin.sym} -80 -160 0 0 {name=l1 lab=vss}
N -20 -220 40 -220 {}
N 40 -220 40 -160 {}
N 20 -160 480 -160 {}
N -20 -130 -20 -50 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 1 {name=Mn1 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 10 -20 80 {}
N -20 -20 -100 -20 {}
N -100 -20 -100 80 {}
N -20 -90 40 -90 {}
N 40 -90 40 -20 {}
N 20 -20 480 -20 {}
T {Mn1 30/3 (W/L 10, 90 um2), weak inversion:
sigma(dVGS) of the 1:16 pair 0.42 mV.
Mcd (W/L 10), the loop's own diode-connected
cascode, lifts nc one VGS above nb.} 70 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=Mcb l=1u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -160 580 -160 {}
C {lab_pin.sym} 580 -160 0 1 {name=l2 lab=vss}
N 520 -130 520 -50 {}
N 520 -70 3220 -70 {}
C {lab_wire.sym} 600 -70 0 1 {name=l3 lab=y}
N 520 10 520 40 {}
N 520 40 3300 40 {}
N 460 -20 460 -110 {}
N 460 -110 3300 -110 {}
T {Mcb 100/1 = 10 x Mcd, gate nc: it sits about V_R below Mcd,
so the VDS of Mn2 equals that of Mn1 (both near 2 UT at
fast_hot, where the low VT leaves nb at 64 mV).} 640 -200 0 0 0.2 0.2 {}
T {Mn2: 16 units of Mn1 (K = 16): V_R = n UT ln16, 60 mV slow_cold .. 95 mV fast_hot} 1120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=Mn2_1 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -20 580 -20 {}
C {lab_pin.sym} 580 -20 0 1 {name=lb1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -20 0 0 {name=Mn2_2 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 -70 700 -50 {}
N 700 10 700 40 {}
N 640 -110 640 -20 {}
N 640 -20 660 -20 {}
N 700 -20 760 -20 {}
C {lab_pin.sym} 760 -20 0 1 {name=lb2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -20 0 0 {name=Mn2_3 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -70 880 -50 {}
N 880 10 880 40 {}
N 820 -110 820 -20 {}
N 820 -20 840 -20 {}
N 880 -20 940 -20 {}
C {lab_pin.sym} 940 -20 0 1 {name=lb3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -20 0 0 {name=Mn2_4 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 -70 1060 -50 {}
N 1060 10 1060 40 {}
N 1000 -110 1000 -20 {}
N 1000 -20 1020 -20 {}
N 1060 -20 1120 -20 {}
C {lab_pin.sym} 1120 -20 0 1 {name=lb4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -20 0 0 {name=Mn2_5 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 -70 1240 -50 {}
N 1240 10 1240 40 {}
N 1180 -110 1180 -20 {}
N 1180 -20 1200 -20 {}
N 1240 -20 1300 -20 {}
C {lab_pin.sym} 1300 -20 0 1 {name=lb5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -20 0 0 {name=Mn2_6 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -70 1420 -50 {}
N 1420 10 1420 40 {}
N 1360 -110 1360 -20 {}
N 1360 -20 1380 -20 {}
N 1420 -20 1480 -20 {}
C {lab_pin.sym} 1480 -20 0 1 {name=lb6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -20 0 0 {name=Mn2_7 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 -70 1600 -50 {}
N 1600 10 1600 40 {}
N 1540 -110 1540 -20 {}
N 1540 -20 1560 -20 {}
N 1600 -20 1660 -20 {}
C {lab_pin.sym} 1660 -20 0 1 {name=lb7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -20 0 0 {name=Mn2_8 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 -70 1780 -50 {}
N 1780 10 1780 40 {}
N 1720 -110 1720 -20 {}
N 1720 -20 1740 -20 {}
N 1780 -20 1840 -20 {}
C {lab_pin.sym} 1840 -20 0 1 {name=lb8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -20 0 0 {name=Mn2_9 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 -70 1960 -50 {}
N 1960 10 1960 40 {}
N 1900 -110 1900 -20 {}
N 1900 -20 1920 -20 {}
N 1960 -20 2020 -20 {}
C {lab_pin.sym} 2020 -20 0 1 {name=lb9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -20 0 0 {name=Mn2_10 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2140 -70 2140 -50 {}
N 2140 10 2140 40 {}
N 2080 -110 2080 -20 {}
N 2080 -20 2100 -20 {}
N 2140 -20 2200 -20 {}
C {lab_pin.sym} 2200 -20 0 1 {name=lb10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -20 0 0 {name=Mn2_11 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 -70 2320 -50 {}
N 2320 10 2320 40 {}
N 2260 -110 2260 -20 {}
N 2260 -20 2280 -20 {}
N 2320 -20 2380 -20 {}
C {lab_pin.sym} 2380 -20 0 1 {name=lb11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -20 0 0 {name=Mn2_12 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 -70 2500 -50 {}
N 2500 10 2500 40 {}
N 2440 -110 2440 -20 {}
N 2440 -20 2460 -20 {}
N 2500 -20 2560 -20 {}
C {lab_pin.sym} 2560 -20 0 1 {name=lb12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -20 0 0 {name=Mn2_13 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 -70 2680 -50 {}
N 2680 10 2680 40 {}
N 2620 -110 2620 -20 {}
N 2620 -20 2640 -20 {}
N 2680 -20 2740 -20 {}
C {lab_pin.sym} 2740 -20 0 1 {name=lb13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -20 0 0 {name=Mn2_14 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2860 -70 2860 -50 {}
N 2860 10 2860 40 {}
N 2800 -110 2800 -20 {}
N 2800 -20 2820 -20 {}
N 2860 -20 2920 -20 {}
C {lab_pin.sym} 2920 -20 0 1 {name=lb14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -20 0 0 {name=Mn2_15 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3040 -70 3040 -50 {}
N 3040 10 3040 40 {}
N 2980 -110 2980 -20 {}
N 2980 -20 3000 -20 {}
N 3040 -20 3100 -20 {}
C {lab_pin.sym} 3100 -20 0 1 {name=lb15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -20 0 0 {name=Mn2_16 l=3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 -70 3220 -50 {}
N 3220 10 3220 40 {}
N 3160 -110 3160 -20 {}
N 3160 -20 3180 -20 {}
N 3220 -20 3280 -20 {}
C {lab_pin.sym} 3280 -20 0 1 {name=lb16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -330 0 0 {name=Mdi l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -360 -380 -230 -380 {}
N -230 -380 -230 -360 {}
N -270 -330 -290 -330 {}
N -290 -330 -290 -380 {}
N -230 -330 -170 -330 {}
C {lab_pin.sym} -170 -330 0 1 {name=l4 lab=vss}
N -230 -300 -230 -230 {}
N -230 -250 -20 -250 {}
N -230 -270 -360 -270 {}
T {Mdi 0.5/1: the weak injector's current enters the top of the 1x stack
(effect 1/ln K); reverse-biased once the start-up shunt pulls inj low,
leaving only its leakage.} -360 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -360 0 0 {name=Menp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 270 -390 270 -420 {}
N 270 -330 270 -300 {}
N 270 -360 350 -360 {}
N 350 -360 350 -420 {}
C {lab_pin.sym} 230 -360 0 0 {name=l5 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -120 0 0 {name=Meip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -480 -150 -480 -420 {}
N -480 -120 -420 -120 {}
N -420 -120 -420 -420 {}
N -480 -90 -480 -10 {}
N -520 -120 -540 -120 {}
N -540 -120 -540 20 {}
N -540 20 -520 20 {}
N -640 -50 -540 -50 {}
N -480 -50 -300 -50 {}
C {lab_wire.sym} -400 -50 0 1 {name=l7 lab=enb}
N -300 -50 -300 -200 {}
N -300 -200 -270 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 20 0 0 {name=Mein l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -480 50 -480 80 {}
N -480 20 -400 20 {}
N -400 20 -400 80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 20 0 0 {name=Menb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 270 -10 270 -20 {}
N 270 50 270 80 {}
N 270 20 350 20 {}
N 350 20 350 80 {}
C {lab_pin.sym} 230 20 0 0 {name=l6 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -200 0 0 {name=Menc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -230 -170 -230 80 {}
N -230 -200 -130 -200 {}
N -130 -200 -130 80 {}
T {en = 0 pulls pb to vdd, nb and nc to vss. Minimum-L switches: their
off-leakage is 100 times below a long device's (higher VT at L = 0.13 um).} -640 110 0 0 0.2 0.2 {}
