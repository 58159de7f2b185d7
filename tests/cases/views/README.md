# View-check cases

Small cells in the engine's `.geo` text (nm; `rect LAYER DATATYPE x0 y0 x1 y1 NET`) for
`tests/test_view_limits.py`. Each pair sits at a limit and one 5 nm step past it. Tracks are the
vertical Metal2 tracks at multiples of the site width (0.48 µm). Via1_XX's Metal1 patch is
0.29 × 0.21 µm and Via1_YY's is 0.21 × 0.29 µm; their Metal2 is 0.29 × 0.20 µm and 0.20 × 0.29 µm
(tech/swarl7t.tech).

| file | at the limit / past | what `flow/pinaccess.py` or `flow/lef.py` must say |
|---|---|---|
| `pin_m1_space_180.geo` / `_175` | another net's Metal1 is 180 / 175 nm (M1.b) from Via1_YY's patch on the track at 0.96 µm | 2 tracks (passes `--min 2`) / 1 track (TOO FEW) |
| `pin_m2_space_210.geo` / `_205` | the cell's Metal2 is 210 / 205 nm (M2.b) from the via's Metal2 and the wire | 1 track / 0 |
| `pin_edge_1545.geo` / `_1540` | a cell 1.545 / 1.540 µm wide, pin on the track at 1.44 µm (Via1_YY reaches to 1.545) | 1 track / 0 |
| `pin_centre_0.geo` / `_5` | the pad's left edge on the track at 0.96 µm / 5 nm right of it | 1 track / 0 |
| `sd_two_pieces.geo` / `sd_one_piece.geo` | a gate flush with the Activ's lower edge / 5 nm above it, between Cont of nets X and Y | two source/drain pieces / lef.py refuses one piece under Cont of X and Y |

Every other case of that test file is a damaged copy, made under pytest's tmp_path, of what `make`
built (build/char/*/func.json, spot_typ.json, build/gds/*.gds) or of what is committed (lib/*.lib,
lib/swarl.lef), or of a kit cell (the copy check).
