# goulockringpll build and checks
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all cosim test loop signoff clean

all: cosim

include rtl/Makefile.cosim

test: cosim
	$(PYTHON) -m pytest -q tests

loop: cosim
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt

signoff: cosim
	$(SIGNOFF) run signoff/pll.toml

clean:
	rm -rf build
