# tests/test_view_limits.py: pin A's pad starts 0 nm right of the Metal2 track at x = 0.96 um (a via's
# centre must sit on the pin: the track runs along the pad's left edge, the centre touches it)
cell pin_centre_0 1920 2940
pin input A
rect 8 0 960 1000 1120 1300 A
