# RTL lint, synthesis and compile checks
RTL_TOP     := tautap_logic
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD   := build/rtl
IVERILOG    ?= iverilog
VERILATOR   ?= verilator
YOSYS       ?= yosys

.PHONY: lint lint-verilator lint-yosys lint-icarus

lint: lint-verilator lint-yosys lint-icarus
	@echo "rtl: lint, synthesis and compile checks passed"

# Lint with every warning enabled, failing on any that the source does not waive
lint-verilator:
	@mkdir -p $(RTL_BUILD)
	@echo "rtl: verilator lint of $(words $(RTL_SOURCES)) files"
	@$(VERILATOR) --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES) \
		> $(RTL_BUILD)/verilator.log 2>&1; status=$$?; \
	if [ $$status -ne 0 ] || grep -qE '%(Warning|Error)' $(RTL_BUILD)/verilator.log; then \
		cat $(RTL_BUILD)/verilator.log; echo "rtl: verilator lint FAILED"; exit 1; fi
	@echo "rtl: verilator lint clean"

# Synthesise the top and fail on any warning or failed check. ABC's note that a network is
# combinational is not a Yosys warning and is left out.
YOSYS_COMPLAINT := ^Warning:|^ERROR:|: warning:|: error:|[1-9][0-9]* (errors|warnings)
lint-yosys:
	@mkdir -p $(RTL_BUILD)
	@echo "rtl: yosys synthesis of $(RTL_TOP)"
	@$(YOSYS) -q -l $(RTL_BUILD)/yosys.log \
		-p "read_slang $(RTL_SOURCES) --top $(RTL_TOP); hierarchy -check -top $(RTL_TOP); proc; check -assert; synth -top $(RTL_TOP); check -assert; tee -o $(RTL_BUILD)/yosys_stat.txt stat" \
		> /dev/null 2>&1; status=$$?; \
	if [ $$status -ne 0 ] || grep -qE '$(YOSYS_COMPLAINT)' $(RTL_BUILD)/yosys.log; then \
		grep -E '$(YOSYS_COMPLAINT)' $(RTL_BUILD)/yosys.log; echo "rtl: yosys synthesis FAILED"; exit 1; fi
	@grep -E 'Number of cells|cells$$' $(RTL_BUILD)/yosys_stat.txt | tail -1 | sed 's/^ */rtl: /'
	@echo "rtl: yosys synthesis clean"

# Compile in Icarus as the benches do, failing on any message
lint-icarus:
	@mkdir -p $(RTL_BUILD)
	@echo "rtl: icarus compile"
	@$(IVERILOG) -g2012 -Wall -s $(RTL_TOP) -o $(RTL_BUILD)/$(RTL_TOP).vvp $(RTL_SOURCES) \
		> $(RTL_BUILD)/icarus.log 2>&1; status=$$?; \
	if [ $$status -ne 0 ] || [ -s $(RTL_BUILD)/icarus.log ]; then \
		cat $(RTL_BUILD)/icarus.log; echo "rtl: icarus compile FAILED"; exit 1; fi
	@echo "rtl: icarus compile clean"
