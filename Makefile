# HAYROT

PYTHON ?= python3
CONFIG := signoff/hayrot.toml
RESPONSE_RUN := build/signoff/hayrot.sim.response/spec/response/tt

.PHONY: all test sim signoff clean

all: test

# Unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Whole filter at tt: response printed and plotted
sim:
	signoff sim $(CONFIG) response --corner tt
	$(PYTHON) -m hayrot.plot $(RESPONSE_RUN)/response.dat doc/response_tt.png

# Every check at every corner
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
