CONFIG := signoff/pukora.toml
CORNERS := $(shell sed -n 's/^name = "\([a-z][a-z]_[0-9]v[0-9]*_[0-9]*c\)"$$/\1/p' signoff/pukora.limits.toml)
TYPICAL := tt_1v80_27c
comma := ,
space := $(subst ,, )
CORNER ?= $(TYPICAL)
SIM := signoff sim $(CONFIG)
# one run a core, and no more whole-macro runs than fit in memory at 3.5 GB each
CORES := $(shell nproc)
MEMORY_JOBS := $(shell awk '/^MemAvailable:/ {print int($$2 / 3500000)}' /proc/meminfo)
JOBS ?= $(shell n=$(CORES); m=$(MEMORY_JOBS); [ "$$m" -lt "$$n" ] && n=$$m; [ "$$n" -lt 1 ] && n=1; echo $$n)

ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error unknown corner '$(CORNER)'; the corners are: $(CORNERS))
endif

.PHONY: decks typical corners sim test unit column replica model floor bist datasheet access-whole interrupted-sleep interrupted-sleep-half

# the critical path takes the drawn column's wiring from its extraction
decks: build/extracted/column.spice build/extracted/replica.spice
	python3 benches/stimulus.py

typical: decks build/layout/column.gds build/layout/replica.gds
	$(SIM) macro --corner $(CORNER)
	$(SIM) access --corner $(CORNER)
	$(SIM) energy --corner $(CORNER)

# the cell benches take their 30 samples and their supplies from the rows
OTHER_CORNERS := $(subst $(space),$(comma),$(filter-out $(TYPICAL),$(CORNERS)))
corners: decks build/layout/column.gds build/layout/replica.gds
	$(SIM) macro --corner $(OTHER_CORNERS)
	$(SIM) access energy --corner $(OTHER_CORNERS)
	$(SIM) snm write

# one bench at one corner: make sim BENCH=write CORNER=ss_1v62_0c
sim: decks build/layout/column.gds build/layout/replica.gds
	$(SIM) $(BENCH) --corner $(CORNER)

# the whole-macro access deck beside the critical path, outside CI: make access-whole CORNER=ss_1v62_0c
access-whole: decks build/layout/column.gds build/layout/replica.gds
	$(SIM) access_whole --corner $(CORNER) --out build/access_whole/$(CORNER)

# macro's settings on a second stimulus, outside CI: make interrupted-sleep CORNER=ss_1v62_0c;
# its error count stands once interrupted-sleep-half, on half the largest step, agrees
interrupted-sleep: decks build/layout/column.gds build/layout/replica.gds
	$(SIM) interrupted_sleep --corner $(CORNER) --out build/interrupted_sleep/$(CORNER)

interrupted-sleep-half: decks build/layout/column.gds build/layout/replica.gds
	$(SIM) interrupted_sleep_half --corner $(CORNER) --out build/interrupted_sleep_half/$(CORNER)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/column.gds: layout/column.tcl
	$(MAGIC) layout/column.tcl

build/layout/replica.gds: layout/replica.tcl layout/column.tcl
	$(MAGIC) layout/replica.tcl

# the critical path takes the replica's wiring from its extraction
build/extracted/replica.spice: build/layout/replica.gds cells/replica.sp cells/bitcell.sp cells/readpath.sp cells/writedriver.sp cells/gates.sp
	signoff extract signoff/replica.toml replica

# the deck tests look up every probed node in the extracted column
build/extracted/column.spice: build/layout/column.gds cells/column.sp cells/bitcell.sp cells/readpath.sp cells/writedriver.sp cells/gates.sp
	signoff extract signoff/column.toml column

unit: build/extracted/column.spice build/extracted/replica.spice
	python3 -m pytest -q tests

# the generated decks must be the ones committed
test: unit
	python3 benches/stimulus.py
	git diff --exit-code -- benches
	signoff run signoff/column.toml
	signoff run signoff/replica.toml
	@echo "signoff run -j $(JOBS) ($(CORES) cores, $(MEMORY_JOBS) whole-macro runs fit in memory)"
	signoff run $(CONFIG) -j $(JOBS)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

column:
	$(MAGIC) layout/column.tcl
	signoff run signoff/column.toml

replica:
	$(MAGIC) layout/replica.tcl
	signoff run signoff/replica.toml

# block simulations at the corner, then the model: make model CORNER=ss_1v62_0c
model: build/layout/column.gds build/layout/replica.gds
	$(SIM) model --corner $(CORNER) --out build/model
	python3 model/pukora_model.py build/model/spec/model/$(CORNER)/parameters.json

# the read's supply floor, outside CI: the model at ss, 0 C for vdd from 1.62 V down to 1.1 V
floor: build/layout/column.gds build/layout/replica.gds
	python3 model/floor.py build/floor

# the March C- controller: its Icarus bench, then the stock OpenROAD flow at the slow and fast corners
bist:
	python3 benches/bist.py
	python3 flow/bist_flow.py

# from the spec folders of the two signoff runs: make datasheet RUN=build/signoff/pukora
RUN ?= build/signoff/pukora
COLUMN_RUN ?= build/signoff/column
datasheet:
	python3 doc/datasheet.py $(RUN) --column $(COLUMN_RUN)
