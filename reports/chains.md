# Chains: OpenSTA against ngspice, every cell in its natural use

Written by `tests/benches/figures.py --report` (the chain bench, tests/benches/chains.py) from 8-stage chains, or the chain's own `stages` (tests/benches/chains.toml): ngspice on the extracted netlists, OpenSTA on lib/swarl_{typ,slow}.lib with the same instances, each held input driven by its own inverter, the chain driven by a linear ramp into the library's inverter and loaded by one inverter. Ratio = STA / ngspice of the c0 -> cN delay (50 %-50 %, last crossings); the aim (targets.toml chain-sta) is 0.95-1.25, never optimistic. `fall`: the input rises and c0 falls.

Run: 128.9 s wall, 216.7 s CPU, 2 jobs.

| cell | use | stages | corner | STA/ngspice fall | STA/ngspice rise | ngspice fall, rise (ns) | STA fall, rise (ns) | cN settles (V) |
|---|---|---|---|---|---|---|---|---|
| swarl_inv_x1 | inverter chain | 8 | typ | 1.073 | 1.071 | 0.258, 0.259 | 0.277, 0.278 | 0.000, 1.200 |
| swarl_inv_x1 | inverter chain | 8 | slow | 1.083 | 1.085 | 0.401, 0.401 | 0.434, 0.435 | 0.000, 1.080 |
| swarl_inv_x2 | inverter chain | 8 | typ | 1.066 | 1.059 | 0.241, 0.243 | 0.257, 0.258 | 0.000, 1.200 |
| swarl_inv_x2 | inverter chain | 8 | slow | 1.079 | 1.075 | 0.369, 0.372 | 0.398, 0.400 | 0.000, 1.080 |
| swarl_inv_x4 | inverter chain | 8 | typ | 1.093 | 1.079 | 0.247, 0.253 | 0.270, 0.273 | 0.000, 1.200 |
| swarl_inv_x4 | inverter chain | 8 | slow | 1.097 | 1.073 | 0.379, 0.392 | 0.416, 0.421 | 0.000, 1.080 |
| swarl_buf_x1 | buffer chain | 8 | typ | 1.035 | 1.032 | 0.530, 0.533 | 0.548, 0.550 | 0.000, 1.200 |
| swarl_buf_x1 | buffer chain | 8 | slow | 1.043 | 1.040 | 0.832, 0.836 | 0.868, 0.869 | 0.000, 1.080 |
| swarl_buf_x2 | buffer chain | 8 | typ | 1.019 | 1.022 | 0.572, 0.511 | 0.583, 0.522 | 0.000, 1.200 |
| swarl_buf_x2 | buffer chain | 8 | slow | 1.023 | 1.024 | 0.887, 0.802 | 0.907, 0.822 | 0.000, 1.080 |
| swarl_buf_x4 | buffer chain | 8 | typ | 1.023 | 1.023 | 0.559, 0.499 | 0.572, 0.510 | 0.000, 1.200 |
| swarl_buf_x4 | buffer chain | 8 | slow | 1.028 | 1.026 | 0.858, 0.778 | 0.883, 0.799 | 0.000, 1.080 |
| swarl_nand2_x1 | NAND2 chain, the other input enabling | 8 | typ | 1.078 | 1.075 | 0.362, 0.369 | 0.390, 0.397 | 0.000, 1.200 |
| swarl_nand2_x1 | NAND2 chain, the other input enabling | 8 | slow | 1.098 | 1.097 | 0.570, 0.581 | 0.626, 0.638 | 0.000, 1.080 |
| swarl_nor2_x1 | NOR2 chain, the other input enabling | 8 | typ | 1.029 | 1.053 | 0.490, 0.471 | 0.504, 0.496 | 0.000, 1.200 |
| swarl_nor2_x1 | NOR2 chain, the other input enabling | 8 | slow | 1.053 | 1.074 | 0.767, 0.736 | 0.808, 0.791 | 0.000, 1.080 |
| swarl_and2_x1 | AND2 chain (an enable tree) | 8 | typ | 1.033 | 1.038 | 0.547, 0.692 | 0.565, 0.718 | 0.000, 1.200 |
| swarl_and2_x1 | AND2 chain (an enable tree) | 8 | slow | 1.041 | 1.045 | 0.858, 1.099 | 0.893, 1.148 | 0.000, 1.080 |
| swarl_or2_x1 | OR2 chain | 8 | typ | 0.982 | 1.029 | 0.921, 0.586 | 0.905, 0.603 | 0.000, 1.200 |
| swarl_or2_x1 | OR2 chain | 8 | slow | 0.988 | 1.037 | 1.450, 0.920 | 1.433, 0.954 | 0.000, 1.080 |
| swarl_aoi21_x1 | AOI21 chain through the AND input | 8 | typ | 1.046 | 1.073 | 0.590, 0.572 | 0.617, 0.614 | 0.000, 1.200 |
| swarl_aoi21_x1 | AOI21 chain through the AND input | 8 | slow | 1.066 | 1.089 | 0.927, 0.901 | 0.988, 0.981 | 0.000, 1.080 |
| swarl_oai21_x1 | OAI21 chain through the OR input | 8 | typ | 1.015 | 1.045 | 0.685, 0.657 | 0.695, 0.687 | 0.000, 1.200 |
| swarl_oai21_x1 | OAI21 chain through the OR input | 8 | slow | 1.026 | 1.054 | 1.078, 1.036 | 1.106, 1.092 | 0.000, 1.079 |
| swarl_mux2_x1 | MUX2 data chain (a shifter column), the data input selected | 8 | typ | 1.055 | 1.069 | 0.722, 0.728 | 0.762, 0.778 | 0.000, 1.200 |
| swarl_mux2_x1 | MUX2 data chain (a shifter column), the data input selected | 8 | slow | 1.064 | 1.081 | 1.136, 1.156 | 1.208, 1.250 | 0.000, 1.080 |
| swarl_xor2_x1 | cascaded XOR2 (a parity chain) | 8 | typ | 1.032 | 1.060 | 1.110, 1.179 | 1.145, 1.250 | 0.000, 1.200 |
| swarl_xor2_x1 | cascaded XOR2 (a parity chain) | 8 | slow | 1.045 | 1.061 | 1.757, 1.853 | 1.836, 1.967 | 0.000, 1.080 |
| swarl_xnor2_x1 | cascaded XNOR2 | 8 | typ | 1.053 | 1.166 | 0.967, 0.935 | 1.018, 1.090 | 0.000, 1.200 |
| swarl_xnor2_x1 | cascaded XNOR2 | 8 | slow | 1.064 | 1.177 | 1.530, 1.493 | 1.627, 1.757 | 0.000, 1.080 |
| swarl_xnorxor_x1 | the XNOR-XOR pair driving itself through X (XN open) | 8 | typ | 1.080 | 1.044 | 1.332, 1.690 | 1.439, 1.764 | 0.000, 1.200 |
| swarl_xnorxor_x1 | the XNOR-XOR pair driving itself through X (XN open) | 8 | slow | 1.092 | 1.042 | 2.115, 2.646 | 2.311, 2.758 | 0.000, 1.080 |
| swarl_xnorxor7t_x1 | the XNOR-XOR pair driving itself through X (XN open) | 8 | typ | 1.813 (pessimistic) | 1.212 | 1.128, 0.784 | 2.045, 0.950 | 0.000, 1.200 |
| swarl_xnorxor7t_x1 | the XNOR-XOR pair driving itself through X (XN open) | 8 | slow | 2.043 (pessimistic) | 1.247 | 1.792, 1.248 | 3.662, 1.556 | 0.000, 1.080 |
| swarl_xor3_x1 | XOR3 parity chain | 8 | typ | 1.012 | 1.041 | 2.128, 2.280 | 2.154, 2.374 | 0.000, 1.200 |
| swarl_xor3_x1 | XOR3 parity chain | 8 | slow | 1.020 | 1.042 | 3.358, 3.578 | 3.425, 3.729 | 0.000, 1.080 |
| swarl_xor3pg_x1 | XOR3 parity chain | 8 | typ | 1.437 (pessimistic) | 1.411 (pessimistic) | 1.304, 1.246 | 1.874, 1.758 | 0.000, 1.200 |
| swarl_xor3pg_x1 | XOR3 parity chain | 8 | slow | 1.578 (pessimistic) | 1.353 (pessimistic) | 2.081, 1.993 | 3.283, 2.697 | 0.000, 1.080 |
| swarl_xor3tg_x1 | XOR3 parity chain | 8 | typ | 1.309 (pessimistic) | 1.216 | 1.638, 1.570 | 2.144, 1.909 | 0.000, 1.200 |
| swarl_xor3tg_x1 | XOR3 parity chain | 8 | slow | 1.328 (pessimistic) | 1.240 | 2.619, 2.505 | 3.479, 3.105 | 0.000, 1.080 |
| swarl_ha_x1 | incrementer carry chain (S open) | 8 | typ | 1.000 | 1.013 | 0.871, 1.080 | 0.871, 1.094 | 0.000, 1.200 |
| swarl_ha_x1 | incrementer carry chain (S open) | 8 | slow | 1.007 | 1.017 | 1.357, 1.726 | 1.367, 1.755 | 0.000, 1.080 |
| swarl_maj_x1 | carry ripple in propagate | 8 | typ | 1.016 | 1.054 | 0.972, 0.810 | 0.987, 0.854 | 0.000, 1.200 |
| swarl_maj_x1 | carry ripple in propagate | 8 | slow | 1.019 | 1.061 | 1.525, 1.283 | 1.554, 1.362 | 0.000, 1.080 |
| swarl_mfa_x1 | carry ripple in propagate (S open) | 8 | typ | 1.001 | 1.023 | 1.600, 1.374 | 1.602, 1.406 | 0.000, 1.200 |
| swarl_mfa_x1 | carry ripple in propagate (S open) | 8 | slow | 0.996 | 1.025 | 2.510, 2.168 | 2.500, 2.222 | 0.000, 1.080 |
| swarl_fatg_x1 | carry ripple in propagate (S open) | 8 | typ | 0.520 (optimistic) | 0.477 (optimistic) | 1.277, 1.675 | 0.664, 0.799 | 0.000, 1.197 |
| swarl_fatg_x1 | carry ripple in propagate (S open) | 8 | slow | 0.532 (optimistic) | 0.528 (optimistic) | 2.158, 2.756 | 1.149, 1.455 | 0.000, 1.079 |
| swarl_cmp42_x1 | 4:2 compressor tree, S into X1 of the next level (C and CO open) | 4 | typ | 1.005 | 1.022 | 2.183, 2.165 | 2.194, 2.212 | 0.000, 1.200 |
| swarl_cmp42_x1 | 4:2 compressor tree, S into X1 of the next level (C and CO open) | 4 | slow | 1.004 | 1.021 | 3.428, 3.405 | 3.443, 3.475 | 0.000, 1.080 |

## The kit's cells in the same bench (calibration of the method)

The kit's schematic netlists (no layout parasitics) against the kit's own Liberty: what the bench reads on a library that is in use. No aim is set on them.

| cell | use | stages | corner | STA/ngspice fall | STA/ngspice rise | ngspice fall, rise (ns) | STA fall, rise (ns) | cN settles (V) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | inverter chain | 8 | typ | 0.999 | 0.997 | 0.220, 0.221 | 0.220, 0.220 | 0.000, 1.200 |
| sg13g2_inv_1 | inverter chain | 8 | slow | 0.985 | 0.987 | 0.341, 0.342 | 0.335, 0.337 | 0.000, 1.080 |
| sg13g2_buf_1 | buffer chain | 8 | typ | 1.028 | 1.026 | 0.448, 0.441 | 0.460, 0.452 | 0.000, 1.200 |
| sg13g2_buf_1 | buffer chain | 8 | slow | 1.031 | 1.028 | 0.699, 0.696 | 0.721, 0.715 | 0.000, 1.080 |
| sg13g2_nand2_1 | NAND2 chain, the other input enabling | 8 | typ | 0.958 | 0.957 | 0.319, 0.325 | 0.306, 0.311 | 0.000, 1.200 |
| sg13g2_nand2_1 | NAND2 chain, the other input enabling | 8 | slow | 0.952 | 0.953 | 0.505, 0.515 | 0.481, 0.491 | 0.000, 1.080 |
| sg13g2_nor2_1 | NOR2 chain, the other input enabling | 8 | typ | 0.934 (optimistic) | 0.964 | 0.430, 0.412 | 0.402, 0.397 | 0.000, 1.200 |
| sg13g2_nor2_1 | NOR2 chain, the other input enabling | 8 | slow | 0.937 (optimistic) | 0.965 | 0.675, 0.647 | 0.633, 0.624 | 0.000, 1.080 |
| sg13g2_a21oi_1 | AOI21 chain through the AND input | 8 | typ | 0.983 | 1.013 | 0.539, 0.523 | 0.530, 0.530 | 0.000, 1.200 |
| sg13g2_a21oi_1 | AOI21 chain through the AND input | 8 | slow | 0.991 | 1.018 | 0.852, 0.829 | 0.844, 0.844 | 0.001, 1.080 |
| sg13g2_mux2_1 | MUX2 data chain, the data input selected | 8 | typ | 1.016 | 1.029 | 0.873, 0.710 | 0.887, 0.731 | 0.000, 1.200 |
| sg13g2_mux2_1 | MUX2 data chain, the data input selected | 8 | slow | 1.016 | 1.013 | 1.379, 1.137 | 1.401, 1.152 | 0.000, 1.080 |
| sg13g2_xor2_1 | cascaded XOR2 | 8 | typ | 1.082 | 1.107 | 0.886, 0.966 | 0.958, 1.069 | 0.000, 1.200 |
| sg13g2_xor2_1 | cascaded XOR2 | 8 | slow | 1.093 | 1.098 | 1.393, 1.517 | 1.523, 1.666 | 0.000, 1.080 |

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
| swarl_nor2_x1 | slow | rise | 63 104 82 108 82 108 82 107 |
| swarl_and2_x1 | typ | fall | 75 68 67 67 67 67 67 67 |
| swarl_and2_x1 | typ | rise | 92 86 86 86 86 86 86 85 |
| swarl_and2_x1 | slow | fall | 111 107 107 107 107 107 107 106 |
| swarl_and2_x1 | slow | rise | 139 137 137 137 137 137 137 136 |
| swarl_or2_x1 | typ | fall | 118 115 115 115 115 115 115 114 |
| swarl_or2_x1 | typ | rise | 81 72 72 72 72 72 72 71 |
| swarl_or2_x1 | slow | fall | 180 182 182 182 182 182 182 180 |
| swarl_or2_x1 | slow | rise | 119 115 115 115 115 115 115 113 |
| swarl_aoi21_x1 | typ | fall | 77 67 81 67 81 67 81 67 |
| swarl_aoi21_x1 | typ | rise | 60 77 67 78 68 78 68 77 |
| swarl_aoi21_x1 | slow | fall | 114 107 128 108 128 108 128 107 |
| swarl_aoi21_x1 | slow | rise | 88 121 108 123 108 123 108 122 |
| swarl_oai21_x1 | typ | fall | 88 81 91 81 91 81 91 81 |
| swarl_oai21_x1 | typ | rise | 68 89 78 89 78 89 78 89 |
| swarl_oai21_x1 | slow | fall | 130 129 143 130 143 130 143 129 |
| swarl_oai21_x1 | slow | rise | 101 139 125 141 125 141 125 140 |
| swarl_mux2_x1 | typ | fall | 94 90 90 90 90 90 90 89 |
| swarl_mux2_x1 | typ | rise | 96 90 90 90 90 90 90 90 |
| swarl_mux2_x1 | slow | fall | 142 142 142 142 142 142 142 141 |
| swarl_mux2_x1 | slow | rise | 146 144 144 144 144 144 144 144 |
| swarl_xor2_x1 | typ | fall | 141 140 140 140 140 140 140 129 |
| swarl_xor2_x1 | typ | rise | 135 152 152 152 152 152 152 131 |
| swarl_xor2_x1 | slow | fall | 216 222 222 222 222 222 222 206 |
| swarl_xor2_x1 | slow | rise | 203 240 240 240 240 240 240 209 |
| swarl_xnor2_x1 | typ | fall | 115 124 124 124 124 124 124 110 |
| swarl_xnor2_x1 | typ | rise | 121 118 118 118 118 118 118 106 |
| swarl_xnor2_x1 | slow | fall | 173 197 197 197 197 197 197 175 |
| swarl_xnor2_x1 | slow | rise | 185 189 189 189 189 189 189 172 |
| swarl_xnorxor_x1 | typ | fall | 166 169 169 169 169 169 169 152 |
| swarl_xnorxor_x1 | typ | rise | 184 221 221 221 221 221 221 180 |
| swarl_xnorxor_x1 | slow | fall | 255 270 270 270 270 270 270 242 |
| swarl_xnorxor_x1 | slow | rise | 279 347 347 347 347 347 347 285 |
| swarl_xnorxor7t_x1 | typ | fall | 145 142 142 142 142 142 142 132 |
| swarl_xnorxor7t_x1 | typ | rise | 104 98 98 98 98 98 98 90 |
| swarl_xnorxor7t_x1 | slow | fall | 223 226 226 226 226 226 226 211 |
| swarl_xnorxor7t_x1 | slow | rise | 157 158 158 158 158 158 158 144 |
| swarl_xor3_x1 | typ | fall | 269 267 267 267 267 267 267 257 |
| swarl_xor3_x1 | typ | rise | 273 290 290 290 290 290 290 268 |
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
| swarl_ha_x1 | slow | rise | 214 219 219 218 219 219 219 201 |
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
| swarl_cmp42_x1 | typ | fall | 551 551 551 530 |
| swarl_cmp42_x1 | typ | rise | 547 547 547 524 |
| swarl_cmp42_x1 | slow | fall | 860 867 867 834 |
| swarl_cmp42_x1 | slow | rise | 856 861 861 826 |
