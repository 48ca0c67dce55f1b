# Khomet logic: cosim library, synthesis, logic bench, demo deck and logic power.
# Every path is a variable, so these rules can be merged into the project Makefile.
# All generated files go under $(BUILD_DIR); nothing is written into the source folders.

PYTHON      ?= python3
YOSYS       ?= yosys
NGSPICE     ?= ngspice

PDK_ROOT    ?= /opt/pdk
SG13G2      ?= $(PDK_ROOT)/ihp-sg13g2
STDCELL_DIR ?= $(SG13G2)/libs.ref/sg13g2_stdcell
LIB_TYP     ?= $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SPICEINIT   ?= $(SG13G2)/libs.tech/ngspice/.spiceinit
CELL_MODELS ?= $(STDCELL_DIR)/verilog/sg13g2_stdcell.v $(STDCELL_DIR)/verilog/sg13g2_udp.v
# ngspice's Verilator shim sources, used by vlnggen (see scripts/cosim_shim.py).
NGSPICE_SHIM_SRC ?= /usr/local/share/ngspice/scripts/src

BUILD_DIR   ?= build
RTL_DIR     ?= rtl
RTL_CTRL    := $(RTL_DIR)/khomet_clock_gate.sv $(RTL_DIR)/khomet_ctrl.sv
COSIM_TOP   := $(RTL_DIR)/khomet_cosim.v

COSIM_DIR   := $(BUILD_DIR)/cosim
COSIM_SO    := $(COSIM_DIR)/khomet_cosim.so
SYNTH_DIR   := $(BUILD_DIR)/synth
SYNTH_NET   := $(SYNTH_DIR)/khomet_ctrl.v
DEMO_DIR    := $(BUILD_DIR)/cosim_demo
DEMO_DECK   := benches/cosim_demo.sp
GATESIM_DIR := $(BUILD_DIR)/gatesim
TB_LOGIC    := tests/logic/khomet_ctrl_tb.sv
TB_RESET    := tests/logic/khomet_reset_tb.sv

.PHONY: all cosim synth logic gatesim demo power test clean

all: cosim synth logic

# Verilator model for ngspice's d_cosim. vlnggen runs in $(COSIM_DIR) with a local .spiceinit
# that puts the widened shim first in its sourcepath. vlnggen exits 0 even when the build fails,
# so the rule checks that the library exists.
cosim: $(COSIM_SO)

$(COSIM_SO): $(COSIM_TOP) $(RTL_CTRL) scripts/cosim_shim.py
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	$(PYTHON) scripts/cosim_shim.py $(NGSPICE_SHIM_SRC) $(abspath $(COSIM_DIR))/shim
	printf 'set sourcepath = ( %s $$sourcepath )\n' $(abspath $(COSIM_DIR))/shim \
	  > $(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module khomet_cosim -Wall \
	  $(abspath $(COSIM_TOP)) $(abspath $(RTL_CTRL)) > vlnggen.log 2>&1; \
	  status=$$?; \
	  if [ $$status -ne 0 ] || [ ! -f khomet_cosim.so ]; then \
	    tail -30 vlnggen.log; echo "cosim: vlnggen did not make khomet_cosim.so" >&2; exit 1; \
	  fi
	@echo "cosim: built $(COSIM_SO)"

# Synthesis on the typical 1.2 V library, with the kit's clock-gating cell for the code registers.
synth: $(SYNTH_NET)

$(SYNTH_NET): $(RTL_CTRL) $(MAKEFILE_LIST)
	mkdir -p $(SYNTH_DIR)
	TMPDIR=/tmp $(YOSYS) -l $(SYNTH_DIR)/yosys.log -q -p "\
	  read_liberty -lib $(LIB_TYP); \
	  read_slang -D KHOMET_SG13G2_ICG $(RTL_CTRL) --top khomet_ctrl; \
	  hierarchy -check -top khomet_ctrl; \
	  synth -top khomet_ctrl -flatten; \
	  dfflibmap -liberty $(LIB_TYP); \
	  opt_merge -share_all; \
	  abc -liberty $(LIB_TYP); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  check -assert; \
	  tee -o $(SYNTH_DIR)/stat.txt stat -liberty $(LIB_TYP); \
	  write_verilog -noattr -noexpr $(SYNTH_NET).tmp"
	mv $(SYNTH_NET).tmp $(SYNTH_NET)
	@grep -E "Chip area|cells$$" $(SYNTH_DIR)/stat.txt

# Logic bench: the Verilator bench and the Icarus reset test; prints failures and reset_unknowns.
logic:
	$(PYTHON) benches/logic.py

# The logic bench's two testbenches on the synthesised netlist (zero delay, Icarus); fails unless
# both report zero.
gatesim: $(SYNTH_NET)
	rm -rf $(GATESIM_DIR)
	mkdir -p $(GATESIM_DIR)
	iverilog -g2012 -gno-specify -o $(GATESIM_DIR)/logic_tb.vvp $(SYNTH_NET) $(CELL_MODELS) \
	  $(TB_LOGIC) > $(GATESIM_DIR)/logic_build.log 2>&1 || (cat $(GATESIM_DIR)/logic_build.log; exit 1)
	iverilog -g2012 -gno-specify -o $(GATESIM_DIR)/reset_tb.vvp $(SYNTH_NET) $(CELL_MODELS) \
	  $(TB_RESET) > $(GATESIM_DIR)/reset_build.log 2>&1 || (cat $(GATESIM_DIR)/reset_build.log; exit 1)
	cd $(GATESIM_DIR) && vvp -n logic_tb.vvp > logic_run.log 2>&1 && vvp -n reset_tb.vvp > reset_run.log 2>&1
	@grep -h "_RESULT" $(GATESIM_DIR)/logic_run.log $(GATESIM_DIR)/reset_run.log
	@grep -q "^TB_RESULT failures=0 " $(GATESIM_DIR)/logic_run.log
	@grep -q "^RESET_RESULT unknowns=0 " $(GATESIM_DIR)/reset_run.log

# Demo deck: the cosim library in plain ngspice, in a scratch folder with the kit's .spiceinit.
demo: $(COSIM_SO)
	rm -rf $(DEMO_DIR)
	mkdir -p $(DEMO_DIR)
	cp $(SPICEINIT) $(DEMO_DIR)/.spiceinit
	cp $(DEMO_DECK) $(COSIM_SO) $(DEMO_DIR)/
	cd $(DEMO_DIR) && PDK=ihp-sg13g2 $(NGSPICE) -b $(notdir $(DEMO_DECK)) > demo.log 2>&1; \
	  status=$$?; cat demo.log; \
	  if [ $$status -ne 0 ] || grep -qiE "error|failed" demo.log; then \
	    echo "demo: ngspice failed" >&2; exit 1; \
	  fi

# Logic power from the synthesised netlist, one line at 15.625 MHz; prints logic_uw.
power:
	$(PYTHON) scripts/logic_power.py

test:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf $(BUILD_DIR)
