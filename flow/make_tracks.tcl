# Routing tracks for gannet_sar on ihp-sg13g2: the kit cells sit on a 0.48 um site and a
# 3.78 um (9 x 0.42 um) row, and the platform's tracks miss that grid (signoff help closing,
# ihp-sg13g2). Metal1 to Metal5 on 0.48 um in x and 0.42 um in y; TopMetal1 and 2 as the
# platform has them (power only here).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
