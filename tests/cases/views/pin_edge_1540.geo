# tests/test_view_limits.py: pin A only on the track at 1.44 um in a cell 1540 nm wide: Via1_YY's Metal1
# (x 1.335-1.545 um) must stay inside the cell's width (Via1_XX's, to 1.585, never fits)
cell pin_edge_1540 1540 2940
pin input A
rect 8 0 1360 1000 1520 1300 A
