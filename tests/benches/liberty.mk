# The independent Liberty benches (issue 12): every logic cell's arcs, energies, pin capacitances,
# leakage, senses and max_capacitance against lib/swarl_{typ,slow,fast}.lib, calibrated on the kit's
# inv_1, buf_1 and xor2_1, and the figures of reports/compare.md, swing.md and area.md re-measured.
#   make -f tests/benches/liberty.mk liberty-benches    (standalone)
#   include tests/benches/liberty.mk                    (from the Makefile: then `make liberty-benches`)
# The figures (build/benches/liberty.json) depend on what is simulated, not on the Liberty; the report
# (reports/benches.md) judges them against the Liberty and the reports as they are when it runs.
PY ?= .venv/bin/python
B  ?= build
LIBERTY_BENCH_JOBS ?= 2
.PHONY: liberty-benches
liberty-benches: reports/benches.md
$(B)/benches/liberty.json: $(addprefix tests/benches/,libdriver.py libbench.py reports_bench.py figures.py) \
    $(wildcard tests/benches/*.sp) $(wildcard $(B)/pex/*.spice) \
    $(wildcard labs/*/cell.v labs/*/check.spec) $(wildcard $(B)/gds/*.gds)
	$(PY) tests/benches/libdriver.py $@ --jobs $(LIBERTY_BENCH_JOBS) --no-report
# Judged again on every run (3 s): the committed Liberty is no prerequisite here, since its own rule
# is the full characterization, which make would start to bring it up to date.
.PHONY: liberty-benches-judge
reports/benches.md: $(B)/benches/liberty.json reports/compare.md reports/swing.md reports/area.md \
    tests/benches/judge.py liberty-benches-judge
	$(PY) tests/benches/libdriver.py $< --judge-only --report $@
