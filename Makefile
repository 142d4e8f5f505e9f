PYTHON ?= python3
CONFIG = signoff/giar.toml

.PHONY: all cosim unit rtl-test test signoff sim sweep converter clean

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

# the converter bench at one corner (22 transistor conversions in three chains, about 1.5 hours)
CORNER ?= tt
converter: cosim
	signoff sim benches/converter.toml converter --corner $(CORNER) --out build/signoff/converter_$(CORNER)

# dense residue sweep of the loop model at every corner
sweep:
	$(PYTHON) -m giar.sweep

clean:
	rm -rf build
