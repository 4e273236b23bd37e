# LEEF: build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/leef.toml
CORNER ?= typical

.PHONY: all check test signoff sim cases clean

# Nothing is compiled: the cells are SPICE and the measurement code is Python.
# The build step checks that every file a configuration names is present and readable.
all:
	signoff validate $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

# The main job: every bench through signoff at one corner (typical by default).
sim:
	@for bench in response drift quality wake standby thd power headroom startup vgnd; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

signoff:
	signoff run $(CONFIG)

# Cases that no locked row reaches, with their results written to doc/cases.rst by hand.
cases: case-q-fsel0 case-q-fsel15 case-wake-q4-g4 case-overload

case-q-fsel0:
	signoff sim $(CONFIG) case_q_fsel0 --corner $(CORNER)

case-q-fsel15:
	signoff sim $(CONFIG) case_q_fsel15 --corner $(CORNER)

case-wake-q4-g4:
	signoff sim $(CONFIG) case_wake_q4_g4 --corner $(CORNER)

case-overload:
	signoff sim $(CONFIG) case_overload --corner $(CORNER)

clean:
	rm -rf build
