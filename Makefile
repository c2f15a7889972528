# gasketpad: layouts, schematics, tests and sign-off
PYTHON ?= python3
BUILD := build
STAMP := $(BUILD)/.setup

.PHONY: all setup layouts build views extract test sweep ringcheck metalcheck signoff clean

all: signoff

# the packages that the project imports, never the project itself
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	$(PYTHON) -c 'import klayout.db' 2>/dev/null \
		|| $(PYTHON) -m pip install --quiet --no-cache-dir 'klayout>=0.28'
	mkdir -p $(BUILD) && touch $@

setup: $(STAMP)

# the layouts and views
layouts: $(STAMP)
	$(PYTHON) -m gasketpad.build $(BUILD)

# the layouts, then the HBM metal and cut rule on the drawn zap paths
build: layouts
	$(PYTHON) -m gasketpad.metal_rule > $(BUILD)/metal_rule.txt || { cat $(BUILD)/metal_rule.txt; exit 1; }

# renew the committed schematics from the build
views: build
	cp $(BUILD)/cells/*.spice cells/

# the rc netlists of the cells, for the tests that simulate them
extract: build
	signoff extract signoff/gasketpad.toml gp_clamp_fet gp_clamp gp_ain gp_ain_top

test: build extract ringcheck
	$(PYTHON) -m pytest -q -rx

# the clamp's glitch study over Rtimer, Ctimer and the corners, into doc/glitch_study.rst
sweep: $(STAMP)
	$(PYTHON) -m gasketpad.sweep

# guard rings of the cells that make build writes
RING_GDS := $(BUILD)/gds/gp_clamp.gds $(BUILD)/gds/gp_clamp_fet.gds $(BUILD)/gds/gp_ain.gds \
	$(BUILD)/gds/gp_ain_top.gds

ringcheck: layouts
	$(PYTHON) -m gasketpad.ringcheck $(RING_GDS)

# the HBM metal and cut rule on the zap paths, against signoff/metal_over_rule.txt
metalcheck: $(STAMP)
	$(PYTHON) -m gasketpad.metal_rule

signoff: build
	signoff run signoff/gasketpad.toml

clean:
	rm -rf $(BUILD)
