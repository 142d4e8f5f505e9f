PYTHON ?= python3
CONFIG = signoff/giar.toml

.PHONY: all cosim unit rtl-test test signoff sim sweep clean

all: cosim

cosim:
	$(MAKE) -C rtl

unit:
	$(PYTHON) -m pytest -q giar/tests

rtl-test:
	$(MAKE) -C rtl test

# what CI runs; the pending list is printed whatever the verdict
test: cosim unit rtl-test
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# one transistor run of the convert bench at tt
sim: cosim
	signoff sim $(CONFIG) convert --corner tt

# dense residue sweep of the loop model at every corner
sweep:
	$(PYTHON) -m giar.sweep

clean:
	rm -rf build
