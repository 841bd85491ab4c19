CONFIG := signoff/mulvref.toml
BENCHES := powerup psrr tempco powerdown loop step
PYTHON ?= python3

.PHONY: all tools test unit layout signoff gmid crossings pdlevels model-sweep r1scan mismatch-terms plots clean

all: tools layout
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

tools:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must point at the folder that holds sky130A"; exit 1; }
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "no sky130A models under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for tool in ngspice signoff $(PYTHON); do \
		command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || { echo "$(PYTHON) lacks numpy, pytest or gdstk"; exit 1; }

test: tools unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

layout: tools
	$(PYTHON) layout/mulvref_core.py
	$(PYTHON) layout/mulvref_prereg.py
	$(PYTHON) layout/mulvref_ibias.py
	$(PYTHON) layout/mulvref_startup.py
	$(PYTHON) layout/mulvref_pdsw.py
	$(PYTHON) layout/mulvref.py

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml|*.blocks.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

gmid: tools
	$(PYTHON) benches/gmid/tables.py
	$(PYTHON) benches/gmid/headroom.py

crossings: tools layout
	$(PYTHON) benches/crossings.py

pdlevels: tools layout
	$(PYTHON) benches/pdlevels.py

model-sweep: tools layout
	$(PYTHON) model/sweep.py

r1scan: tools
	$(PYTHON) benches/r1scan.py

mismatch-terms: tools
	$(PYTHON) benches/mismatch_terms.py

plots: tools layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { echo "$(PYTHON) lacks matplotlib, which make plots needs"; exit 1; }
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
