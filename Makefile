PYTHON ?= python3
CONFIG := signoff/lyspodslice.toml

.PHONY: setup test lane preamp signoff plots model-speed clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	signoff sim $(CONFIG) lane --corner tt

preamp: setup
	signoff sim $(CONFIG) preamp_ac --corner ss_hot

model-speed: setup
	$(PYTHON) benches/model_speed.py

signoff: setup
	signoff run $(CONFIG)

plots: setup
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) benches/plot_eye.py

clean:
	rm -rf build
