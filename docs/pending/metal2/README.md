# Parked: Metal2 and Via1 inside a cell (for the 28-transistor mirror full adder)

Three commits of session 3, kept as `git format-patch` output because they are not in the build:
they add a `metal2 NET...` line to the stick language (vertical Metal2 straps on the site's 0.48 um
tracks, Via1 on the four inner Metal1 levels, V1/M2 rules in tech/swarl7t.tech under the kit's
names), Metal2 in the LEF's OBS, a pin-access rule that a strap costs its own track, ctest cases
for six bad `metal2` inputs and a damaged Metal2 cell, and `tests/test_metal2.py` (an XOR3 with one
Via1 pair: kit DRC clean between taps and in a mirrored array, LVS matched, graded PASS). Every
existing cell rebuilt byte-identical with them (md5 of all .geo, .gds and pictures).

Why they are parked: they do not make the mirror full adder route. Vertical straps add no
horizontal track, and where the adder's carry and sum halves meet A, B, C and the inverted carry
must run side by side on the four free Metal1 levels; several hundred candidate sticks still left at
least five pairs of nets too close. With a `metal2` line the XOR3 sticks that route in Metal1 alone
sometimes stopped routing. Landing them would add machinery and test time (about 3 minutes of CI)
without a cell that uses them.

What the adder needs instead (a decision for the row): a double-height cell or a taller row for it,
or a router that plans Metal1 levels per column. To try the patches: `git am docs/pending/metal2/*.patch`
on a branch. The hand-written 28-device schematic and handout draft are inside the second patch
(`docs/pending/mfa_x1/`).
