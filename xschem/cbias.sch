v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cbias: the calibration bias line pc, always on. The switched tails of the preamp and the supply
monitor mirror from pc, not from pb, so a cal_en edge kicks pc alone; pb and the sinks' lines carry
no device that switches with cal_en. pc reaches pb only through Mnb's gate overlap onto nb.} -120 -260 0 0 0.3 0.3 {}
C {iopin.sym} -120 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 360 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 260 0 0 {name=p3 lab=nb}
C {opin.sym} 400 170 0 0 {name=p4 lab=pc}
N -120 0 300 0 {}
N -120 360 300 360 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=Mpc l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 50 220 0 {}
N 220 80 300 80 {}
N 300 80 300 0 {}
N 180 80 160 80 {}
N 160 80 160 170 {}
N 160 170 220 170 {}
N 220 110 220 230 {}
N 220 170 400 170 {}
T {Mpc: pc's diode, 1/10, a quarter of the core's 4/10 unit:
0.125 uA gives pc the current density of pb, so the tails
keep their sizes and currents (preamp 1 uA, monitor 0.12
and 0.12 uA at tt). Long L: 10 um2 of gate; a kick on pc
only slows the tails for a moment (pc back within 1 mV
about 2 us after a cal_en edge at tt, scratch run).} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=Mnb l=3u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 260 180 260 {}
N 220 290 220 360 {}
N 220 260 300 260 {}
N 300 260 300 360 {}
T {Mnb: NMOS copy of the core's diode Mn1 (30/3), 1/8 of
its W at the same L: 0.125 uA at tt, tracking the core
over the corners. Its drain overlap (about 1 fF) is all
that couples a pc kick onto nb, and through the core onto
pb: pc moves about 30 mV at a cal_en edge at tt, so about
0.03 fC (pb's budget: 4 fC an edge). Off with the core.} 460 220 0 0 0.2 0.2 {}
