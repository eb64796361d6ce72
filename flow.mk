.PHONY: flow

# the flow bench outside sign-off, with its run folder in build/flow
flow: all
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) benches/flow.py
