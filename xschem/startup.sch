v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {startup: a strong injector for the supply ramp and en rising, then fully off;
a weak always-on injector into the core's 1x diode stack (inj).} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -200 1370 0 1 {name=p1 lab=vss}
C {ipin.sym} 1460 1200 0 0 {name=p2 lab=en}
C {iopin.sym} 2560 1040 0 0 {name=p3 lab=pb}
C {ipin.sym} 160 1340 0 0 {name=p4 lab=nb}
C {opin.sym} 200 1220 0 0 {name=p5 lab=inj}
C {opin.sym} 1320 1200 0 0 {name=p6 lab=ok}
N -200 0 2650 0 {}
N -200 1370 2500 1370 {}
N 20 1220 200 1220 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1280 0 1 {name=Mws l=3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1310 20 1370 {}
N 20 1280 -60 1280 {}
N -60 1280 -60 1370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=Mwo l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 930 20 0 {}
N 20 960 100 960 {}
N 100 960 100 0 {}
N 20 990 20 1250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 960 0 1 {name=Mwd l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -160 930 -160 0 {}
N -160 960 -180 960 {}
N -180 960 -180 900 {}
N -180 900 -160 900 {}
N -120 960 -20 960 {}
N -160 990 -160 1050 {}
N -160 1020 -70 1020 {}
N -70 1020 -70 960 {}
C {lab_wire.sym} -70 990 0 1 {name=ld lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1080 0 0 {name=Mcc l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 1080 0 0 {name=lpc2 lab=pc}
N -160 1080 -120 1080 {}
N -120 1080 -120 1370 {}
N -160 1110 -160 1140 {}
C {lab_wire.sym} -160 1125 0 1 {name=ldc lab=dc}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1170 0 0 {name=Mwc l=2u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 1170 0 0 {name=lpd2 lab=pd}
N -160 1170 -120 1170 {}
N -160 1200 -160 1240 {}
C {lab_wire.sym} -160 1220 0 1 {name=ls lab=s}
C {sg13g2_pr/rhigh.sym} -160 1270 0 0 {name=Rw w=0.5u l=2520u model=rhigh body=vss spiceprefix=X b=0 m=1}
N -160 1300 -160 1370 {}
N 60 1280 250 1280 {}
N 160 1340 250 1340 {}
N 250 1340 250 1280 {}
T {Weak injector, log-compressed: the
feed stack's current I_1 (70-180 nA,
as (vdd - VT)^2) sets the diode Mpdd;
Mwc (K = 60 times Mpdd's W/L) with Rw
in its source carries
I_o = n UT ln(K I_1 / I_o) / Rw,
which moves 1/(1 + ln(K I_1/I_o)) as
much as I_1 (ln(...) near 5: under
10 % for the feed's 70 % over
1.08-1.32 V). Mcc (10/2, gate pc, two
diodes up) holds Mwc's drain against
the supply. Rw (rhigh 0.5/2520,
6.9 MOhm, drawn as 90 segments of
28 um) sets I_o: 13 nA at slow_cold to
38 nA at fast_hot (n UT / R, PTAT over
rhigh). Mwd and Mwo (0.3/10) turn it
into a source into inj. Always on, no
loop of its own: nothing to start.
Once the core runs, the shunt Mws
(10/3, gate nb, 1/3 of Mn1) takes it.} 130 100 0 0 0.2 0.2 {}
N 480 30 480 0 {}
N 560 60 560 1370 {}
N 400 560 400 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 1 {name=Mup0 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 60 560 60 {}
N 480 60 400 60 {}
N 480 90 480 130 {}
C {lab_wire.sym} 480 110 0 0 {name=lu0 lab=u0}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 1 {name=Mup1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 160 560 160 {}
N 480 160 400 160 {}
N 480 190 480 230 {}
C {lab_wire.sym} 480 210 0 0 {name=lu1 lab=u1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 1 {name=Mup2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 260 560 260 {}
N 480 260 400 260 {}
N 480 290 480 330 {}
C {lab_wire.sym} 480 310 0 0 {name=lu2 lab=u2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 360 0 1 {name=Mup3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 360 560 360 {}
N 480 360 400 360 {}
N 480 390 480 430 {}
C {lab_wire.sym} 480 410 0 0 {name=lu3 lab=u3}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 460 0 1 {name=Mup4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 460 560 460 {}
N 480 460 400 460 {}
N 480 490 480 530 {}
C {lab_wire.sym} 480 510 0 0 {name=lu4 lab=u4}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 560 0 1 {name=Mup5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 560 560 560 {}
N 480 560 400 560 {}
N 480 590 480 870 {}
C {lab_wire.sym} 480 700 0 0 {name=lpc lab=pc}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=Mpdc l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 900 440 860 {}
N 440 860 480 860 {}
N 480 900 560 900 {}
N 480 930 480 1250 {}
C {lab_wire.sym} 480 1100 0 0 {name=lpd lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1280 0 0 {name=Mpdd l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 1310 480 1370 {}
N 480 1280 560 1280 {}
N 440 1280 440 1200 {}
N 440 1200 480 1200 {}
N 480 1200 600 1200 {}
N 600 1200 600 1250 {}
N 600 1250 640 1250 {}
N 640 1210 640 1290 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1210 0 0 {name=Mpd1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1290 0 0 {name=Mpd2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 1240 680 1260 {}
C {lab_wire.sym} 680 1250 0 1 {name=lpm lab=pm}
N 680 1320 680 1370 {}
N 680 1210 720 1210 {}
N 680 1290 720 1290 {}
N 720 1210 720 1370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1100 0 0 {name=Msp l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1100 0 0 {name=lpb lab=pb}
N 680 1070 680 960 {}
N 680 960 820 960 {}
N 680 1100 720 1100 {}
N 720 1100 720 960 {}
N 680 1130 680 1180 {}
N 680 1160 760 1160 {}
C {lab_wire.sym} 740 1160 0 1 {name=lsn lab=sn}
T {Core-running sense, on the PMOS side:
Msp (0.5/10, gate pb, 1/8 of a core
PMOS unit) against Mpd1-Mpd2 (0.3/10
twice in series, gate pd), a mirror of
the feed stack (six 0.15/10 PMOS, gates
at vss, 70-180 nA) through the diode
Mpdd (1.5/2): 2.6-13 nA. sn is low
while the core is off (pb at vdd: Msp
leaks pA) and high once Msp carries
more: at the core's final current it
gives 42-145 nA, 4 to 18 times the
pull-down (ff, -40 C, 1.32 V closest).
An NMOS copy on nb could not tell: at
ff, 85 C Mn1 runs at a VGS of 64 mV, so
with nb at 0 it leaks a fifth of its
running current. Mpdc (0.3/2), a diode
on top of Mpdd, biases the weak
injector's cascode.} 130 600 0 0 0.2 0.2 {}
N 820 960 2650 960 {}
N 2650 960 2650 0 {}
N 2650 960 2650 1160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1160 0 0 {name=Msip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1160 0 0 {name=lgsi2 lab=gsi}
N 2620 1130 2620 1100 {}
N 2620 1100 2650 1100 {}
N 2620 1160 2650 1160 {}
N 2620 1190 2620 1230 {}
N 2620 1230 2420 1230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1120 0 0 {name=Mi1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1090 820 960 {}
N 820 1120 880 1120 {}
N 880 1120 880 960 {}
N 820 1150 820 1250 {}
N 780 1120 760 1120 {}
N 760 1120 760 1280 {}
N 760 1280 780 1280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=Mi1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1310 820 1370 {}
N 820 1280 900 1280 {}
N 900 1280 900 1370 {}
C {lab_wire.sym} 890 1200 0 1 {name=lsb lab=sb}
N 820 1200 960 1200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1120 0 0 {name=Mi2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 1090 1020 960 {}
N 1020 1120 1080 1120 {}
N 1080 1120 1080 960 {}
N 1020 1150 1020 1250 {}
N 980 1120 960 1120 {}
N 960 1120 960 1280 {}
N 960 1280 980 1280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1280 0 0 {name=Mi2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 1310 1020 1370 {}
N 1020 1280 1100 1280 {}
N 1100 1280 1100 1370 {}
C {lab_wire.sym} 1060 1200 0 1 {name=lsx lab=sx}
N 1020 1200 1070 1200 {}
C {lab_pin.sym} 1160 1200 0 0 {name=lsb3 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1120 0 0 {name=Mi3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 1090 1220 960 {}
N 1220 1120 1280 1120 {}
N 1280 1120 1280 960 {}
N 1220 1150 1220 1250 {}
N 1180 1120 1160 1120 {}
N 1160 1120 1160 1280 {}
N 1160 1280 1180 1280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=Mi3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1310 1220 1370 {}
N 1220 1280 1300 1280 {}
N 1300 1280 1300 1370 {}
N 1220 1200 1320 1200 {}
T {sn high: core running. sb = !sn; ok = !sb and
sx = !sb, logic levels for the synchroniser and
the gate.} 760 860 0 0 0.2 0.2 {}
N 1460 1200 1560 1200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1120 0 0 {name=Mi4p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1090 1620 960 {}
N 1620 1120 1680 1120 {}
N 1680 1120 1680 960 {}
N 1620 1150 1620 1250 {}
N 1580 1120 1560 1120 {}
N 1560 1120 1560 1280 {}
N 1560 1280 1580 1280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1280 0 0 {name=Mi4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1310 1620 1370 {}
N 1620 1280 1700 1280 {}
N 1700 1280 1700 1370 {}
N 1620 1200 1760 1200 {}
C {lab_wire.sym} 1690 1200 0 1 {name=lenb lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1010 0 0 {name=Mn1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 980 1820 960 {}
N 1820 1010 1880 1010 {}
N 1880 1120 1880 960 {}
C {lab_pin.sym} 1780 1010 0 0 {name=lsx1 lab=sx}
N 1820 1040 1820 1090 {}
C {lab_wire.sym} 1820 1065 0 1 {name=lg1 lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1120 0 0 {name=Mn2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 1120 1880 1120 {}
N 1820 1150 1820 1250 {}
N 1760 1120 1760 1280 {}
N 1760 1120 1780 1120 {}
N 1760 1280 1780 1280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1280 0 0 {name=Mn1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1280 0 0 {name=lsx2 lab=sx}
N 2020 1200 2020 1250 {}
N 2020 1310 2020 1370 {}
N 2020 1280 2120 1280 {}
N 2120 1280 2120 1370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1280 0 0 {name=Mn2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 1310 1820 1370 {}
N 1820 1280 1900 1280 {}
N 1900 1280 1900 1370 {}
N 1820 1200 2360 1200 {}
C {lab_wire.sym} 2200 1200 0 1 {name=lgsi lab=gsi}
T {gsi = en AND !sn = NOR(enb, sx): the strong
injector acts only while en = 1 and the core
is off.} 1560 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1130 0 0 {name=Msi1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1100 2420 1040 {}
N 2420 1040 2560 1040 {}
N 2420 1160 2420 1250 {}
C {lab_wire.sym} 2420 1205 0 1 {name=lsi1 lab=si1}
N 2380 1130 2360 1130 {}
N 2360 1130 2360 1280 {}
N 2360 1280 2380 1280 {}
N 2420 1130 2500 1130 {}
N 2500 1130 2500 1370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1280 0 0 {name=Msi2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1310 2420 1370 {}
N 2420 1280 2500 1280 {}
T {Strong injector: two 0.3/2 NMOS in series pull pb
down by several uA while gsi is high. Once gsi is low
Msip (0.3/0.13) holds si1 at vdd: Msi1 then sees pb as
its source at a VGS of -0.5 V, and what Msi2 leaks at
ff, 85 C (about 1.5 nA) comes from the supply, not pb.} 2200 780 0 0 0.2 0.2 {}
