# Alnyx benches and tests

PYTHON ?= python3
CONFIG := signoff/alnyx.toml
SIM := build/signoff/alnyx.sim
CELLS := cml_rx ring bbpd charge_pump div8 clkbuf

.PHONY: test unit logic signoff model lockrange loop loop-corners loop-behavioural ring power sampler hold $(addprefix tb-,$(CELLS))

# Run the unit tests, build the logic, then the whole sign-off
test: unit logic signoff

logic:
	$(MAKE) -C logic

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Close the whole-transistor loop at tt as CI does, with the bench's progress, and draw its lock transient
LOOP_RUN := $(SIM).loop/spec/loop/tt
loop:
	@rm -f $(LOOP_RUN)/command.log
	@signoff sim $(CONFIG) loop --corner tt & bench=$$!; \
	while [ ! -f $(LOOP_RUN)/command.log ] && kill -0 $$bench 2>/dev/null; do sleep 1; done; \
	tail --pid=$$bench -n +1 -f $(LOOP_RUN)/command.log 2>/dev/null; wait $$bench; status=$$?; \
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/loop.txt doc/lock_transient.png \
		--title "Closed loop, schematic, tt, 1.6 GHz" || status=1; exit $$status

# Close the whole-transistor loop at every corner, outside CI (about 30 to 60 minutes of CPU each)
loop-corners:
	status=0; for corner in tt ss ff; do ALNYX_WHOLE_LOOP=1 signoff sim $(CONFIG) loop --corner $$corner --out build/signoff/whole_loop_$$corner || status=1; done; exit $$status

loop-behavioural:
	$(PYTHON) benches/loop.py loop --cells $(filter-out %/ring_fitted.spice,$(wildcard circuits/behavioural/*.spice)) --folder build/behavioural
	$(PYTHON) benches/plot_lock.py build/behavioural/loop.txt build/behavioural/lock_transient.png --title "Closed loop, behavioural blocks"

ring:
	signoff sim $(CONFIG) ring --corner tt
	$(PYTHON) benches/plot_tuning.py $(SIM).ring/spec/ring/tt/tuning.csv build/tuning_tt.png --title "Ring tuning, schematic, tt"

power:
	signoff sim $(CONFIG) power --corner tt

sampler:
	signoff sim $(CONFIG) sampler --corner tt

hold:
	signoff sim $(CONFIG) hold --corner ss

model:
	signoff sim $(CONFIG) model --corner tt

lockrange:
	signoff sim $(CONFIG) lockrange --corner ss

$(addprefix tb-,$(CELLS)): tb-%:
	signoff sim $(CONFIG) tb_$* --corner tt
