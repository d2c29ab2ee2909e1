v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {preamp: PMOS-input preamplifier of the calibration comparator, resistor loads. outp rises when
vc > vref (outp is the drain of the vref device, which takes the tail current that the vc device
gives up). cal_en = 0: tail switch open, no current, outp = outn = vss through the loads.} -120 -160 0 0 0.3 0.3 {}
C {iopin.sym} -120 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 720 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 260 0 0 {name=p3 lab=cal_en}
C {ipin.sym} -120 140 0 0 {name=p4 lab=pc}
C {ipin.sym} -120 400 0 0 {name=p5 lab=vc}
C {ipin.sym} 480 400 0 1 {name=p6 lab=vref}
C {opin.sym} 480 480 0 0 {name=p7 lab=outp}
C {opin.sym} -120 480 0 1 {name=p8 lab=outn}
N -120 0 360 0 {}
N -120 720 1800 720 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 260 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
N -120 260 -40 260 {}
N 40 260 150 260 {}
C {lab_wire.sym} 100 260 0 1 {name=l1 lab=enb}
T {x1: kit inverter, cal_en (kit
logic) to the tail switch gate} -110 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 80 0 0 {name=MT1 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 50 100 0 {}
N 100 80 180 80 {}
N 180 80 180 0 {}
N 60 80 40 80 {}
N 40 80 40 140 {}
N 100 110 100 180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 80 0 0 {name=MT2 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 50 280 0 {}
N 280 80 360 80 {}
N 360 80 360 0 {}
N 240 80 220 80 {}
N 220 80 220 140 {}
N 280 110 280 180 {}
N -120 140 220 140 {}
N 100 180 280 180 {}
C {lab_wire.sym} 240 180 0 1 {name=l2 lab=tl}
T {MT1, MT2: tail on pc, the calibration bias line
(cbias), not on pb: their switching kicks pc alone
(pb's charge budget at a cal_en edge: 0 fC from here;
pc moves about 30 mV at tt, see cbias).
2/5 each, the W/L of two core units at pc's current
density: 1.0 uA at tt (0.7 slow_cold, 1.6 fast_hot);
the tail needs no matching} 400 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 170 260 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 190 230 190 180 {}
N 190 290 190 330 {}
N 190 260 270 260 {}
C {lab_pin.sym} 270 260 0 1 {name=l3 lab=vdd}
T {MSW: tail switch below the tail, so pc's
devices need no gate switching; R_on ~10 kOhm when on: ~10 mV
of the 0.3 V of tail headroom at slow_cold; minimum L,
the least charge} 400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 400 0 0 {name=M1 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 370 80 330 {}
N -120 400 40 400 {}
N 80 400 190 400 {}
N 80 430 80 560 {}
N 80 480 -120 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 1 {name=M2 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 370 300 330 {}
N 480 400 340 400 {}
N 300 400 190 400 {}
C {lab_wire.sym} 175 400 0 1 {name=l5 lab=vdd}
N 300 430 300 560 {}
N 300 480 480 480 {}
N 80 330 300 330 {}
C {lab_wire.sym} 240 330 0 1 {name=l6 lab=cs}
T {M1, M2: input pair 80/2 (160 um2 each, >= 40): sigma(dVT)
x sqrt2 = 0.25 mV of the 0.8 mV aim; W/L 40 keeps it near
weak inversion (gm/I 20-25/V); VSG 0.41 V at slow_cold;
bulk on vdd: the body effect lifts the source 50-100 mV,
room for the load drop at fast_hot; gates ~1 pF on vc:
0.2 us with rcal} 560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 80 590 0 1 {name=RL1 w=1e-6 l=62e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
N 80 620 80 720 {}
C {sg13g2_pr/rhigh.sym} 300 590 0 0 {name=RL2 w=1e-6 l=62e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
N 300 620 300 720 {}
T {RL1, RL2: loads, rhigh 1 x 620 um (10 segments), 0.93 MOhm at tt, the core's resistor
unit: I R_L follows n UT ln16 R_L / R_core, so the gain holds over temperature: 23 dB tt,
21.7 dB fast_hot (the lowest), 25 dB slow_cold; 620 um2 each: sigma(dR/R) 0.28% = 0.1 mV
at the input} -120 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 620 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 590 0 0 {name=lc1 lab=pc}
N 1000 650 1000 720 {}
C {sg13g2_pr/cap_cpara.sym} 1100 620 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 590 0 0 {name=lc2 lab=vc}
N 1100 650 1100 720 {}
C {sg13g2_pr/cap_cpara.sym} 1200 620 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 590 0 0 {name=lc3 lab=vref}
N 1200 650 1200 720 {}
C {sg13g2_pr/cap_cpara.sym} 1300 620 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 590 0 0 {name=lc4 lab=outp}
N 1300 650 1300 720 {}
C {sg13g2_pr/cap_cpara.sym} 1400 620 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 590 0 0 {name=lc5 lab=outn}
N 1400 650 1400 720 {}
C {sg13g2_pr/cap_cpara.sym} 1500 620 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 590 0 0 {name=lc6 lab=cal_en}
N 1500 650 1500 720 {}
C {sg13g2_pr/cap_cpara.sym} 1600 620 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 590 0 0 {name=lc7 lab=enb}
N 1600 650 1600 720 {}
C {sg13g2_pr/cap_cpara.sym} 1700 620 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=lc8 lab=tl}
N 1700 650 1700 720 {}
C {sg13g2_pr/cap_cpara.sym} 1800 620 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 590 0 0 {name=lc9 lab=cs}
N 1800 650 1800 720 {}
T {estimated wire loads: pc 20 fF (run from cbias), vc 10 fF
(from rcal), vref 20 fF (from the pin), outp, outn 5 fF each (to the
latch beside it), cal_en 10 fF (from the SAR logic), 1 fF on each
internal net} 980 500 0 0 0.2 0.2 {}
