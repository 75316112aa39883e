# logic: dll_ctrl RTL, its testbenches and the d_cosim library
# Works included from the top Makefile or as `make -f rtl/Makefile.inc TARGET` from the repository root.

LOGIC_RTL   := $(sort $(wildcard rtl/*.sv))
LOGIC_BUILD ?= build/logic
LOGIC_COSIM ?= build/logic/cosim
PYTHON      ?= python3

.PHONY: logic-test logic-bench logic-lint logic-synth logic-reset logic-cosim cosim-smoke

logic-test:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests/test_logic.py

logic-bench:
	PYTHONPATH=. $(PYTHON) tb/logic_bench.py

logic-lint:
	verilator --lint-only -Wall --top-module dll_ctrl $(LOGIC_RTL)

logic-synth:
	mkdir -p $(LOGIC_BUILD)
	yosys -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_RTL); synth -top dll_ctrl; stat"

logic-reset:
	PYTHONPATH=. $(PYTHON) tb/logic_bench.py --reset

logic-cosim: $(LOGIC_COSIM)/dll_ctrl_cosim.so

$(LOGIC_COSIM)/dll_ctrl_cosim.so: $(LOGIC_RTL) tb/dll_ctrl_cosim.sv tb/build_cosim.sh
	sh tb/build_cosim.sh $(LOGIC_COSIM) dll_ctrl_cosim tb/dll_ctrl_cosim.sv $(LOGIC_RTL)

cosim-smoke: $(LOGIC_COSIM)/dll_ctrl_cosim.so
	cd $(LOGIC_COSIM) && ngspice -b $(CURDIR)/tb/cosim_smoke.cir
