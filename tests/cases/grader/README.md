# Grader cases

The tests in `tests/test_grader.py` make every damaged or malformed submission themselves, from the
reference cells that `make` builds (never committed as GDS):

| case | how it is made | what the grader must say |
|---|---|---|
| spacing cut | one Metal1 edge pushed to 0.10 µm from its neighbour | DRC fail, `M1.b` named with its place in µm |
| contact removed | the only Cont joining an inner net's Metal1 to its gate removed | LVS fail |
| inputs swapped | the labels of two inputs exchanged (asymmetric cells) | LVS fail: pin label on the wrong net |
| inner node cut | every Metal1 wire of an inner net removed, pads left (e.g. XOR3's first-level output) | LVS fail, net named |
| bad inputs | no such path, a text file, an empty GDS, wrong cell name, two top cells, a missing label, a label on Metal2 text, a cell four times too large | one-line reason, exit 2, no traceback |
`not_gds.txt` is the text file handed in as if it were a GDS.
