* gannet-bias output mirror bank: two PMOS sources and the calibration copy on pb, an NMOS
* reference (nref) fed from pb, four cascoded NMOS sinks. Hand-written; repeated units are
* meant for a common-centroid array with dummies (drawn in the layout stage).
.subckt mirrors vdd vss en cal_en pb ical isrc0 isrc1 isnk0 isnk1 isnk2 isnk3
* PMOS sources: 2 core cells each (1 uA). W 3.97 um = 4 um x (1 - LSB/2): the search leaves the
* cal copy up to 1 LSB above target, so the outputs are scaled to centre the error.
* 80 um2 a source: sigma(source/source) 0.4% at slow_cold (gm/I 11.8).
xs0a isrc0 pb vdd vdd sg13_lv_pmos w=3.97u l=10u ng=1
xs0b isrc0 pb vdd vdd sg13_lv_pmos w=3.97u l=10u ng=1
xs1a isrc1 pb vdd vdd sg13_lv_pmos w=3.97u l=10u ng=1
xs1b isrc1 pb vdd vdd sg13_lv_pmos w=3.97u l=10u ng=1
* Calibration copy: 4 core cells (k = 2: 2 uA into rcal at tt), switched at its drain so that
* pb sees no step when cal_en falls; the switch's VSD is a few mV.
xc1 cd pb vdd vdd sg13_lv_pmos w=4u l=10u ng=1
xc2 cd pb vdd vdd sg13_lv_pmos w=4u l=10u ng=1
xc3 cd pb vdd vdd sg13_lv_pmos w=4u l=10u ng=1
xc4 cd pb vdd vdd sg13_lv_pmos w=4u l=10u ng=1
xcsw ical cenb cd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcip cenb cal_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcin cenb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* nref feed: 4 cells scaled like the sources (2 uA into the two nref units).
xf1 nf pb vdd vdd sg13_lv_pmos w=3.97u l=10u ng=1
xf2 nf pb vdd vdd sg13_lv_pmos w=3.97u l=10u ng=1
xf3 nf pb vdd vdd sg13_lv_pmos w=3.97u l=10u ng=1
xf4 nf pb vdd vdd sg13_lv_pmos w=3.97u l=10u ng=1
* Level shift: a diode-connected NMOS lifts the feed's drain about one VGS above nref, near the
* outputs' 0.6 V, so the feed cells see the sources' VSD (their Early effect cancels).
xls nf nf nref vss sg13_lv_nmos w=4u l=1u ng=1
* nref: two units, each a wide-swing diode (bottom gate at the cascode's drain), so every
* bottom device in the bank sits at the same VDS. Bottom 14/30 (3 x 14/10 in series, past the
* model's 10 um L range): 420 um2 for sigma(sink/nref) 0.33% at slow_cold; W/L 0.47 keeps
* Vov near 0.17 V at fast_hot (1.6 uA) for compliance at 0.35 V.
xrc1 nref ncas r1 vss sg13_lv_nmos w=20u l=2u ng=2
xrb1a r1 nref r1a vss sg13_lv_nmos w=14u l=10u ng=2
xrb1b r1a nref r1b vss sg13_lv_nmos w=14u l=10u ng=2
xrb1c r1b nref vss vss sg13_lv_nmos w=14u l=10u ng=2
xrc2 nref ncas r2 vss sg13_lv_nmos w=20u l=2u ng=2
xrb2a r2 nref r2a vss sg13_lv_nmos w=14u l=10u ng=2
xrb2b r2a nref r2b vss sg13_lv_nmos w=14u l=10u ng=2
xrb2c r2b nref vss vss sg13_lv_nmos w=14u l=10u ng=2
* Cascode bias: a quarter-cell PMOS (0.12 uA) into a long narrow strong-inversion diode (0.3/10);
* ncas gives the bottom devices about 0.15 V of VDS, clear of the knee at slow_cold.
xbp ncas pb vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xbn ncas ncas vss vss sg13_lv_nmos w=0.3u l=10u ng=1
* Sinks: bottom as the nref unit; cascode 20/2 in weak inversion (low VDSsat, L = 2 um for
* output resistance: the bottom's VDS must not move with the output from 0.35 to 0.8 V).
xk0c isnk0 ncas k0 vss sg13_lv_nmos w=20u l=2u ng=2
xk0a k0 nref k0a vss sg13_lv_nmos w=14u l=10u ng=2
xk0b k0a nref k0b vss sg13_lv_nmos w=14u l=10u ng=2
xk0d k0b nref vss vss sg13_lv_nmos w=14u l=10u ng=2
xk1c isnk1 ncas k1 vss sg13_lv_nmos w=20u l=2u ng=2
xk1a k1 nref k1a vss sg13_lv_nmos w=14u l=10u ng=2
xk1b k1a nref k1b vss sg13_lv_nmos w=14u l=10u ng=2
xk1d k1b nref vss vss sg13_lv_nmos w=14u l=10u ng=2
xk2c isnk2 ncas k2 vss sg13_lv_nmos w=20u l=2u ng=2
xk2a k2 nref k2a vss sg13_lv_nmos w=14u l=10u ng=2
xk2b k2a nref k2b vss sg13_lv_nmos w=14u l=10u ng=2
xk2d k2b nref vss vss sg13_lv_nmos w=14u l=10u ng=2
xk3c isnk3 ncas k3 vss sg13_lv_nmos w=20u l=2u ng=2
xk3a k3 nref k3a vss sg13_lv_nmos w=14u l=10u ng=2
xk3b k3a nref k3b vss sg13_lv_nmos w=14u l=10u ng=2
xk3d k3b nref vss vss sg13_lv_nmos w=14u l=10u ng=2
* en = 0: nref and ncas to vss, so the sinks are off (pb is pulled to vdd in the core).
xeip enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xein enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xenr nref enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xenc ncas enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends mirrors
