* gannet-bias start-up: a strong injector for the ramp and en rising, then fully off;
* a weak always-on injector into the 1x diode stack. Hand-written.
.subckt startup vdd vss en pb nb inj ok
* Weak injector: twelve 0.15/10 PMOS in series with gates at vss (long channel, cascoded by the
* stack): tens of nA from vdd into inj. Once the core runs the shunt MWS (gate nb, 1/3 of MN1)
* takes all of it, so what reaches the core no longer moves with the supply.
xwp0 w0 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp1 w1 vss w0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp2 w2 vss w1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp3 w3 vss w2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp4 w4 vss w3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp5 w5 vss w4 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp6 w6 vss w5 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp7 w7 vss w6 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp8 w8 vss w7 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp9 w9 vss w8 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp10 w10 vss w9 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xwp11 inj vss w10 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xws inj nb vss vss sg13_lv_nmos w=10u l=3u ng=1
* Core-running sense: a six-device pull-up stack (about twice the injector's current) against
* an NMOS copy of MN1 (1:1). sn is high while the core is off, low once MN1 carries more than
* I_pullup (a tenth to a fifth of its final current). A 1/3 copy sat at the pull-up's current
* at ss, -40 C, 1.32 V: the strong injector woke and the core oscillated.
xup0 u0 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xup1 u1 vss u0 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xup2 u2 vss u1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xup3 u3 vss u2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xup4 u4 vss u3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xup5 sn vss u4 vdd sg13_lv_pmos w=0.15u l=10u ng=1
xsn sn nb vss vss sg13_lv_nmos w=30u l=3u ng=3
* sb = !sn (core running); ok = sb through two inverters, a logic level for the synchroniser.
xi1p sb sn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xi1n sb sn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p sx sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xi2n sx sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p ok sx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi3n ok sx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* gsi = en AND sn = NOR(enb, sb): the strong injector acts only while en = 1 and the core is off.
xi4p enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xi4n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn1p g1 sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2p gsi enb g1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn1n gsi sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn2n gsi enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Strong injector: two 0.3/2 NMOS in series pull pb down by several uA while gsi is high;
* gate driven to vss afterwards, where the stack leaks about 0.1 nA from pb.
xsi1 pb gsi si1 vss sg13_lv_nmos w=0.3u l=2u ng=1
xsi2 si1 gsi vss vss sg13_lv_nmos w=0.3u l=2u ng=1
.ends startup
