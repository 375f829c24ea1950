PYTHON := .venv/bin/python
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test signoff release samples

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

run: .venv/ready
	$(PYTHON) -m cellvtscale run

test: .venv/ready
	$(PYTHON) -m pytest -q

signoff: .venv/ready
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done

# A release is cut only from an empty pending list.
release: .venv/ready
	$(PYTHON) -m cellvtscale pending
	test -z "$$(grep -v '^\s*\(#\|$$\)' signoff/pending)" || { echo "release: signoff/pending still holds rows"; exit 1; }
	$(PYTHON) -m pytest -q
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration --release || exit 1; done

# The look-up tables of the published flavours only.
samples: .venv/ready
	$(PYTHON) -m cellvtscale fit --kit sky130 --process tt
	mkdir -p samples/sky130/tt
	for flavour in $$($(PYTHON) -c 'from cellvtscale import kits, pending; held = pending.unpublished("sky130", "tt"); print(*[name for name in kits.kit("sky130").flavours if name not in held])'); do \
	  cp build/sky130/tt/fit/$$flavour.csv samples/sky130/tt/; \
	done
