# ----------------------------------------------------------------------------
# Makefile    Turvel benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  ?= signoff/turvel.toml
CORNER  ?= tt
BENCH   ?= driver
PYTHON  ?= python3
RUNS    ?= build/runs
JOBS    ?= 2

.PHONY: all setup thd sim test unit signoff blocks shares held_shares crossings layout access model fits long histogram plots clean

all: test

# ---- Python packages --------------------------------------------------------
# pip leaves packages that are already there alone, so every run may call it.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# ---- main job ---------------------------------------------------------------
# The driver's gain-8 record is noiseless, so the held noise of the same
# corner is added to its SINAD and ENOB afterwards.
thd: setup layout
	signoff sim $(CONFIG) driver --corner $(CORNER) --at gain=8 --out $(RUNS)/driver
	signoff sim $(CONFIG) held_noise --corner $(CORNER) --at gain=8 --out $(RUNS)/held_noise
	$(PYTHON) -m turvel.converter $(RUNS)/driver/spec/driver/$(CORNER)_gain_8.0 $(RUNS)/held_noise/spec/held_noise/$(CORNER)_gain_8.0

sim: setup layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- tests ------------------------------------------------------------------
test: setup unit layout model signoff

unit: setup
	$(PYTHON) -m pytest -q -rxX tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ---- block benches ----------------------------------------------------------
# Plain ngspice decks of single blocks at the typical corner. make crossings
# runs the same decks through signoff at the crossings.
BLOCKS = $(basename $(notdir $(wildcard bench/block/*.sp)))

blocks: $(addprefix $(RUNS)/,$(addsuffix .log,$(BLOCKS)))

$(RUNS)/%.log: bench/block/%.sp
	@mkdir -p $(RUNS)/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUNS)/$*/
	cd $(RUNS)/$* && PDK=ihp-sg13g2 ROOT=$(CURDIR) ngspice -b $(abspath $<) > $(abspath $@) 2>&1
	@grep -E '^[a-z_0-9]+ *= ' $@ || true

# ---- noise and offset shares -------------------------------------------------
shares:
	$(PYTHON) bench/shares.py

# Device-group shares of the noise that the sampling capacitor holds, over the
# whole band and above fs/2, in each range.
held_shares:
	$(PYTHON) bench/shares.py held $(CORNER)

# ---- crossings --------------------------------------------------------------
# Block benches and the driver's loop and step at the crossings of the supply,
# temperature and process ranges, run outside CI into build/signoff/crossings.
# The document is written even when rows miss, and make then fails.
crossings: layout
	@revision=$$(git rev-parse --short HEAD); git diff --quiet HEAD || revision="$$revision with uncommitted changes"; \
	status=0; signoff run bench/crossings/crossings.toml -j $(JOBS) || status=$$?; \
	REVISION="$$revision" $(PYTHON) bench/crossings/table.py && exit $$status

# ---- layout -----------------------------------------------------------------
PYTHON_EXE ?= /opt/eda/bin/python3

# Every drawn cell has its own script, so that a slip planted in one reaches
# its GDS. The macro reads the leaves' GDS, so it is drawn last.
CELLS = opamp bias_ref feedback reservoir sampler
MACRO = turvel

layout:
	@for cell in $(CELLS) $(MACRO); do $(PYTHON_EXE) layout/$$cell.py || exit 1; done

# The detailed router of OpenROAD reaches the macro's signal pins from a die
# around it. Run outside CI.
access: layout
	@mkdir -p build/access
	cd build/access && ROOT=$(CURDIR) openroad -no_init -exit $(CURDIR)/layout/access.tcl > access.log 2>&1
	@grep -E "macroValidPlanarAp|macroValidViaAp|macroNoAp|violations after" build/access/access.log
	@grep -qE "^#macroNoAp += 0$$" build/access/access.log || { echo "access: a macro pin has no access point"; exit 1; }

# ---- op-amp model ---------------------------------------------------------------
MODEL = build/model/opamp.osdi

model: $(MODEL)

$(MODEL): model/opamp.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ---- long records and SAR histogram ------------------------------------------------
# Both run outside CI on the model fitted at each corner by the model bench.
CORNERS = tt slow fast
FITS    = build/fits

fits: setup layout model
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(FITS)/$$corner > $(FITS)-$$corner.log 2>&1 & \
	done; wait
	@for corner in $(CORNERS); do head -1 $(FITS)-$$corner.log; done

long: fits
	$(PYTHON) bench/model/long.py $(FITS) build/long

histogram: fits
	$(PYTHON) -m turvel.histogram $(foreach corner,$(CORNERS),$(foreach kind,model transistor,$(FITS)/$(corner)/spec/model/$(corner)/$(kind)))

# ---- datasheet plots -----------------------------------------------------------
plots: setup layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) driver --corner tt --at gain=8 --out build/plots_driver
	signoff sim $(CONFIG) loop --corner tt --out build/plots_loop
	signoff sim $(CONFIG) step --corner tt --out build/plots_step
	signoff sim $(CONFIG) noise --corner tt --out build/plots_noise
	$(PYTHON) doc/plots.py
	$(PYTHON_EXE) layout/plot.py

clean:
	rm -rf build
