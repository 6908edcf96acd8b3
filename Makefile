# Alnyx benches and tests

PYTHON ?= python3
CONFIG := signoff/alnyx.toml
SIM := build/signoff/alnyx.sim
CELLS := cml_rx ring bbpd ipd charge_pump div8 clkbuf
INCLUDES := $(CELLS) repbuf

.PHONY: test unit logic signoff model lockrange loop loop-corners ring power sampler sampler-grid hold startup startup-grid $(addprefix tb-,$(CELLS))

# Run the unit tests, build the logic, then the whole sign-off
test: unit logic signoff

logic:
	$(MAKE) -C logic

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Run the loop bench at tt as CI does, with its progress, and draw the settling run's lock transient
LOOP_RUN := $(SIM).loop/spec/loop/tt
loop:
	@rm -f $(LOOP_RUN)/command.log
	@signoff sim $(CONFIG) loop --corner tt & bench=$$!; \
	while [ ! -f $(LOOP_RUN)/command.log ] && kill -0 $$bench 2>/dev/null; do sleep 1; done; \
	tail --pid=$$bench -n +1 -f $(LOOP_RUN)/command.log 2>/dev/null; wait $$bench; status=$$?; \
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/settling.txt build/lock_transient_settling.png \
		--title "Settling run, tt, 1.6 GHz: fitted ring, transistor receiver, detector and pump" \
		|| status=1; exit $$status

# Close the whole-transistor loop at every corner, outside CI (about 30 to 60 minutes of CPU each)
loop-corners:
	status=0; for corner in tt ss ff; do ALNYX_WHOLE_LOOP=1 signoff sim $(CONFIG) loop --corner $$corner --out build/signoff/whole_loop_$$corner || status=1; done; \
	$(PYTHON) benches/plot_lock.py build/signoff/whole_loop_tt/spec/loop/tt/loop.txt doc/lock_transient.png \
		--title "Whole-transistor loop, tt, 1.6 GHz, schematic" || status=1; exit $$status

ring:
	signoff sim $(CONFIG) ring --corner tt
	$(PYTHON) benches/plot_tuning.py $(SIM).ring/spec/ring/tt/tuning.csv build/tuning_tt.png --title "Ring tuning, schematic, tt"

power:
	signoff sim $(CONFIG) power --corner tt

sampler:
	signoff sim $(CONFIG) sampler --corner tt

# Drift of the centred detector at -40, 27 and 125 C at every corner, outside CI
sampler-grid:
	status=0; for corner in tt ss ff; do ALNYX_SAMPLER_TEMPERATURES=-40,27,125 signoff sim $(CONFIG) sampler --corner $$corner --out build/signoff/sampler_grid_$$corner || status=1; done; exit $$status

hold:
	signoff sim $(CONFIG) hold --corner ss

startup:
	signoff sim $(CONFIG) startup --corner tt

# Power up from both ramps at every corner and its other temperature extreme, outside CI
startup-grid:
	status=0; for corner in tt ss ff; do ALNYX_STARTUP_GRID=1 signoff sim $(CONFIG) startup --corner $$corner --out build/signoff/startup_grid_$$corner || status=1; done; exit $$status

model:
	signoff sim $(CONFIG) model --corner tt

lockrange:
	signoff sim $(CONFIG) lockrange --corner ss

# Run a block testbench at tt outside sign-off, with the kit's models and every cell's schematic
PDK_ROOT ?= /opt/pdk
$(addprefix tb-,$(CELLS)): tb-%:
	@mkdir -p build/tb
	{ head -n 1 benches/tb_$*.sp; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  echo ".param vdd=1.8"; echo ".temp 27"; \
	  for cell in $(INCLUDES); do echo ".include $(CURDIR)/circuits/$$cell.spice"; done; \
	  tail -n +2 benches/tb_$*.sp; } > build/tb/tb_$*.sp
	cd build/tb && ngspice -b tb_$*.sp
