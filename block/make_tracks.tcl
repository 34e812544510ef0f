# Routing tracks of puf_tracker

# Tracks on the cells' grid
# Vertical lines at the 0.48 um site pitch through site centres, horizontal
# lines at 0.42 um, nine to a 3.78 um row and clear of the rail centres.
# The core's corner lies on both grids, so a ring moved by whole rows meets
# the same tracks. TopMetal layers keep the platform's tracks.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
