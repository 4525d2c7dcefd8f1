PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CASE ?= cases/hrlb.toml

.PHONY: install system optimise test signoff clean

install: system $(BIN)/hodac

# pydsm compiles a C extension against cblas
system:
	@dpkg -s libopenblas-dev >/dev/null 2>&1 || { \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq libopenblas-dev; }

$(BIN)/hodac: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

optimise: install
	$(BIN)/hodac optimise $(CASE) --step 1

test: install
	$(BIN)/python -m pytest -rxX

signoff:
	signoff run signoff/integrator1.toml

clean:
	rm -rf build
