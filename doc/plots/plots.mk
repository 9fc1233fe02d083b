# Datasheet plots and table from the output of a signoff run; included by the top Makefile

SIGNOFF_OUT ?= build/signoff
LINK_RUNS ?= $(SIGNOFF_OUT)/naktu
TABLE_RUNS ?= $(SIGNOFF_OUT)/naktu $(wildcard $(SIGNOFF_OUT)/naktu_core)
PYTHON ?= python3

.PHONY: plots

# RUN names the run in every title and in the table's header, as in
# make plots RUN="clean-clone run of revision abc1234"
plots:
	@test -n "$(RUN)" || { echo "plots: RUN must name the run that made $(SIGNOFF_OUT)"; exit 1; }
	$(MAKE) --no-print-directory layout-picture
	$(PYTHON) doc/plots/link_edges.py --run "$(RUN)" --png doc/link_edges.png $(LINK_RUNS)
	$(PYTHON) doc/plots/wake.py --run "$(RUN)" --png doc/wake.png $(LINK_RUNS)
	$(PYTHON) doc/plots/model_curves.py --run "$(RUN)" $(LINK_RUNS)
	$(PYTHON) doc/plots/datasheet_table.py --run "$(RUN)" --rst doc/datasheet_table.rst $(TABLE_RUNS)
