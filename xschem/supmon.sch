v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {supmon: holds ok low until the supply is in range, so that no trim decision is taken
below it (a search that starts on a slow ramp with en tied to the supply).
pg = 1 once vdd x 900/2292 > vref: vdd above 1.016 V at VREF 0.4 V, from VREF and a ratio
of rhigh lengths, not from a threshold voltage. ok = okc (core running) and pg.
Powered only while cal_en = 1; off it draws nothing and holds pg = 0.} -120 -820 0 0 0.3 0.3 {}
C {iopin.sym} -300 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} 120 -400 0 0 {name=p3 lab=cal_en}
C {ipin.sym} 340 -500 0 0 {name=p4 lab=pc}
C {ipin.sym} 400 -300 0 0 {name=p5 lab=vref}
C {ipin.sym} 640 -80 0 0 {name=p6 lab=okc}
C {opin.sym} 1000 -140 0 0 {name=p7 lab=ok}
T {RT over RB: one rhigh width, lengths 1392 and 900 um
(1.89 and 1.22 MOhm), tap at 900/2292 of vdd: the
ratio holds over process and temperature. 2292/900
= 2.547 places the threshold inside the window that
VREF +-5 % leaves: at VREF 0.42 V below the 1.08 V
floor, at 0.38 V above 0.955 V, where the trim search
still finds its 1.08 V code (fast_hot, the binding
corner); each about 9 mV clear of its bound, 3 sigma
of mismatch. 1 um wide, 2290 um2 in all: 1.3 mV of
the threshold's sigma. 0.35 uA from vdd, only during
calibration} -360 -560 0 0 0.2 0.2 {}
N 0 -590 0 -170 {lab=vdd}
C {sg13g2_pr/rhigh.sym} 0 -140 0 0 {name=RT w=1u l=1392u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 -50 0 190 {}
C {sg13g2_pr/rhigh.sym} 0 -80 0 0 {name=RB w=1u l=900u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 220 0 0 {name=l2 lab=cal_en}
C {lab_pin.sym} 0 220 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 0 250 0 1 {name=l4 lab=vss}
T {MD: opens the divider after calibration;
1/0.13, R_on a few kOhm against 1.2 MOhm} 40 200 0 0 0.2 0.2 {}
N 0 -110 200 -110 {lab=tap}
N 200 -110 200 -300 {lab=tap}
N 200 -300 320 -300 {lab=tap}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 160 -400 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
N 200 -400 380 -400 {lab=cenb}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MT l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 -500 380 -500 {lab=pc}
C {lab_pin.sym} 420 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -500 0 1 {name=l6 lab=vdd}
T {MT: tail, a quarter of the core's 4/10 unit, on pc
(cbias), not on pb: 0.12 uA at tt (0.09 slow_cold,
0.2 fast_hot); its switching kicks pc alone (pb's
charge budget at a cal_en edge: 0 fC from MT and M6)} 460 -560 0 0 0.2 0.2 {}
N 420 -470 420 -430 {lab=tl}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -400 0 1 {name=l7 lab=vdd}
T {MS: tail switch (cal_en), below the tail
so that pc sees no switched gate} 460 -440 0 0 0.2 0.2 {}
N 420 -370 420 -330 {lab=cs}
N 360 -330 420 -330 {lab=cs}
N 420 -330 480 -330 {lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=M2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 400 -300 440 -300 {lab=vref}
C {lab_pin.sym} 480 -300 0 1 {name=l9 lab=vdd}
T {M1, M2: PMOS pair 8/4 (inputs near 0.4 V),
weak inversion; sigma(dVT) 0.55 mV, 1.4 mV of vdd} 520 -320 0 0 0.2 0.2 {}
N 360 -270 360 -240 {lab=d1}
N 360 -240 360 -210 {lab=d1}
N 480 -270 480 -210 {lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=M3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -180 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 360 -150 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -180 0 0 {name=M4 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -180 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 480 -150 0 1 {name=l13 lab=vss}
N 320 -180 320 -240 {lab=d1}
N 320 -240 360 -240 {lab=d1}
N 360 -240 440 -240 {lab=d1}
N 440 -240 440 -180 {lab=d1}
T {M3 diode, M4 mirror: 1/20, the load
of the pair; d2 rises when the tap
passes vref. Long and narrow, so their
gm/I is half the pair's and their 1.2 mV
sigma(dVT) counts half at the input} 320 20 0 0 0.2 0.2 {}
N 480 -210 580 -210 {lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -180 0 0 {name=MP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l14 lab=cenb}
C {lab_pin.sym} 580 -180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 580 -150 0 1 {name=l16 lab=vss}
T {MP: d2 to vss while off} 500 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -20 0 0 {name=MC l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -20 0 0 {name=l40 lab=d2}
C {lab_pin.sym} 580 -50 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 580 -20 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 580 10 0 1 {name=l43 lab=vss}
T {MC: gate on d2 (a capacitor, 1/5, 5 um2): d1 carries
the gates of M3 and M4, d2 only M5's, so when the tail
turned on from fully off d2 outran the mirror and M5
pulled pgb low for 0.5 us: ok rose at 0.896 V at
slow_cold, VREF 0.38 V, where the core started late on
the bench's ramp. 2 um2 did not hold d2 down; 10 um2
slowed d2's fall in a dip past the 5th decision's edge
(design notes 60).} 640 -60 0 0 0.2 0.2 {}
N 580 -210 640 -210 {lab=d2}
N 640 -210 640 -180 {lab=d2}
N 640 -180 680 -180 {lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M6 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l25 lab=pc}
C {lab_pin.sym} 720 -330 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 720 -150 0 1 {name=l29 lab=vss}
N 720 -270 720 -240 {lab=pgb}
N 720 -240 720 -210 {lab=pgb}
T {M5 over M6: second stage, rail to rail for the logic;
M5 = 2 x M3 carries M6's current (the tail's) when the
pair is balanced, so it adds no offset} 640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=MU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -300 0 0 {name=l30 lab=cal_en}
C {lab_pin.sym} 840 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 840 -300 0 1 {name=l32 lab=vdd}
T {MU: pgb to vdd while off (pc may be at vdd)} 880 -320 0 0 0.2 0.2 {}
N 720 -240 840 -240 {lab=pgb}
N 840 -270 840 -240 {lab=pgb}
N 840 -240 840 -160 {lab=pgb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 -80 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
N 640 -80 720 -80 {lab=okc}
N 800 -80 820 -80 {lab=okcb}
N 820 -80 820 -120 {lab=okcb}
N 820 -120 840 -120 {lab=okcb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -140 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
N 960 -140 1000 -140 {lab=ok}
C {lab_pin.sym} 200 -400 0 1 {name=l17 lab=cenb}
C {lab_pin.sym} 200 -110 0 1 {name=l18 lab=tap}
C {lab_pin.sym} 420 -430 0 1 {name=l19 lab=tl}
C {lab_pin.sym} 420 -330 0 1 {name=l20 lab=cs}
C {lab_pin.sym} 320 -240 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 640 -210 0 1 {name=l22 lab=d2}
C {lab_pin.sym} 720 -240 0 0 {name=l23 lab=pgb}
C {lab_pin.sym} 820 -120 0 0 {name=l24 lab=okcb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -560 0 0 {name=Mr1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -560 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1120 -590 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 -560 0 1 {name=l42 lab=vdd}
N 1120 -530 1120 -510 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -480 0 0 {name=Mr2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -480 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 -480 0 1 {name=l44 lab=vdd}
N 1120 -450 1120 -430 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=Mr3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1120 -400 0 1 {name=l46 lab=vdd}
N 1120 -370 1120 -350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -320 0 0 {name=Mr4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -320 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -320 0 1 {name=l48 lab=vdd}
N 1120 -290 1120 -240 {}
N 840 -240 1120 -240 {lab=pgb}
T {Mr1-Mr4: four 0.15/10 PMOS in series, gates at vss:
they hold pgb at vdd (ok low) while the supply is too
low for the comparator and M6 (at ss, -40 C, below about
0.6 V okc and pgb sit mid-rail and the NOR let ok follow
the supply); M5 overcomes their tens of nA once the tap
passes vref; no current once cal_en = 0 (MU)} 1160 -520 0 0 0.2 0.2 {}
