v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {latch: PMOS-input StrongARM (inputs at the preamp's ~0.43 V common mode, where PMOS gates are strong and NMOS
ones near threshold at slow_cold) + NAND SR latch. strobe high = evaluate (tail on through the inverter), low =
precharge (oa, ob, xa, xb to vss). The lower input takes more current, so outp > outn (vc > vref) makes ob win:
nb falls and sets cmp = 1; the SR pair holds cmp through precharge (na = nb = 1).} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 640 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=strobe}
C {ipin.sym} -400 240 0 0 {name=p4 lab=outp}
C {ipin.sym} 1000 240 0 1 {name=p5 lab=outn}
C {opin.sym} 1500 200 0 0 {name=p6 lab=cmp}
N -400 0 380 0 {}
N -400 640 2100 640 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 80 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
N -400 80 110 80 {}
N 190 80 260 80 {}
C {lab_wire.sym} 215 80 0 1 {name=l1 lab=sb}
T {x1: kit inverter, strobe to sb (tail and
reset gates, ~6 fF); strobe stays one kit load} -300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 80 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 50 300 0 {}
N 300 80 380 80 {}
N 380 80 380 0 {}
N 300 110 300 160 {}
N 160 160 440 160 {}
C {lab_wire.sym} 340 160 0 1 {name=l2 lab=tl}
T {MT: tail switch 2/0.13, ~40 uA peak:
decides in ~1 ns, far inside 100 ns} 420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 240 0 0 {name=MI1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 210 160 160 {}
N -400 240 120 240 {}
N 160 240 300 240 {}
N 160 270 160 350 {}
C {lab_wire.sym} 160 325 0 1 {name=l3 lab=xa}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 240 0 1 {name=MI2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 210 440 160 {}
N 1000 240 480 240 {}
N 440 240 300 240 {}
C {lab_wire.sym} 285 240 0 1 {name=l4 lab=vdd}
N 440 270 440 350 {}
C {lab_wire.sym} 440 325 0 0 {name=l5 lab=xb}
T {MI1, MI2: input pair 8/2 (16 um2): sigma(dVT) 0.78 mV, reaching
the decision 1:1, / preamp gain 12-18 = 0.04-0.07 mV at the input;
W/L 4 so that at slow_cold (VSG ~0.6 V at the 0.47 V common mode)
the x nets charge fast enough to resolve 1 mV in ~50 ns; its channel
charge kicks both preamp outputs at each strobe edge (common mode).} 540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 380 0 1 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 380 80 380 {}
C {lab_pin.sym} 80 380 0 0 {name=l6 lab=vdd}
N 160 410 160 490 {}
N 200 380 220 380 {}
N 220 380 220 520 {}
N 200 520 220 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 380 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 380 520 380 {}
C {lab_pin.sym} 520 380 0 1 {name=l7 lab=vdd}
N 440 410 440 490 {}
N 400 380 380 380 {}
N 380 380 380 520 {}
N 400 520 380 520 {}
N 160 430 380 430 {}
N 440 470 220 470 {}
C {lab_wire.sym} 100 450 0 1 {name=l8 lab=oa}
C {lab_wire.sym} 500 450 0 0 {name=l9 lab=ob}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 520 0 1 {name=MN1 l=1.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 160 550 160 640 {}
N 160 520 60 520 {}
N 60 520 60 640 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MN2 l=1.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 550 440 640 {}
N 440 520 540 520 {}
N 540 520 540 640 {}
T {MC1, MC2: cross-coupled PMOS 4/1 (4 um2, sigma(dVT) 1.6 mV, reaching the
decision at ~0.16 x: they open once xa, xb pass |VTp|, after the input pair
has integrated). MN1, MN2: cross-coupled NMOS 12/1.5 (18 um2, sigma(dVT)
1.3 mV, reaching the decision at ~2 x): latch offset ~3.4 mV sigma at fast_hot
(~0.29 mV at the input; 7 mV at 2/1). Area costs speed (their gates load oa,
ob): 12/1.5 with MC 4/1 and MI 8/2 resolves 1 mV in ~50 ns at slow_cold.} -400 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 480 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -60 450 160 450 {}
N -60 510 -60 640 {}
N -60 480 20 480 {}
N 20 480 20 640 {}
C {lab_pin.sym} -100 480 0 0 {name=l10 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 480 0 1 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 450 440 450 {}
N 660 510 660 640 {}
N 660 480 580 480 {}
N 580 480 580 640 {}
C {lab_pin.sym} 700 480 0 1 {name=l11 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 330 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 300 160 300 {}
N -280 360 -280 640 {}
N -280 330 -200 330 {}
N -200 330 -200 640 {}
C {lab_pin.sym} -320 330 0 0 {name=l12 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 330 0 1 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 300 440 300 {}
N 880 360 880 640 {}
N 880 330 800 330 {}
N 800 330 800 640 {}
C {lab_pin.sym} 920 330 0 1 {name=l13 lab=sb}
T {MR1-MR4: precharge to vss, 0.5/0.13: clear oa, ob, xa, xb
in ~1 ns; reset on both x nodes too, so no memory of the last
decision is left for the next one} 300 680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 380 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 380 0 0 {name=l14 lab=oa}
N 1140 380 1240 380 {}
C {lab_wire.sym} 1180 380 0 1 {name=l15 lab=na}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 180 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 180 0 0 {name=l16 lab=ob}
N 1140 180 1240 180 {}
C {lab_wire.sym} 1180 180 0 1 {name=l17 lab=nb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1300 200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
N 1360 200 1500 200 {}
N 1400 200 1400 460 {}
N 1400 460 1220 460 {}
N 1220 460 1220 420 {}
N 1220 420 1240 420 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1300 400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
N 1360 400 1380 400 {}
N 1380 400 1380 270 {}
N 1380 270 1220 270 {}
N 1220 270 1220 220 {}
N 1220 220 1240 220 {}
C {lab_wire.sym} 1380 370 0 1 {name=l18 lab=qb}
T {x2, x3: kit inverters, equal loads on oa and ob, and the active-low
set and reset of the NAND pair. x4, x5: kit NAND SR latch: nb = 0
sets cmp = 1, na = 0 clears it; both 1 through precharge holds the
last decision.} 1040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 570 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 540 0 0 {name=lc1 lab=strobe}
N 1000 600 1000 640 {}
C {sg13g2_pr/cap_cpara.sym} 1100 570 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 540 0 0 {name=lc2 lab=cmp}
N 1100 600 1100 640 {}
C {sg13g2_pr/cap_cpara.sym} 1200 570 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 540 0 0 {name=lc3 lab=sb}
N 1200 600 1200 640 {}
C {sg13g2_pr/cap_cpara.sym} 1300 570 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 540 0 0 {name=lc4 lab=tl}
N 1300 600 1300 640 {}
C {sg13g2_pr/cap_cpara.sym} 1400 570 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 540 0 0 {name=lc5 lab=xa}
N 1400 600 1400 640 {}
C {sg13g2_pr/cap_cpara.sym} 1500 570 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 540 0 0 {name=lc6 lab=xb}
N 1500 600 1500 640 {}
C {sg13g2_pr/cap_cpara.sym} 1600 570 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 540 0 0 {name=lc7 lab=oa}
N 1600 600 1600 640 {}
C {sg13g2_pr/cap_cpara.sym} 1700 570 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 540 0 0 {name=lc8 lab=ob}
N 1700 600 1700 640 {}
C {sg13g2_pr/cap_cpara.sym} 1800 570 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 540 0 0 {name=lc9 lab=na}
N 1800 600 1800 640 {}
C {sg13g2_pr/cap_cpara.sym} 1900 570 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 540 0 0 {name=lc10 lab=nb}
N 1900 600 1900 640 {}
C {sg13g2_pr/cap_cpara.sym} 2000 570 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 540 0 0 {name=lc11 lab=qb}
N 2000 600 2000 640 {}
T {estimated wire loads: strobe 10 fF (from the clock gate), cmp 20 fF (to the SAR flip-flop),
1 fF on each internal net (equal on the two sides)} 1000 680 0 0 0.2 0.2 {}
