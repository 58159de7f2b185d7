# tests/test_view_limits.py: pin A's pad starts 5 nm right of the Metal2 track at x = 0.96 um (a via's
# centre must sit on the pin: one step off the track, no centre on the pin)
cell pin_centre_5 1920 2940
pin input A
rect 8 0 965 1000 1125 1300 A
