PYTHON := .venv/bin/python
# Every configuration under signoff/, or those named on the command line
CONFIGURATIONS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

.PHONY: run test full release liberty liberty-samples samples

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

run: .venv/ready
	$(PYTHON) -m cellvtscale run

test: .venv/ready
	$(PYTHON) -m pytest -q

# Every library of every cell configuration and every fit of every device configuration on one pool of ngspice
# slots, each configuration signed off, with its verdict and the budget items. `make full CONFIGURATIONS="..."`
# runs the named ones alone.
full: .venv/ready
	rm -rf build/ci-times
	status=0; .ci/flow $(CONFIGURATIONS) || status=$$?; .ci/budget; exit $$status

# A release is cut only from an empty pending list.
release: .venv/ready
	$(PYTHON) -m cellvtscale pending
	test -z "$$(grep -v '^\s*\(#\|$$\)' signoff/pending)" || { echo "release: signoff/pending still holds rows"; exit 1; }
	$(PYTHON) -m pytest -q
	rm -rf build/ci-times
	status=0; .ci/flow --release $(CONFIGURATIONS) || status=$$?; .ci/budget; exit $$status

# Every cell library of the full configurations of both libraries, in one pool of ngspice slots. The sky130 hd cells are extracted
# afresh by signoff, and the asap7 cells simulate the kit's netlists.
liberty: .venv/ready
	$(PYTHON) -m cellvtscale liberty --library sky130hd --library sky130hdll --library asap7 --extract

# The committed samples, copied from the libraries that the build has just written.
LIBERTY_SAMPLES := sky130hd/tt_025C_1v80/sky130_fd_sc_hd__clkbuf_8 sky130hd/tt_025C_1v50/sky130_fd_sc_hd__clkbuf_8 \
	sky130hd/ss_100C_1v50/sky130_fd_sc_hd__clkbuf_8 \
	sky130hd/ff_n40C_1v95/sky130_fd_sc_hd__clkbuf_8 sky130hd/ff_n40C_1v85/sky130_fd_sc_hd__clkbuf_8 \
	sky130hdll/tt_025C_1v50/sky130_fd_sc_hdll__clkbuf_8 \
	asap7/tt_025C_0v70/XNOR2x1_ASAP7_75t_R asap7/tt_025C_0v65/XNOR2x1_ASAP7_75t_R
liberty-samples:
	for sample in $(LIBERTY_SAMPLES); do \
	  target=lib/$${sample#*/}; \
	  mkdir -p $$(dirname $$target); \
	  cp build/lib/$$sample.lib $$target.lib || exit 1; \
	done

# The look-up tables of the published base flavours only, at each kit's sign-off processes.
SAMPLES := sky130:tt sky130:ff sky130:ss asap7:tt asap7:ff asap7:ss ihp-sg13g2:tt ihp-sg13g2:ff ihp-sg13g2:ss
samples: .venv/ready
	for pair in $(SAMPLES); do \
	  kit=$${pair%%:*}; process=$${pair##*:}; \
	  flavours=$$($(PYTHON) -c 'import sys; from cellvtscale import kits, pending; kit, process = sys.argv[1:]; held = pending.unpublished(kit, process); print(*[name for name in kits.kit(kit).sampled(process) if name not in held])' $$kit $$process); \
	  $(PYTHON) -m cellvtscale fit --kit $$kit --process $$process $$(printf -- ' --flavour %s' $$flavours) || exit 1; \
	  mkdir -p samples/$$kit/$$process; \
	  for flavour in $$flavours; do \
	    cp build/$$kit/$$process/fit/$$flavour.csv samples/$$kit/$$process/; \
	  done; \
	done
