# Routing tracks for icefall_sense_rx on ihp-sg13g2 (MAKE_TRACKS).
# The platform's own file puts Metal1 and Metal3 on 0.48 um in y and Metal2 and Metal4 on
# 0.42 um in x, which misses the cells' grid: the site is 0.48 um wide and 3.78 um (9 x 0.42)
# high. Here every layer from Metal1 to Metal5 has 0.48 um in x and 0.42 um in y, from the
# die's origin ('signoff help closing', ihp-sg13g2: routing took a third of the time).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# The top metals carry only the power grid; as the platform has them.
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
