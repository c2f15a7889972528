# gasketpad: layouts, schematics, tests and sign-off
PYTHON ?= python3
BUILD := build
STAMP := $(BUILD)/.setup

.PHONY: all setup build test signoff clean

all: signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	mkdir -p $(BUILD) && touch $@

setup: $(STAMP)

build: $(STAMP)
	$(PYTHON) -m gasketpad.build $(BUILD)

test: build
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/gasketpad.toml

clean:
	rm -rf $(BUILD)
