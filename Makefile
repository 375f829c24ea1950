PYTHON := .venv/bin/python
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test liberty liberty-samples signoff release samples

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

run: .venv/ready
	$(PYTHON) -m cellvtscale run

test: .venv/ready
	$(PYTHON) -m pytest -q

# Every cell library of both libraries at every corner, in one pool of ngspice slots. The sky130 hd cells are
# extracted afresh by signoff, and the asap7 cells simulate the kit's netlists.
liberty: .venv/ready
	$(PYTHON) -m cellvtscale liberty --library sky130hd --library asap7 --extract

# The committed samples, copied from the libraries that `make liberty` has just built.
LIBERTY_SAMPLES := tt_025C_1v80/sky130_fd_sc_hd__clkbuf_8 tt_025C_1v50/sky130_fd_sc_hd__clkbuf_8 \
	tt_025C_0v70/XNOR2x1_ASAP7_75t_R tt_025C_0v65/XNOR2x1_ASAP7_75t_R
liberty-samples:
	for sample in $(LIBERTY_SAMPLES); do \
	  mkdir -p lib/$$(dirname $$sample); \
	  cp build/lib/$$sample.lib lib/$$sample.lib || exit 1; \
	done

signoff: .venv/ready
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done

# A release is cut only from an empty pending list.
release: .venv/ready
	$(PYTHON) -m cellvtscale pending
	test -z "$$(grep -v '^\s*\(#\|$$\)' signoff/pending)" || { echo "release: signoff/pending still holds rows"; exit 1; }
	$(PYTHON) -m pytest -q
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration --release || exit 1; done

# The look-up tables of the published flavours only, at each kit's sign-off processes.
SAMPLES := sky130:tt asap7:tt asap7:ff asap7:ss ihp-sg13g2:tt
samples: .venv/ready
	for pair in $(SAMPLES); do \
	  kit=$${pair%%:*}; process=$${pair##*:}; \
	  $(PYTHON) -m cellvtscale fit --kit $$kit --process $$process || exit 1; \
	  mkdir -p samples/$$kit/$$process; \
	  for flavour in $$($(PYTHON) -c 'import sys; from cellvtscale import kits, pending; kit, process = sys.argv[1:]; held = pending.unpublished(kit, process); print(*[name for name in kits.kit(kit).flavours if name not in held])' $$kit $$process); do \
	    cp build/$$kit/$$process/fit/$$flavour.csv samples/$$kit/$$process/; \
	  done; \
	done
