# tests/test_view_limits.py: pin A on the tracks at 0.48 and 0.96 um; another net's Metal1 (B) 175 nm right of
# the Via1_YY Metal1 patch (x 0.855-1.065 um) on the track at 0.96 (M1.b = 180 nm; Via1_XX's patch, to 1.105, is always too close)
cell pin_m1_space_175 1920 2940
pin input A
rect 8 0 400 1000 1040 1300 A
rect 8 0 1240 0 1400 2940 B
