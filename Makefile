PYTHON ?= python3
CONFIG := signoff/lyspodslice.toml

.PHONY: setup test lane preamp params signoff plots model-speed budget clean lint rtl-test reset flow layout-plot

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	signoff sim $(CONFIG) lane --corner tt

preamp: setup
	signoff sim $(CONFIG) preamp_ac --corner ss_hot

params: setup
	$(PYTHON) -m lyspod.characterise --all-corners model/params

model-speed: setup
	$(PYTHON) benches/model_speed.py

budget: setup
	$(PYTHON) -m budget --plot doc/plots/pipeak_budget.png

signoff: setup
	signoff run $(CONFIG)

LANES := build/signoff/lyspodslice/spec/lane

# The eye plots read the lane runs of the last `make signoff`.
plots: setup
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) benches/plot_eye.py --run $(LANES)/tt --run $(LANES)/ss_hot --run $(LANES)/ss_cold \
		--run $(LANES)/ff_cold --out doc/plots/eyes_corners.png
	$(PYTHON) benches/plot_eye.py --run $(LANES)/ss_hot_wirescale_2.0 --run $(LANES)/ss_cold_wirescale_2.0 \
		--out doc/plots/eyes_wire2x.png
	$(PYTHON) benches/plot_training.py
	$(PYTHON) benches/plot_margin.py

# LOGIC LAYOUT
# The stock OpenROAD flow on lyspod_top with its figures (flow/README.md), as the sign-off's bench flow runs it.
flow: setup
	$(PYTHON) flow/run.py --work build/flow --cores 4

layout-plot:
	$(PYTHON_EXE) flow/plot_layout.py --work build/flow --out doc/plots/logic_layout.png

# LOGIC
RTL := $(sort $(wildcard rtl/*.sv))
SIM := build/rtl
LOGIC_CASES := nominal defaults stuck clipped rzq_open late_strobe idle_write idle_in_zq idle_in_offset idle_in_gate \
	idle_in_read idle_with_request request_asleep
export TMPDIR := /tmp

lint:
	verilator --lint-only -Wall --top-module lyspod_top $(RTL)

$(SIM):
	mkdir -p $@

$(SIM)/%.vvp: tb/%.sv $(RTL) tb/lyspod_standin.sv | $(SIM)
	iverilog -g2012 -s $* -o $@ $< tb/lyspod_standin.sv $(RTL)

rtl-test: $(SIM)/tb_lyspod_deser.vvp $(SIM)/tb_lyspod_zq.vvp $(SIM)/tb_lyspod_logic.vvp $(SIM)/tb_lyspod_vref_select.vvp
	vvp -n $(SIM)/tb_lyspod_vref_select.vvp > $(SIM)/vref_select.log; grep -q '^result = pass' $(SIM)/vref_select.log
	vvp -n $(SIM)/tb_lyspod_deser.vvp > $(SIM)/deser.log; grep -q '^result = pass' $(SIM)/deser.log
	vvp -n $(SIM)/tb_lyspod_zq.vvp > $(SIM)/zq.log; grep -q '^result = pass' $(SIM)/zq.log
	for name in $(LOGIC_CASES); do \
		vvp -n $(SIM)/tb_lyspod_logic.vvp +case=$$name > $(SIM)/logic_$$name.log; \
		grep -q '^result = pass' $(SIM)/logic_$$name.log || { echo "logic case $$name failed"; exit 1; }; \
	done
	grep -h '^result\|^case\|^runs\|^bursts' $(SIM)/*.log

reset:
	signoff sim $(CONFIG) reset --corner tt

clean:
	rm -rf build
