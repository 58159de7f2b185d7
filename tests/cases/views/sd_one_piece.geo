# tests/test_view_limits.py (flow/lef.py antenna): an Activ strip under Cont of nets X and Y, a gate between them
# whose GatPoly starts at y = 5 nm, one step above the Activ's lower edge (the Activ spans y 0-300 nm): a 5 nm Activ
# bridge under the gate end joins the X and Y sides into one source/drain piece
cell sd_one_piece 1440 2940
transistors 1
pin input G
rect 1 0 0 0 1000 300 -
rect 5 0 420 5 550 480 G
rect 6 0 100 70 260 230 X
rect 6 0 740 70 900 230 Y
