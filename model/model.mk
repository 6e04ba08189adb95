# MODEL TESTER
MODEL_SOURCES := model/sar_trim.sv rtl/sar_therm.sv rtl/sar_ctrl.sv model/stoat_sar_model.sv model/sar_tester.sv
MODEL_TESTER := build/model/sar_tester

.PHONY: model

model: $(MODEL_TESTER)

$(MODEL_TESTER): $(MODEL_SOURCES) model/model.mk
	@rm -rf build/model
	@echo "verilator: $@"
	@verilator --binary --timing -O2 --timescale 1ns/1ps --top-module sar_tester \
		--Mdir build/model -o sar_tester $(MODEL_SOURCES) > build/model.log 2>&1 || (cat build/model.log; exit 1)
	@test -x $@ || { echo "verilator built no $@ (log: build/model.log)" >&2; exit 1; }
