# Sizing tables from ngspice sweeps; included by the top Makefile

SIZING_OUT ?= build/sizing
SIZING_COMMON := sizing/ngspice_run.py

.PHONY: sizing
sizing: $(SIZING_OUT)/npn13g2_tt.csv $(SIZING_OUT)/hv_nmos_tt.csv $(SIZING_OUT)/lv_inverter_slow.csv

$(SIZING_OUT)/npn13g2_tt.csv: sizing/npn_table.py $(SIZING_COMMON)
	python3 sizing/npn_table.py --corner tt --corner slow --corner fast --out $(SIZING_OUT)

$(SIZING_OUT)/hv_nmos_tt.csv: sizing/mos_table.py $(SIZING_COMMON)
	python3 sizing/mos_table.py --corner tt --out $(SIZING_OUT)

$(SIZING_OUT)/lv_inverter_slow.csv: sizing/lv_delay.py $(SIZING_COMMON)
	python3 sizing/lv_delay.py --corner slow --out $(SIZING_OUT)
