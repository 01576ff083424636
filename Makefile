# ------------------------------------------------------------------------------
# Makefile : build, views and checks of escrow_latch
# ------------------------------------------------------------------------------

CARGO   ?= cargo
ESCROW  := target/release/escrow
CONFIG  := signoff/escrow_latch.toml
SIGNOFF ?= signoff

.PHONY: all escrow cells views test signoff handcheck pending check clean

all: cells

# ---- build --------------------------------------------------------------------

escrow:
	$(CARGO) build --release --locked

cells: escrow
	$(ESCROW) build --out build

# Committed views are refreshed only here, so that sign-off's rebuilt check
# compares them with a fresh build in CI.
views: cells
	cp build/lef/*.lef lef/

# ---- checks -------------------------------------------------------------------

test:
	$(CARGO) test --release --locked

signoff: cells
	$(SIGNOFF) run $(CONFIG)

handcheck: escrow
	$(ESCROW) handcheck

pending:
	@echo "---- signoff/pending ----"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# Sign-off decides. The pending list and the hand checks are printed either way.
check: test cells
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(ESCROW) handcheck || status=1; \
	exit $$status

clean:
	rm -rf build
