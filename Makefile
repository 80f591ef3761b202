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

# The run of every corner is not built yet, so the target fails and prints its pending row.
full:
	@test -r signoff/pending || { echo "make full: the full run is not built, and signoff/pending cannot be read" >&2; exit 1; }
	@awk '$$1 == "own:corners:full" { sub(/^[^ \t]+[ \t]+/, ""); print "make full: the full run stands on signoff/pending as own:corners:full, " $$0; found = 1 } \
		END { if (!found) print "make full: the full run is not built, and signoff/pending has no row own:corners:full"; exit 1 }' signoff/pending >&2

clean:
	rm -rf build
