# gasketpad: layouts, schematics, tests and sign-off
PYTHON ?= python3
BUILD := build
STAMP := $(BUILD)/.setup

.PHONY: all setup build views extract test signoff clean

all: signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	mkdir -p $(BUILD) && touch $@

setup: $(STAMP)

build: $(STAMP)
	$(PYTHON) -m gasketpad.build $(BUILD)

# renew the committed schematics from the build
views: build
	cp $(BUILD)/cells/*.spice cells/

# the rc netlist of the clamp cell, for the tests that simulate it
extract: build
	signoff extract signoff/gasketpad.toml gp_clamp_fet

test: build extract
	$(PYTHON) -m pytest -q -rx

signoff: build
	signoff run signoff/gasketpad.toml

clean:
	rm -rf $(BUILD)
