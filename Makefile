# AURIM make targets

CONFIG := signoff/aurim.toml
CORNER ?= tt_1v80_27
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
FRONT_END_BENCHES := transfer psrr wake supply noise stability startup
BLOCK_BENCHES := bias_dc bias_startup fold_dc mirror_dc buffer_dc buffer_stability buffer_psrr buffer_tran buffer_noise

.PHONY: all netlist bench blocks mc wake gradient test signoff layout drc lvs pex clean

all: netlist

# regenerate the mirror netlist from its slot pattern
netlist: spice/aurim_mirror.spice

spice/aurim_mirror.spice: spice/aurim_mirror.py aurim/pattern.py
	$(PYTHON) spice/aurim_mirror.py

bench: netlist
	$(SIM) $(FRONT_END_BENCHES) --corner $(CORNER)

blocks: netlist
	$(SIM) $(BLOCK_BENCHES) --corner $(CORNER)

# print the ratio spread as the ratio_mismatch row's sigma/mean
mc: netlist
	$(SIM) mirror_mc --corner $(CORNER) --samples 30

wake: netlist
	$(SIM) wake --corner $(CORNER)

gradient: netlist
	$(SIM) gradient --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config; \
	done

layout drc lvs pex:
	@echo "make $@: the drawn mirror array is not built yet; it stands on signoff/pending" >&2; exit 1

clean:
	rm -rf build
