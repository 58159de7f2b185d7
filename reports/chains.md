# Chains: OpenSTA against ngspice, every cell in its natural use

Written by `tests/benches/figures.py --report` (the chain bench, tests/benches/chains.py) from 8-stage chains (tests/benches/chains.toml): ngspice on the extracted netlists, OpenSTA on lib/swarl_{typ,slow}.lib with the same instances, each held input driven by its own inverter, the chain driven by a linear ramp into the library's inverter and loaded by one inverter. Ratio = STA / ngspice of the c0 -> cN delay (50 %-50 %, last crossings); the aim (targets.toml chain-sta) is 0.95-1.25, never optimistic. `fall`: the input rises and c0 falls.

Run: 214.6 s wall, 400.4 s CPU, 2 jobs.

| cell | use | corner | STA/ngspice fall | STA/ngspice rise | ngspice fall, rise (ns) | STA fall, rise (ns) | cN settles (V) |
|---|---|---|---|---|---|---|---|
| swarl_inv_x1 | inverter chain | typ | 0.936 (optimistic) | 0.934 (optimistic) | 0.258, 0.259 | 0.242, 0.242 | 0.000, 1.200 |
| swarl_inv_x1 | inverter chain | slow | 0.929 (optimistic) | 0.930 (optimistic) | 0.401, 0.401 | 0.372, 0.373 | 0.000, 1.080 |
| swarl_inv_x2 | inverter chain | typ | 0.921 (optimistic) | 0.914 (optimistic) | 0.241, 0.243 | 0.222, 0.222 | 0.000, 1.200 |
| swarl_inv_x2 | inverter chain | slow | 0.913 (optimistic) | 0.908 (optimistic) | 0.369, 0.372 | 0.337, 0.338 | 0.000, 1.080 |
| swarl_inv_x4 | inverter chain | typ | 0.932 (optimistic) | 0.921 (optimistic) | 0.247, 0.253 | 0.231, 0.233 | 0.000, 1.200 |
| swarl_inv_x4 | inverter chain | slow | 0.917 (optimistic) | 0.894 (optimistic) | 0.379, 0.392 | 0.348, 0.351 | 0.000, 1.080 |
| swarl_buf_x1 | buffer chain | typ | 0.974 | 0.955 | 0.530, 0.533 | 0.516, 0.509 | 0.000, 1.200 |
| swarl_buf_x1 | buffer chain | slow | 0.968 | 0.943 (optimistic) | 0.832, 0.836 | 0.806, 0.788 | 0.000, 1.080 |
| swarl_buf_x2 | buffer chain | typ | 0.988 | 0.979 | 0.572, 0.511 | 0.565, 0.500 | 0.000, 1.200 |
| swarl_buf_x2 | buffer chain | slow | 0.987 | 0.974 | 0.887, 0.802 | 0.875, 0.781 | 0.000, 1.080 |
| swarl_buf_x4 | buffer chain | typ | 0.986 | 0.977 | 0.559, 0.499 | 0.551, 0.487 | 0.000, 1.200 |
| swarl_buf_x4 | buffer chain | slow | 0.985 | 0.971 | 0.858, 0.778 | 0.846, 0.756 | 0.000, 1.080 |
| swarl_nand2_x1 | NAND2 chain, the other input enabling | typ | 0.936 (optimistic) | 0.934 (optimistic) | 0.362, 0.369 | 0.339, 0.345 | 0.000, 1.200 |
| swarl_nand2_x1 | NAND2 chain, the other input enabling | slow | 0.945 (optimistic) | 0.945 (optimistic) | 0.570, 0.581 | 0.539, 0.549 | 0.000, 1.080 |
| swarl_nor2_x1 | NOR2 chain, the other input enabling | typ | 0.925 (optimistic) | 0.947 (optimistic) | 0.490, 0.472 | 0.453, 0.447 | 0.000, 1.200 |
| swarl_nor2_x1 | NOR2 chain, the other input enabling | slow | 0.937 (optimistic) | 0.956 | 0.767, 0.737 | 0.719, 0.705 | 0.000, 1.080 |
| swarl_and2_x1 | AND2 chain (an enable tree) | typ | 0.981 | 0.972 | 0.547, 0.692 | 0.537, 0.673 | 0.000, 1.200 |
| swarl_and2_x1 | AND2 chain (an enable tree) | slow | 0.977 | 0.972 | 0.858, 1.099 | 0.838, 1.068 | 0.000, 1.080 |
| swarl_or2_x1 | OR2 chain | typ | 0.953 | 0.962 | 0.921, 0.586 | 0.878, 0.564 | 0.000, 1.200 |
| swarl_or2_x1 | OR2 chain | slow | 0.953 | 0.958 | 1.450, 0.920 | 1.381, 0.882 | 0.000, 1.080 |
| swarl_aoi21_x1 | AOI21 chain through the AND input | typ | 0.947 (optimistic) | 0.972 | 0.590, 0.573 | 0.559, 0.557 | 0.000, 1.200 |
| swarl_aoi21_x1 | AOI21 chain through the AND input | slow | 0.962 | 0.981 | 0.927, 0.903 | 0.892, 0.886 | 0.000, 1.080 |
| swarl_oai21_x1 | OAI21 chain through the OR input | typ | 0.962 | 0.987 | 0.685, 0.659 | 0.659, 0.650 | 0.000, 1.200 |
| swarl_oai21_x1 | OAI21 chain through the OR input | slow | 0.959 | 0.981 | 1.078, 1.039 | 1.034, 1.020 | 0.000, 1.080 |
| swarl_mux2_x1 | MUX2 data chain (a shifter column), the data input selected | typ | 1.008 | 1.005 | 0.722, 0.728 | 0.728, 0.731 | 0.000, 1.200 |
| swarl_mux2_x1 | MUX2 data chain (a shifter column), the data input selected | slow | 1.012 | 1.012 | 1.136, 1.156 | 1.149, 1.170 | 0.000, 1.080 |
| swarl_xor2_x1 | cascaded XOR2 (a parity chain) | typ | 1.011 | 1.029 | 1.110, 1.179 | 1.122, 1.213 | 0.000, 1.200 |
| swarl_xor2_x1 | cascaded XOR2 (a parity chain) | slow | 1.018 | 1.011 | 1.757, 1.853 | 1.788, 1.874 | 0.000, 1.080 |
| swarl_xnor2_x1 | cascaded XNOR2 | typ | 1.015 | 1.136 | 0.967, 0.936 | 0.981, 1.063 | 0.000, 1.200 |
| swarl_xnor2_x1 | cascaded XNOR2 | slow | 1.015 | 1.129 | 1.530, 1.494 | 1.553, 1.688 | 0.000, 1.080 |
| swarl_xnorxor_x1 | the XNOR-XOR pair driving itself through X (XN open) | typ | 1.058 | 1.015 | 1.332, 1.690 | 1.409, 1.716 | 0.000, 1.200 |
| swarl_xnorxor_x1 | the XNOR-XOR pair driving itself through X (XN open) | slow | 1.062 | 1.001 | 2.115, 2.647 | 2.246, 2.648 | 0.000, 1.080 |
| swarl_xnorxor7t_x1 | the XNOR-XOR pair driving itself through X (XN open) | typ | 1.549 (pessimistic) | 1.336 (pessimistic) | 1.128, 0.784 | 1.747, 1.047 | 0.000, 1.200 |
| swarl_xnorxor7t_x1 | the XNOR-XOR pair driving itself through X (XN open) | slow | 1.689 (pessimistic) | 1.229 | 1.792, 1.248 | 3.027, 1.534 | 0.000, 1.080 |
| swarl_xor3_x1 | XOR3 parity chain | typ | 0.997 | 1.016 | 2.128, 2.280 | 2.121, 2.316 | 0.000, 1.200 |
| swarl_xor3_x1 | XOR3 parity chain | slow | 1.000 | 1.006 | 3.358, 3.579 | 3.359, 3.601 | 0.000, 1.080 |
| swarl_xor3pg_x1 | XOR3 parity chain | typ | 1.296 (pessimistic) | 1.514 (pessimistic) | 1.304, 1.248 | 1.689, 1.889 | 0.000, 1.200 |
| swarl_xor3pg_x1 | XOR3 parity chain | slow | 1.391 (pessimistic) | 1.359 (pessimistic) | 2.081, 1.994 | 2.894, 2.711 | 0.000, 1.080 |
| swarl_xor3tg_x1 | XOR3 parity chain | typ | 0.946 (optimistic) | 1.253 (pessimistic) | 1.638, 1.570 | 1.548, 1.966 | 0.000, 1.200 |
| swarl_xor3tg_x1 | XOR3 parity chain | slow | 0.938 (optimistic) | 1.222 | 2.619, 2.505 | 2.456, 3.061 | 0.000, 1.080 |
| swarl_ha_x1 | incrementer carry chain (S open) | typ | 0.966 | 0.985 | 0.871, 1.081 | 0.842, 1.065 | 0.000, 1.200 |
| swarl_ha_x1 | incrementer carry chain (S open) | slow | 0.964 | 0.976 | 1.357, 1.727 | 1.309, 1.686 | 0.000, 1.080 |
| swarl_maj_x1 | carry ripple in propagate | typ | 0.969 | 0.988 | 0.972, 0.810 | 0.942, 0.800 | 0.000, 1.200 |
| swarl_maj_x1 | carry ripple in propagate | slow | 0.970 | 0.991 | 1.525, 1.283 | 1.479, 1.271 | 0.000, 1.080 |
| swarl_mfa_x1 | carry ripple in propagate (S open) | typ | 0.951 | 0.958 | 1.600, 1.374 | 1.522, 1.316 | 0.000, 1.200 |
| swarl_mfa_x1 | carry ripple in propagate (S open) | slow | 0.943 (optimistic) | 0.955 | 2.510, 2.167 | 2.366, 2.071 | 0.000, 1.080 |
| swarl_fatg_x1 | carry ripple in propagate (S open) | typ | 0.507 (optimistic) | 0.514 (optimistic) | 1.277, 1.675 | 0.647, 0.862 | 0.000, 1.200 |
| swarl_fatg_x1 | carry ripple in propagate (S open) | slow | 0.462 (optimistic) | 0.467 (optimistic) | 2.158, 2.756 | 0.997, 1.288 | 0.000, 1.080 |
| swarl_cmp42_x1 | 4:2 compressor tree, S into X1 of the next level (C and CO open) | typ | 0.990 | 1.002 | 4.388, 4.355 | 4.342, 4.363 | 0.000, 1.200 |
| swarl_cmp42_x1 | 4:2 compressor tree, S into X1 of the next level (C and CO open) | slow | 0.988 | 1.000 | 6.896, 6.855 | 6.811, 6.853 | 0.000, 1.080 |

## The kit's cells in the same bench (calibration of the method)

The kit's schematic netlists (no layout parasitics) against the kit's own Liberty: what the bench reads on a library that is in use. No aim is set on them.

| cell | use | corner | STA/ngspice fall | STA/ngspice rise | ngspice fall, rise (ns) | STA fall, rise (ns) | cN settles (V) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | inverter chain | typ | 0.999 | 0.997 | 0.220, 0.221 | 0.220, 0.220 | 0.000, 1.200 |
| sg13g2_inv_1 | inverter chain | slow | 0.985 | 0.987 | 0.341, 0.342 | 0.335, 0.337 | 0.000, 1.080 |
| sg13g2_buf_1 | buffer chain | typ | 1.028 | 1.026 | 0.448, 0.441 | 0.460, 0.452 | 0.000, 1.200 |
| sg13g2_buf_1 | buffer chain | slow | 1.031 | 1.028 | 0.699, 0.696 | 0.721, 0.715 | 0.000, 1.080 |
| sg13g2_nand2_1 | NAND2 chain, the other input enabling | typ | 0.958 | 0.957 | 0.319, 0.325 | 0.306, 0.311 | 0.000, 1.200 |
| sg13g2_nand2_1 | NAND2 chain, the other input enabling | slow | 0.952 | 0.953 | 0.505, 0.515 | 0.481, 0.491 | 0.000, 1.080 |
| sg13g2_nor2_1 | NOR2 chain, the other input enabling | typ | 0.934 (optimistic) | 0.962 | 0.430, 0.413 | 0.402, 0.397 | 0.000, 1.200 |
| sg13g2_nor2_1 | NOR2 chain, the other input enabling | slow | 0.937 (optimistic) | 0.962 | 0.675, 0.648 | 0.633, 0.624 | 0.000, 1.080 |
| sg13g2_a21oi_1 | AOI21 chain through the AND input | typ | 0.983 | 1.010 | 0.539, 0.525 | 0.530, 0.530 | 0.000, 1.200 |
| sg13g2_a21oi_1 | AOI21 chain through the AND input | slow | 0.991 | 1.014 | 0.852, 0.832 | 0.844, 0.844 | 0.000, 1.080 |
| sg13g2_mux2_1 | MUX2 data chain, the data input selected | typ | 1.016 | 1.029 | 0.873, 0.710 | 0.887, 0.731 | 0.000, 1.200 |
| sg13g2_mux2_1 | MUX2 data chain, the data input selected | slow | 1.016 | 1.013 | 1.379, 1.137 | 1.401, 1.152 | 0.000, 1.080 |
| sg13g2_xor2_1 | cascaded XOR2 | typ | 1.082 | 1.107 | 0.886, 0.966 | 0.958, 1.069 | 0.000, 1.200 |
| sg13g2_xor2_1 | cascaded XOR2 | slow | 1.093 | 1.098 | 1.393, 1.517 | 1.523, 1.666 | 0.000, 1.080 |

Per-stage delays (ngspice, ps) show where a chain departs from the tables: a pass or transmission gate's stages grow towards the chain's middle (the RC of the gates in series), a restored stage stays the same.

| cell | corner | edge | stage delays (ps) |
|---|---|---|---|
| swarl_inv_x1 | typ | fall | 39 31 32 31 32 31 32 31 |
| swarl_inv_x1 | typ | rise | 39 33 31 32 31 32 31 32 |
| swarl_inv_x1 | slow | fall | 55 49 50 49 50 49 50 49 |
| swarl_inv_x1 | slow | rise | 54 50 49 50 49 50 49 50 |
| swarl_inv_x2 | typ | fall | 41 30 30 28 30 28 29 24 |
| swarl_inv_x2 | typ | rise | 42 32 29 30 28 29 28 25 |
| swarl_inv_x2 | slow | fall | 57 46 46 45 46 45 46 38 |
| swarl_inv_x2 | slow | rise | 58 49 45 46 45 46 45 39 |
| swarl_inv_x4 | typ | fall | 47 32 30 29 30 29 30 22 |
| swarl_inv_x4 | typ | rise | 49 36 29 30 29 30 29 22 |
| swarl_inv_x4 | slow | fall | 66 50 47 45 46 45 46 35 |
| swarl_inv_x4 | slow | rise | 74 56 46 46 45 46 45 35 |
| swarl_buf_x1 | typ | fall | 73 65 65 65 65 65 65 65 |
| swarl_buf_x1 | typ | rise | 74 66 66 66 66 66 66 65 |
| swarl_buf_x1 | slow | fall | 108 104 104 104 104 104 104 103 |
| swarl_buf_x1 | slow | rise | 109 104 104 104 104 104 104 103 |
| swarl_buf_x2 | typ | fall | 80 71 70 70 70 70 70 70 |
| swarl_buf_x2 | typ | rise | 77 62 62 62 62 62 62 62 |
| swarl_buf_x2 | slow | fall | 117 110 110 110 110 110 110 109 |
| swarl_buf_x2 | slow | rise | 112 99 99 99 99 99 99 98 |
| swarl_buf_x4 | typ | fall | 82 69 69 69 69 69 69 65 |
| swarl_buf_x4 | typ | rise | 82 60 60 60 60 60 60 57 |
| swarl_buf_x4 | slow | fall | 120 106 106 106 106 106 106 101 |
| swarl_buf_x4 | slow | rise | 119 95 95 95 95 95 95 90 |
| swarl_nand2_x1 | typ | fall | 43 47 44 47 44 47 44 47 |
| swarl_nand2_x1 | typ | rise | 52 44 47 44 47 44 47 43 |
| swarl_nand2_x1 | slow | fall | 60 74 70 76 70 76 70 75 |
| swarl_nand2_x1 | slow | rise | 76 70 76 70 76 70 76 69 |
| swarl_nor2_x1 | typ | fall | 73 51 71 51 71 51 71 51 |
| swarl_nor2_x1 | typ | rise | 45 67 51 69 51 69 51 68 |
| swarl_nor2_x1 | slow | fall | 109 82 110 82 110 82 110 82 |
| swarl_nor2_x1 | slow | rise | 63 105 82 108 82 108 82 107 |
| swarl_and2_x1 | typ | fall | 75 68 67 67 67 67 67 67 |
| swarl_and2_x1 | typ | rise | 92 86 86 86 86 86 86 85 |
| swarl_and2_x1 | slow | fall | 111 107 107 107 107 107 107 106 |
| swarl_and2_x1 | slow | rise | 139 137 137 137 137 137 137 136 |
| swarl_or2_x1 | typ | fall | 118 115 115 115 115 115 115 114 |
| swarl_or2_x1 | typ | rise | 81 72 72 72 72 72 72 71 |
| swarl_or2_x1 | slow | fall | 180 182 182 182 182 182 182 180 |
| swarl_or2_x1 | slow | rise | 119 115 115 115 115 115 115 113 |
| swarl_aoi21_x1 | typ | fall | 77 67 81 67 81 67 81 67 |
| swarl_aoi21_x1 | typ | rise | 60 77 67 78 68 78 68 78 |
| swarl_aoi21_x1 | slow | fall | 114 107 128 108 128 108 128 107 |
| swarl_aoi21_x1 | slow | rise | 88 122 108 124 108 124 108 123 |
| swarl_oai21_x1 | typ | fall | 88 81 91 81 91 81 91 81 |
| swarl_oai21_x1 | typ | rise | 68 89 78 90 78 90 78 89 |
| swarl_oai21_x1 | slow | fall | 130 129 143 130 143 130 143 129 |
| swarl_oai21_x1 | slow | rise | 102 139 125 141 125 141 125 140 |
| swarl_mux2_x1 | typ | fall | 94 90 90 90 90 90 90 89 |
| swarl_mux2_x1 | typ | rise | 96 90 90 90 90 90 90 90 |
| swarl_mux2_x1 | slow | fall | 142 142 142 142 142 142 142 141 |
| swarl_mux2_x1 | slow | rise | 146 144 144 144 144 144 144 144 |
| swarl_xor2_x1 | typ | fall | 141 140 140 140 140 140 140 129 |
| swarl_xor2_x1 | typ | rise | 135 152 152 152 152 152 152 131 |
| swarl_xor2_x1 | slow | fall | 216 222 222 222 222 222 222 206 |
| swarl_xor2_x1 | slow | rise | 203 240 240 240 240 240 240 209 |
| swarl_xnor2_x1 | typ | fall | 115 124 124 124 124 124 124 110 |
| swarl_xnor2_x1 | typ | rise | 121 118 118 118 118 118 118 107 |
| swarl_xnor2_x1 | slow | fall | 173 197 197 197 197 197 197 175 |
| swarl_xnor2_x1 | slow | rise | 185 189 190 190 190 189 189 172 |
| swarl_xnorxor_x1 | typ | fall | 166 169 169 169 169 169 169 152 |
| swarl_xnorxor_x1 | typ | rise | 184 221 221 221 221 221 221 180 |
| swarl_xnorxor_x1 | slow | fall | 255 270 270 270 270 270 270 242 |
| swarl_xnorxor_x1 | slow | rise | 280 347 347 347 347 347 347 285 |
| swarl_xnorxor7t_x1 | typ | fall | 145 142 142 142 142 142 142 132 |
| swarl_xnorxor7t_x1 | typ | rise | 104 98 98 98 98 98 98 90 |
| swarl_xnorxor7t_x1 | slow | fall | 223 226 226 226 226 226 226 211 |
| swarl_xnorxor7t_x1 | slow | rise | 157 158 158 158 158 158 158 144 |
| swarl_xor3_x1 | typ | fall | 269 267 267 267 267 267 267 257 |
| swarl_xor3_x1 | typ | rise | 273 290 290 290 290 290 290 269 |
| swarl_xor3_x1 | slow | fall | 417 422 422 422 422 422 422 406 |
| swarl_xor3_x1 | slow | rise | 420 456 456 456 456 456 456 424 |
| swarl_xor3pg_x1 | typ | fall | 160 164 164 164 164 164 164 160 |
| swarl_xor3pg_x1 | typ | rise | 147 158 158 158 158 158 158 151 |
| swarl_xor3pg_x1 | slow | fall | 249 263 263 263 263 263 263 255 |
| swarl_xor3pg_x1 | slow | rise | 228 254 254 254 254 254 254 242 |
| swarl_xor3tg_x1 | typ | fall | 193 208 208 208 208 208 208 196 |
| swarl_xor3tg_x1 | typ | rise | 182 201 201 201 201 201 201 182 |
| swarl_xor3tg_x1 | slow | fall | 301 334 334 334 334 334 334 314 |
| swarl_xor3tg_x1 | slow | rise | 281 322 322 322 322 322 322 292 |
| swarl_ha_x1 | typ | fall | 114 110 110 110 110 110 110 99 |
| swarl_ha_x1 | typ | rise | 139 136 136 136 136 136 136 124 |
| swarl_ha_x1 | slow | fall | 169 172 172 172 172 172 172 156 |
| swarl_ha_x1 | slow | rise | 214 219 219 219 219 219 219 201 |
| swarl_maj_x1 | typ | fall | 122 121 121 121 121 121 121 121 |
| swarl_maj_x1 | typ | rise | 106 101 101 101 101 101 101 100 |
| swarl_maj_x1 | slow | fall | 187 191 191 191 191 191 191 190 |
| swarl_maj_x1 | slow | rise | 161 160 160 160 160 160 160 159 |
| swarl_mfa_x1 | typ | fall | 199 204 204 204 204 204 204 175 |
| swarl_mfa_x1 | typ | rise | 174 175 175 175 175 175 175 149 |
| swarl_mfa_x1 | slow | fall | 307 321 321 321 321 321 321 275 |
| swarl_mfa_x1 | slow | rise | 269 277 277 277 277 277 277 237 |
| swarl_fatg_x1 | typ | fall | 104 168 193 201 192 174 149 95 |
| swarl_fatg_x1 | typ | rise | 156 232 246 246 241 225 192 136 |
| swarl_fatg_x1 | slow | fall | 181 281 320 332 320 295 258 172 |
| swarl_fatg_x1 | slow | rise | 255 373 399 401 394 373 329 232 |
| swarl_cmp42_x1 | typ | fall | 551 551 551 551 551 551 551 530 |
| swarl_cmp42_x1 | typ | rise | 548 547 547 547 547 547 547 524 |
| swarl_cmp42_x1 | slow | fall | 860 867 867 867 867 867 867 834 |
| swarl_cmp42_x1 | slow | rise | 857 862 862 862 862 862 862 827 |
