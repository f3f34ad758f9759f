CONFIG := signoff/pukora.toml
CORNERS := $(shell sed -n 's/^name = "\([a-z][a-z]_[0-9]v[0-9]*_[0-9]*c\)"$$/\1/p' signoff/pukora.limits.toml)
TYPICAL := tt_1v80_27c
comma := ,
space := $(subst ,, )
CORNER ?= $(TYPICAL)
SIM := signoff sim $(CONFIG)
# six whole-macro decks at 3 GB each fill a 24 GB machine
JOBS ?= 6

ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error unknown corner '$(CORNER)'; the corners are: $(CORNERS))
endif

.PHONY: decks typical corners sim test unit column model bist datasheet

decks:
	python3 benches/stimulus.py

typical: decks
	$(SIM) macro --corner $(CORNER)
	$(SIM) access --corner $(CORNER)
	$(SIM) energy --corner $(CORNER)

# the cell benches take their 30 samples and their supplies from the rows
corners: decks
	$(SIM) macro --corner $(subst $(space),$(comma),$(filter-out $(TYPICAL),$(CORNERS)))
	$(SIM) snm write

# one bench at one corner: make sim BENCH=write CORNER=ss_1v62_0c
sim: decks
	$(SIM) $(BENCH) --corner $(CORNER)

unit:
	python3 -m pytest -q tests

# the generated decks must be the ones committed
test: unit
	python3 benches/stimulus.py
	git diff --exit-code -- benches
	signoff run $(CONFIG) -j $(JOBS)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

column model bist datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
