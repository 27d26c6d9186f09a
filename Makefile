# ============================================================================
# Makefile  tests, main job and sign-off
# ============================================================================

CORES ?= $(shell nproc)

.PHONY: test modulator signoff clean

# ---------------------------------------------------------------- tests
test:
	python3 -m pytest -q tests

# ---------------------------------------------------------------- main job
# Whole modulator at the typical corner: every input and speed that the
# rows ask for there, with the run time of the job.
modulator:
	@start=$$(date +%s); \
	signoff sim signoff/dsm.toml modulator --corner typical -j $(CORES) --out build/modulator; \
	echo "run time = $$(( $$(date +%s) - start )) s"

# ---------------------------------------------------------------- sign-off
signoff:
	signoff run signoff/dsm.toml -j $(CORES)

clean:
	rm -rf build
