# gasketpad: layouts, schematics, tests and sign-off
PYTHON ?= python3
BUILD := build
STAMP := $(BUILD)/.setup

.PHONY: all setup build views test signoff clean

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

test: build
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/gasketpad.toml

clean:
	rm -rf $(BUILD)
