# ============================================================================
# Makefile  tests, main job and sign-off
# ============================================================================

CORES ?= $(shell nproc)

.PHONY: test gds rules extracted ctrl modulator sndr-levels plot-tools plots signoff clean

# ---------------------------------------------------------------- tests
test:
	python3 -m pytest -q tests

# ---------------------------------------------------------------- layout
# The drawn core and the own checks of two kit rules on it.
PYTHON_EXE ?= python3

gds:
	$(PYTHON_EXE) layout/int1_core.py

rules: gds
	$(PYTHON_EXE) layout/rules.py build/gds/int1_core.gds

# Magic's netlist of the core with its parallel fingers merged, which the
# whole-circuit benches of dsm.toml simulate
extracted: gds
	signoff extract signoff/int1.toml int1_core
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/int1_core.spice build/extracted/int1_core_merged.spice

# ---------------------------------------------------------------- logic
# dsm_ctrl in the kit's standard cells: a SPICE netlist with a copy of the
# cells' transistor netlists, and an Icarus image of the gate netlist for
# d_cosim, which the whole-circuit decks include
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

ctrl:
	python3 rtl/ctrl_netlist.py build/ctrl/dsm_ctrl.spice
	cp $(STDCELL_SPICE) build/ctrl/sg13g2_stdcell.spice

# ---------------------------------------------------------------- main job
# Whole modulator at the typical corner: every input and speed that the
# rows ask for there, with the run time of the job.
modulator: extracted ctrl
	@start=$$(date +%s); \
	signoff sim signoff/dsm.toml modulator --corner typical -j $(CORES) --out build/modulator; \
	echo "run time = $$(( $$(date +%s) - start )) s"

# ---------------------------------------------------------------- model
# Model SNDR from -80 to 0 dBFS at both speeds at typical, slow_cold and
# fast_hot. The table is kept in doc/ for the datasheet curve.
sndr-levels: extracted plot-tools
	python3 model/sndr_levels.py --out build/sndr_levels --jobs 2; \
	status=$$?; \
	cp build/sndr_levels/levels.csv doc/sndr_levels.csv; \
	python3 model/plot_levels.py --levels doc/sndr_levels.csv --spectra build/sndr_levels --doc doc; \
	exit $$status

# ---------------------------------------------------------------- plots
plot-tools:
	python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib

# Datasheet plots from the outputs of a sign-off run of both configurations
# (build/signoff/dsm and build/signoff/int1), drawn into PLOTS. CI draws them
# into build/plots; PLOTS=doc refreshes the committed ones.
PLOTS  ?= build/plots
RUN    ?= build/signoff

plots: plot-tools
	python3 doc/plots.py $(RUN)/int1 $(RUN)/dsm $(PLOTS)
	python3 model/plot_levels.py --levels doc/sndr_levels.csv --spectra $(RUN)/dsm --doc $(PLOTS)
	$(PYTHON_EXE) layout/view.py $(PLOTS)/int1_core_layout.png

# ---------------------------------------------------------------- sign-off
signoff: extracted ctrl
	signoff run signoff/dsm.toml -j $(CORES)
	signoff run signoff/int1.toml -j $(CORES)

clean:
	rm -rf build
