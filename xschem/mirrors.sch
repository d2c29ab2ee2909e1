v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {mirrors: the output bank on pb: two PMOS sources, the calibration copy, the nref feed and the cascode bias;
NMOS: the nref diode (two half units) and four cascoded sinks. Repeated units are meant for a common-centroid
array with dummies (layout stage).} -920 -200 0 0 0.3 0.3 {}
C {iopin.sym} -920 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -920 860 0 1 {name=p1 lab=vss}
C {ipin.sym} -920 280 0 0 {name=p2 lab=en}
C {ipin.sym} -120 140 0 0 {name=p4 lab=pb}
C {opin.sym} 1060 340 0 0 {name=p5 lab=ical}
C {opin.sym} 110 240 0 0 {name=p6 lab=isrc0}
C {opin.sym} 470 240 0 0 {name=p7 lab=isrc1}
C {opin.sym} 2350 400 0 1 {name=p8 lab=isnk0}
C {opin.sym} 2670 400 0 0 {name=p9 lab=isnk1}
C {opin.sym} 2890 400 0 1 {name=p10 lab=isnk2}
C {opin.sym} 3210 400 0 0 {name=p11 lab=isnk3}
N -920 0 1900 0 {}
N -920 860 3280 860 {}
N -120 140 1760 140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=Ms0a l=10u w=3.97u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 50 20 0 {}
N 20 80 100 80 {}
N 100 80 100 0 {}
N -20 80 -40 80 {}
N -40 80 -40 140 {}
N 20 110 20 190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 80 0 0 {name=Ms0b l=10u w=3.97u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 50 200 0 {}
N 200 80 280 80 {}
N 280 80 280 0 {}
N 160 80 140 80 {}
N 140 80 140 140 {}
N 200 110 200 190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 80 0 0 {name=Ms1a l=10u w=3.97u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 50 380 0 {}
N 380 80 460 80 {}
N 460 80 460 0 {}
N 340 80 320 80 {}
N 320 80 320 140 {}
N 380 110 380 190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 80 0 0 {name=Ms1b l=10u w=3.97u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 50 560 0 {}
N 560 80 640 80 {}
N 640 80 640 0 {}
N 520 80 500 80 {}
N 500 80 500 140 {}
N 560 110 560 190 {}
N 20 190 200 190 {}
N 110 190 110 240 {}
N 380 190 560 190 {}
N 470 190 470 240 {}
T {Sources: 2 core cells each (1 uA). W 3.97 um = 4 um x (1 - LSB/2):
the search leaves the cal copy up to 1 LSB above target, so the
outputs are scaled to centre the error. 80 um2 a source:
sigma(source/source) 0.4% at slow_cold (gm/I 11.8).} 0 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 80 0 0 {name=Mc1 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 50 740 0 {}
N 740 80 820 80 {}
N 820 80 820 0 {}
N 700 80 680 80 {}
N 680 80 680 140 {}
N 740 110 740 200 {}
C {lab_wire.sym} 740 170 0 1 {name=lw1 lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 230 0 0 {name=Mc2 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 230 820 230 {}
N 820 230 820 80 {}
N 700 230 680 230 {}
N 680 230 680 140 {}
N 740 260 740 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 80 0 0 {name=Mc3 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 50 920 0 {}
N 920 80 1000 80 {}
N 1000 80 1000 0 {}
N 880 80 860 80 {}
N 860 80 860 140 {}
N 920 110 920 200 {}
C {lab_wire.sym} 920 170 0 1 {name=lw2 lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 230 0 0 {name=Mc4 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 230 1000 230 {}
N 1000 230 1000 80 {}
N 880 230 860 230 {}
N 860 230 860 140 {}
N 920 260 920 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 80 0 0 {name=Mc5 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 50 1100 0 {}
N 1100 80 1180 80 {}
N 1180 80 1180 0 {}
N 1060 80 1040 80 {}
N 1040 80 1040 140 {}
N 1100 110 1100 200 {}
C {lab_wire.sym} 1100 170 0 1 {name=lw3 lab=c3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 230 0 0 {name=Mc6 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 230 1180 230 {}
N 1180 230 1180 80 {}
N 1060 230 1040 230 {}
N 1040 230 1040 140 {}
N 1100 260 1100 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 80 0 0 {name=Mc7 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 50 1280 0 {}
N 1280 80 1360 80 {}
N 1360 80 1360 0 {}
N 1240 80 1220 80 {}
N 1220 80 1220 140 {}
N 1280 110 1280 200 {}
C {lab_wire.sym} 1280 170 0 1 {name=lw4 lab=c4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 230 0 0 {name=Mc8 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 230 1360 230 {}
N 1360 230 1360 80 {}
N 1240 230 1220 230 {}
N 1220 230 1220 140 {}
N 1280 260 1280 300 {}
N 740 300 1280 300 {}
N 1060 300 1060 340 {}
T {Calibration copy, always on (nothing on pb switches with cal_en): four
strings of two core cells in series (Mc1-Mc2 .. Mc7-Mc8), each string
a 4/20 device, so the copy carries two cells' current (1 uA at tt)
into rcal (161 units, 0.40 MOhm at tt: vc = VREF at the target) and
matches like eight cells: 320 um2, sigma(source/copy) 0.32% at
slow_cold by hand (0.35% with the switched four-cell copy). The
outputs' scale: a source is 3.97/4 of the copy, a sink the same
through the feed. Charge onto pb at a cal_en edge, at tt: nothing
on pb switches; vc moves about 20 mV as the preamp's tail switches
(its input pair's kickback), through the bottom units' gate-drain
overlap (about 4 fF): 0.08 fC. With cbias's 0.03 fC, about 0.1 fC
against the 4 fC budget (0.5 LSB); pb moved 18 uV at the edges in
a scratch run of the kick bench at tt, 0.1 fC on its 5.3 pF.
One cell into four times rcal drew 0.5 uA less
but rcal's own capacitance slowed the comparator's input past the
settling row (design notes 56).} 640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 80 0 0 {name=Mf1 l=10u w=3.97u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1640 50 1640 0 {}
N 1640 80 1720 80 {}
N 1720 80 1720 0 {}
N 1600 80 1580 80 {}
N 1580 80 1580 140 {}
N 1640 110 1640 190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 80 0 0 {name=Mf2 l=10u w=3.97u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 50 1820 0 {}
N 1820 80 1900 80 {}
N 1900 80 1900 0 {}
N 1780 80 1760 80 {}
N 1760 80 1760 140 {}
N 1820 110 1820 190 {}
N 1640 190 2090 190 {}
C {lab_wire.sym} 1700 190 0 1 {name=lw4 lab=nf}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 280 0 0 {name=Mls l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2090 190 2090 250 {}
N 2050 280 2030 280 {}
N 2030 280 2030 220 {}
N 2030 220 2090 220 {}
N 2090 310 2090 360 {}
N 2090 280 2170 280 {}
C {lab_pin.sym} 2170 280 0 1 {name=lp5 lab=vss}
T {nref feed: 2 cells scaled like the sources (1 uA into the
nref diode; 2 uA before the copy stayed on: the quiescent
current's largest term). Mls 4/1: a diode lifts the feed's drain one
VGS above nref, near the outputs' 0.6 V, so the feed cells
see the sources' VSD (their Early effect cancels).} 2300 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 460 0 1 {name=Mrc1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1970 490 1970 530 {}
C {lab_wire.sym} 1970 510 0 1 {name=lw6 lab=r1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 560 0 1 {name=Mrb1a l=10u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1970 590 1970 630 {}
C {lab_wire.sym} 1970 610 0 1 {name=lw7 lab=r1a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 660 0 1 {name=Mrb1b l=10u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1970 690 1970 730 {}
C {lab_wire.sym} 1970 710 0 1 {name=lw8 lab=r1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 760 0 1 {name=Mrb1c l=10u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1970 790 1970 860 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 460 0 0 {name=Mrc2 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2210 490 2210 530 {}
C {lab_wire.sym} 2210 510 0 0 {name=lw9 lab=r2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 560 0 0 {name=Mrb2a l=10u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2210 590 2210 630 {}
C {lab_wire.sym} 2210 610 0 0 {name=lw10 lab=r2a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 660 0 0 {name=Mrb2b l=10u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2210 690 2210 730 {}
C {lab_wire.sym} 2210 710 0 0 {name=lw11 lab=r2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 760 0 0 {name=Mrb2c l=10u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2210 790 2210 860 {}
N 2010 560 2090 560 {}
N 2170 560 2090 560 {}
N 2010 660 2090 660 {}
N 2170 660 2090 660 {}
N 2010 760 2090 760 {}
N 2170 760 2090 760 {}
N 2090 360 2090 760 {}
C {lab_pin.sym} 2010 460 0 1 {name=lp12 lab=ncas}
C {lab_pin.sym} 2170 460 0 0 {name=lp13 lab=ncas}
N 1970 460 1880 460 {}
N 2210 460 2300 460 {}
N 1970 560 1880 560 {}
N 2210 560 2300 560 {}
N 1970 660 1880 660 {}
N 2210 660 2300 660 {}
N 1970 760 1880 760 {}
N 2210 760 2300 760 {}
N 1970 430 1970 360 {}
N 2210 430 2210 360 {}
T {nref: two half units side by side (one finger of the sinks' two: 7/10 bottoms,
10/2 cascode), one sink's size in all, so a sink copies the 1 uA feed 1:1. Each half
is a wide-swing diode (bottom gates at the cascode's drain), so every bottom device
in the bank sits at the same VDS. Bottom 14/30 a sink (3 x 14/10 in series, past the
model's 10 um L range): 420 um2 for sigma(sink/nref) 0.38% at slow_cold (0.33% with
two full units); W/L 0.47 keeps Vov near 0.17 V at fast_hot (1.6 uA), for
compliance at 0.35 V.} 1810 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 80 0 0 {name=Mbp l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 50 1460 0 {}
N 1460 80 1540 80 {}
N 1540 80 1540 0 {}
N 1420 80 1400 80 {}
N 1400 80 1400 140 {}
N 1460 110 1460 530 {}
C {lab_wire.sym} 1460 420 0 1 {name=lw14 lab=ncas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 560 0 0 {name=Mbn l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 560 1400 560 {}
N 1400 560 1400 500 {}
N 1400 500 1460 500 {}
N 1460 590 1460 860 {}
N 1460 560 1560 560 {}
N 1560 560 1560 860 {}
T {Cascode bias: a quarter cell (Mbp 1/10,
0.12 uA) into a long narrow strong-inversion
diode (Mbn 0.3/10): ncas gives the bottom
devices about 0.15 V of VDS, clear of the
knee at slow_cold.} 1100 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2410 460 0 1 {name=Mk0c l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2390 490 2390 530 {}
C {lab_wire.sym} 2390 510 0 1 {name=lw15 lab=k0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2410 560 0 1 {name=Mk0a l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2390 590 2390 630 {}
C {lab_wire.sym} 2390 610 0 1 {name=lw16 lab=k0a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2410 660 0 1 {name=Mk0b l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2390 690 2390 730 {}
C {lab_wire.sym} 2390 710 0 1 {name=lw17 lab=k0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2410 760 0 1 {name=Mk0d l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2390 790 2390 860 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 460 0 0 {name=Mk1c l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2630 490 2630 530 {}
C {lab_wire.sym} 2630 510 0 0 {name=lw18 lab=k1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 560 0 0 {name=Mk1a l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2630 590 2630 630 {}
C {lab_wire.sym} 2630 610 0 0 {name=lw19 lab=k1a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 660 0 0 {name=Mk1b l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2630 690 2630 730 {}
C {lab_wire.sym} 2630 710 0 0 {name=lw20 lab=k1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 760 0 0 {name=Mk1d l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2630 790 2630 860 {}
N 2430 560 2510 560 {}
N 2590 560 2510 560 {}
N 2430 660 2510 660 {}
N 2590 660 2510 660 {}
N 2430 760 2510 760 {}
N 2590 760 2510 760 {}
N 2510 360 2510 760 {}
C {lab_pin.sym} 2430 460 0 1 {name=lp21 lab=ncas}
C {lab_pin.sym} 2590 460 0 0 {name=lp22 lab=ncas}
N 2390 460 2300 460 {}
N 2630 460 2780 460 {}
N 2390 560 2300 560 {}
N 2630 560 2780 560 {}
N 2390 660 2300 660 {}
N 2630 660 2780 660 {}
N 2390 760 2300 760 {}
N 2630 760 2780 760 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 460 0 1 {name=Mk2c l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2930 490 2930 530 {}
C {lab_wire.sym} 2930 510 0 1 {name=lw23 lab=k2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 560 0 1 {name=Mk2a l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2930 590 2930 630 {}
C {lab_wire.sym} 2930 610 0 1 {name=lw24 lab=k2a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 660 0 1 {name=Mk2b l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2930 690 2930 730 {}
C {lab_wire.sym} 2930 710 0 1 {name=lw25 lab=k2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 760 0 1 {name=Mk2d l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2930 790 2930 860 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 460 0 0 {name=Mk3c l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3170 490 3170 530 {}
C {lab_wire.sym} 3170 510 0 0 {name=lw26 lab=k3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 560 0 0 {name=Mk3a l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3170 590 3170 630 {}
C {lab_wire.sym} 3170 610 0 0 {name=lw27 lab=k3a}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 660 0 0 {name=Mk3b l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3170 690 3170 730 {}
C {lab_wire.sym} 3170 710 0 0 {name=lw28 lab=k3b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 760 0 0 {name=Mk3d l=10u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3170 790 3170 860 {}
N 2970 560 3050 560 {}
N 3130 560 3050 560 {}
N 2970 660 3050 660 {}
N 3130 660 3050 660 {}
N 2970 760 3050 760 {}
N 3130 760 3050 760 {}
N 3050 360 3050 760 {}
C {lab_pin.sym} 2970 460 0 1 {name=lp29 lab=ncas}
C {lab_pin.sym} 3130 460 0 0 {name=lp30 lab=ncas}
N 2930 460 2780 460 {}
N 3170 460 3280 460 {}
N 2930 560 2780 560 {}
N 3170 560 3280 560 {}
N 2930 660 2780 660 {}
N 3170 660 3280 660 {}
N 2930 760 2780 760 {}
N 3170 760 3280 760 {}
N 2390 430 2390 400 {}
N 2390 400 2350 400 {}
N 2630 430 2630 400 {}
N 2630 400 2670 400 {}
N 2930 430 2930 400 {}
N 2930 400 2890 400 {}
N 3170 430 3170 400 {}
N 3170 400 3210 400 {}
N 1660 360 2090 360 {}
N 2090 360 3050 360 {}
C {lab_wire.sym} 1760 360 0 1 {name=lw31 lab=nref}
N 1880 460 1880 860 {}
N 2300 460 2300 860 {}
N 2780 460 2780 860 {}
N 3280 460 3280 860 {}
T {Sinks: bottom as the nref unit; cascode 20/2 in weak inversion (low
VDSsat; L = 2 um for output resistance: the bottom's VDS must not
move with the output from 0.35 to 0.8 V).} 2410 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 210 0 0 {name=Meip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -780 180 -780 0 {}
N -780 210 -700 210 {}
N -700 210 -700 0 {}
N -780 240 -780 320 {}
N -820 210 -840 210 {}
N -840 210 -840 350 {}
N -840 350 -820 350 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 350 0 0 {name=Mein l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 380 -780 860 {}
N -780 350 -680 350 {}
N -680 350 -680 860 {}
N -920 280 -840 280 {}
N -780 280 -680 280 {}
C {lab_pin.sym} -680 280 0 1 {name=lp32 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 560 0 0 {name=Menr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 530 1660 360 {}
N 1660 590 1660 860 {}
N 1660 560 1880 560 {}
C {lab_pin.sym} 1620 560 0 0 {name=lp33 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 560 0 0 {name=Menc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1260 530 1260 470 {}
N 1260 470 1460 470 {}
N 1260 590 1260 860 {}
N 1260 560 1340 560 {}
N 1340 560 1340 860 {}
C {lab_pin.sym} 1220 560 0 0 {name=lp34 lab=enb}
T {en = 0: nref and ncas to vss, so the sinks are off
(pb is pulled to vdd in the core).} -920 900 0 0 0.2 0.2 {}
