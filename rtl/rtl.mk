# Controller build, included by the top Makefile; paths are relative to the
# repository root.
#   make rtl  Icarus image of rtl/roltrim_ctrl.sv for ngspice's d_cosim
#   make syn  Yosys netlist on sky130_fd_sc_hd, its transistor-level SPICE
#             (kit cells by name), cell count and a rough OpenSTA power figure
#             for the background state (Liberty numbers, no wires), and the
#             power bench's copy with a short preset count
PDK_ROOT  ?= /opt/pdk
CTRL_SRC   = rtl/roltrim_ctrl.sv
CTRL_OUT   = build/rtl
CTRL_VVP   = $(CTRL_OUT)/roltrim_ctrl.vvp
CTRL_SYN   = $(CTRL_OUT)/roltrim_ctrl_syn.v
CTRL_JSON  = $(CTRL_OUT)/roltrim_ctrl_syn.json
CTRL_CELLS = $(CTRL_OUT)/roltrim_ctrl_cells.spice
CTRL_LIB  ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# Ports in declaration order; benches/ctrl_cosim.inc relies on it (d_cosim
# maps its input vector onto the input ports, its output vector onto the
# output ports, each in declaration order).
CTRL_PORTS = clk rst_n run dec sel_cal cal ready preset charge up_f park_f share_f up_c park_c share_c

# The power bench averages over the background only, so its copy presets for 8 clocks (charging
# for 4) to keep the run short. Every other use takes the RTL's own counts.
CTRL_POWER_OUT    = $(CTRL_OUT)/power
CTRL_POWER_PARAMS = PRESET_CLOCKS=8 CHARGE_CLOCKS=4
CTRL_POWER_JSON   = $(CTRL_POWER_OUT)/roltrim_ctrl_syn.json
CTRL_POWER_CELLS  = $(CTRL_POWER_OUT)/roltrim_ctrl_cells.spice

.PHONY: rtl syn

rtl: $(CTRL_VVP)

syn: $(CTRL_CELLS) $(CTRL_POWER_CELLS)

$(CTRL_VVP): $(CTRL_SRC) rtl/rtl.mk
	@mkdir -p $(CTRL_OUT)
	@ports="$$(sed -n '/^module roltrim_ctrl /,/);/p' $(CTRL_SRC) | sed 's#//.*##' | tr '\n' ' ' \
	  | sed -E 's/^[^(]*\(//; s/\).*//; s/\b(input|output|logic)\b//g; s/[ ,]+/ /g; s/^ //; s/ $$//')"; \
	  test "$$ports" = "$(CTRL_PORTS)" || { echo "roltrim_ctrl ports: '$$ports', expected '$(CTRL_PORTS)'"; exit 1; }
	iverilog -g2012 -s roltrim_ctrl -o $@ $(CTRL_SRC)

$(CTRL_JSON): $(CTRL_SRC) scripts/syn_ctrl.tcl
	@mkdir -p $(CTRL_OUT)
	SYN_LIB=$(CTRL_LIB) SYN_SRC=$(CTRL_SRC) SYN_OUT=$(CTRL_OUT) \
	  yosys -q -l $(CTRL_OUT)/syn.log -c scripts/syn_ctrl.tcl

$(CTRL_SYN): $(CTRL_JSON)

$(CTRL_POWER_JSON): $(CTRL_SRC) scripts/syn_ctrl.tcl rtl/rtl.mk
	@mkdir -p $(CTRL_POWER_OUT)
	SYN_LIB=$(CTRL_LIB) SYN_SRC=$(CTRL_SRC) SYN_OUT=$(CTRL_POWER_OUT) SYN_PARAMS="$(CTRL_POWER_PARAMS)" \
	  yosys -q -l $(CTRL_POWER_OUT)/syn.log -c scripts/syn_ctrl.tcl

$(CTRL_POWER_CELLS): $(CTRL_POWER_JSON) scripts/cells_netlist.py
	python3 scripts/cells_netlist.py $(CTRL_POWER_JSON) $(CTRL_KIT_SPICE) $(CTRL_LIB) $@

$(CTRL_CELLS): $(CTRL_JSON) scripts/cells_netlist.py
	python3 scripts/cells_netlist.py $(CTRL_JSON) $(CTRL_KIT_SPICE) $(CTRL_LIB) $@
	@grep -A3 'Chip area' $(CTRL_OUT)/roltrim_ctrl_stat.txt | head -2
	@if command -v sta >/dev/null; then \
	  printf '%s\n' "read_liberty $(CTRL_LIB)" "read_verilog $(CTRL_SYN)" "link_design roltrim_ctrl" \
	    "create_clock -name clk -period 4 [get_ports clk]" \
	    "set_input_transition 0.05 [all_inputs]" "set_load 0.005 [all_outputs]" \
	    "set_power_activity -input -activity 0.1" \
	    "set_power_activity -pins [get_pins icg_b.g/GCLK] -activity 1.125 -duty 0.28" \
	    "set_power_activity -pins [get_pins icg_s.g/GCLK] -activity 0 -duty 0" \
	    "report_power" > $(CTRL_OUT)/power.tcl; \
	  sta -no_init -exit $(CTRL_OUT)/power.tcl > $(CTRL_OUT)/power.rpt 2>&1; \
	  echo "OpenSTA, 250 MHz, background (gb 9 clocks in 16, gs stopped), Liberty, no wires:"; \
	  grep -B9 '^Total' $(CTRL_OUT)/power.rpt | grep '^Group\|^Total' | head -2; fi
