JOBS ?= auto
TCLSH ?= tclsh8.6

.PHONY: setup characterise test unit drift leftout signoff full clean

# The Debian packages are installed only when one is missing (bin/setup holds the list).
setup:
	@bin/setup

characterise: setup
	bin/driftaudit characterise -jobs $(JOBS)

test: setup
	JOBS=$(JOBS) tests/run

unit: setup
	$(TCLSH) tests/all.tcl

drift:
	signoff run signoff/drift.toml --only reference,arcs

leftout: setup
	bin/driftaudit leftout check -report build/signoff/drift/report.json

signoff:
	signoff run signoff/driftaudit.toml

# Every corner, outside CI (bin/full lists its stages).
full: setup
	JOBS=$(JOBS) bin/full

clean:
	rm -rf build
