# gm/ID tables

PYTHON ?= python3
GMID_OUT ?= build/gmid

.PHONY: gmid
gmid:
	$(PYTHON) tools/gmid.py --out $(GMID_OUT)
