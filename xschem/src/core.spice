* gannet-bias core: weak-inversion self-biased current reference (beta multiplier), K = 16.
* Hand-written. I = n UT ln(16) / R_core, about 0.5 uA a branch at tt, code 16.
.subckt core vdd vss en pb nb nc rs inj
* PMOS mirror 1:1, long L, uncascoded: one core cell (4/10) carries 0.5 uA at tt with
* VSG 0.51 V (0.57 V at slow_cold): the diode branch fits at 1.08 V; gm/I 11.8 at slow_cold.
* Diode on the resistor branch.
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=10u ng=1
xpa nc pb vdd vdd sg13_lv_pmos w=4u l=10u ng=1
* 1x diode stack. MN1 30/3 (W/L 10, 90 um2): weak inversion; sigma(dVGS) of the 1:16 pair 0.42 mV.
* MCD (W/L 10) is the loop's own diode-connected cascode: it lifts nc one VGS above nb.
xcd nc nc nb vss sg13_lv_nmos w=10u l=1u ng=1
xn1 nb nb vss vss sg13_lv_nmos w=30u l=3u ng=3
* Resistor branch cascode MCB, gate nc: 10 x MCD, so it sits about V_R lower than MCD and
* MN2's VDS equals MN1's (both near 2 UT at fast_hot, where the low VT leaves nb at 64 mV).
xcb pb nc y vss sg13_lv_nmos w=100u l=1u ng=10
* MN2 = 16 repeated MN1 units (K = 16: V_R = n UT ln16, 60 mV slow_cold .. 95 mV fast_hot).
xn2_1 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_2 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_3 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_4 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_5 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_6 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_7 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_8 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_9 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_10 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_11 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_12 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_13 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_14 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_15 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
xn2_16 y nb rs vss sg13_lv_nmos w=30u l=3u ng=3
* Injection diode: the weak injector's current enters the top of the 1x stack (effect 1/ln K);
* reverse-biased once the start-up shunt pulls inj low, leaving only its leakage.
xdi inj inj nc vss sg13_lv_nmos w=0.5u l=1u ng=1
* Power-down: en = 0 pulls pb to vdd and nb, nc to vss. Minimum-L switches: their off-leakage
* is 100 times below a long device's (higher VT at L = 0.13 um).
xenp pb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xeip enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xein enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xenb nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xenc nc enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends core
