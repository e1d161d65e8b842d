# ============================================================================
# Makefile  BLURO simulation, sign-off and tests
# ============================================================================

SIGNOFF := signoff
CONFIG  := signoff/bluro.toml

.PHONY: run test signoff own-tests pending startup-reltol clean

# ----------------------------------------------------------------------------
# Whole macro at typical: frequency at codes 4 and 59, supply current
# ----------------------------------------------------------------------------
run:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt
	$(SIGNOFF) sim $(CONFIG) current --corner tt

# ----------------------------------------------------------------------------
# CI: the whole sign-off, the pending list, then the own tests
# ----------------------------------------------------------------------------
test:
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "---- signoff/pending"; cat signoff/pending; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

own-tests:
	tclsh tests/all.tcl

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Longer runs, recorded under runs/
# ----------------------------------------------------------------------------
startup-reltol:
	tclsh bench/reltol.tcl
