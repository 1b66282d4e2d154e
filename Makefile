# hodgmcsizer build and tests
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SPEC := specs/rxlpf.toml

.PHONY: rxlpf test crossings clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Tables, prototype, sizing, ladder, bias, schematics, benches, layouts, the checking runs of rxlpf_gm,
# the core AC runs, the common mode at rest, the core and loop runs on the extracted cells into
# doc/reports/rxlpf_extracted.txt, the supply gain predicted from mismatch and the noise budget
rxlpf: $(VENV)/installed
	$(PY) -m hodgmcsizer build $(SPEC)
	$(PY) -m hodgmcsizer op $(SPEC)
	$(PY) -m hodgmcsizer core $(SPEC)
	$(PY) -m hodgmcsizer loops $(SPEC)
	$(PY) -m hodgmcsizer extracted $(SPEC)
	$(PY) -m hodgmcsizer rejection $(SPEC)
	$(PY) -m hodgmcsizer budget $(SPEC)

# Every bench at every corner and crossing, outside CI, into doc/reports/rxlpf_crossings.txt and
# the trim study doc/reports/rxlpf_trim.txt, then the supply path study into
# doc/reports/rxlpf_supply_path.txt
crossings: rxlpf
	$(PY) -m hodgmcsizer crossings $(SPEC)
	$(PY) -m hodgmcsizer supplypath $(SPEC)

# Tests, then the whole sign-off run; the pending list is printed either way
test: rxlpf
	$(PY) -m pytest -ra tests
	status=0; signoff run signoff/rxlpf.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
