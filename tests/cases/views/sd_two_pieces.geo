# tests/test_view_limits.py (flow/lef.py antenna): an Activ strip under Cont of nets X and Y, a gate between them
# whose GatPoly starts at y = 0 nm, flush with the Activ's lower edge (the Activ spans y 0-300 nm): the gate cuts
# the Activ in two pieces, one on X and one on Y
cell sd_two_pieces 1440 2940
transistors 1
pin input G
rect 1 0 0 0 1000 300 -
rect 5 0 420 0 550 480 G
rect 6 0 100 70 260 230 X
rect 6 0 740 70 900 230 Y
