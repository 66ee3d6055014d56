# Daulux: dual-rate ACG transimpedance front end on IHP SG13G2.
# make build    regenerate the PRBS7 pattern files and check them against the committed ones
# make test     the measurement code's tests (pytest)
# make signoff  signoff run on each configuration in signoff/ (the main job)
# make sim BENCH=ac CORNER=tt     one bench at one corner, while designing
# make review-op                  design review R6: the chain's .op at ss_cold and ff_cold
# make review-rb                  design review R8: psrr at tt with one half's RB 5% high

PYTHON ?= python3
BENCH ?= ac
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test signoff sim review-op review-rb clean

all: build test

build:
	$(PYTHON) benches/prbs.py build/pwl
	cmp build/pwl/prbs7_2g5.pwl benches/prbs7_2g5.pwl
	cmp build/pwl/prbs7_1g25.pwl benches/prbs7_1g25.pwl

test:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim:
	signoff sim signoff/daulux.toml $(BENCH) --corner $(CORNER)

review-op:
	for corner in ss_cold ff_cold; do \
	  signoff sim signoff/daulux.toml review_op --corner $$corner || exit 1; \
	  grep -h "out of saturation" build/signoff/daulux.sim.review_op/spec/review_op/$$corner/command.log || true; \
	done

# a copy of the project with tests/cases/review_rb_high.patch applied; the product is not touched
review-rb:
	rm -rf build/review_rb && mkdir -p build/review_rb
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/review_rb
	cd build/review_rb && patch -p1 < tests/cases/review_rb_high.patch
	cd build/review_rb && signoff sim signoff/daulux.toml psrr --corner tt --samples 0

clean:
	rm -rf build
