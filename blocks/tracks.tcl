# Routing tracks at the technology LEF's pitch and offset of each layer, in both directions.
# The platform's make_tracks.tcl puts Metal1 at 0.48 um and Metal2 at 0.42 um, against the LEF.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 2.0 -y_pitch 4.0
make_tracks TopMetal2 -x_offset 1.64 -x_pitch 2.28 -y_offset 2.0 -y_pitch 4.0
