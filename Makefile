JOBS ?= auto
TCLSH ?= tclsh8.6

.PHONY: audit test unit drift leftout signoff full clean

audit:
	bin/driftaudit characterise -jobs $(JOBS)

test:
	JOBS=$(JOBS) tests/run

unit:
	$(TCLSH) tests/all.tcl

drift:
	signoff run signoff/drift.toml --only reference,arcs

leftout:
	bin/driftaudit leftout check -report build/signoff/drift/report.json

signoff:
	signoff run signoff/driftaudit.toml

clean:
	rm -rf build
