# tests/test_view_limits.py: pin A only on the track at 0.96 um; the cell's own Metal2 205 nm right of the
# Via1_YY Metal2 (x 0.86-1.06 um) and of the track's wire (M2.b = 210 nm; Via1_XX's Metal2, to 1.105, is too close)
cell pin_m2_space_205 1920 2940
pin input A
rect 8 0 880 1000 1040 1300 A
rect 10 0 1265 0 1465 2940 -
