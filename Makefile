# Lamtic MDLL targets
VENV     = build/venv
# put the project's Python first, for the recipes and for the benches that signoff starts
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PY      ?= python3
CORNER  ?= tt
TEMP    ?=
SIGNOFF ?= signoff
CFG      = signoff/mdll.toml
temp_arg = $(if $(TEMP),--temp $(TEMP))

.PHONY: setup loop line line-mc duty jitter logic model caltrial review unit wire2 test signoff lock clean

# numpy, scipy, matplotlib and klayout (the flow's layout picture) in a virtual environment under build/
setup:
	test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy scipy matplotlib klayout

# main job: the whole transistor loop at tt from reset, with its lock-transient plot
loop: setup
	$(PY) benches/loop.py --corner $(CORNER) $(temp_arg) --out build/loop_$(CORNER)
	mkdir -p doc/plots && cp build/loop_$(CORNER)/loop_$(CORNER)_*.png doc/plots/

# tuning curves at one corner and temperature (e.g. make line CORNER=ss TEMP=125)
line: setup
	$(PY) benches/line.py --corner $(CORNER) $(temp_arg) --out build/line_$(CORNER)$(TEMP)
	mkdir -p doc/plots && cp build/line_$(CORNER)$(TEMP)/line_*.png doc/plots/

# the line bench over mismatch seeds 1 to 20 at one corner and temperature, on three
# processes: the share rule's codes or every code (e.g. make line-mc CORNER=ff TEMP=-40
# CODES=all); it takes the nominal table of make line at the same corner when there
# is one, else runs it first; CODES=ends is the end codes and carries only, the form
# meant for sign-off once it fits the CI time
CODES   ?= selected
JOBS    ?= 3
nominal  = build/line_$(CORNER)$(TEMP)/line_table.csv
line-mc: setup
	$(PY) benches/line.py --part mismatch --codes $(CODES) --corner $(CORNER) $(temp_arg) --jobs $(JOBS) \
		$(if $(wildcard $(nominal)),--nominal $(nominal)) --out build/line_mc_$(CORNER)$(TEMP)_$(CODES)

# duty at ck_out over 20 mismatch seeds at one corner (e.g. make duty CORNER=ss)
duty: setup
	$(PY) benches/duty.py --corner $(CORNER) --out build/duty

# random-jitter estimate at one corner (e.g. make jitter CORNER=ss); the tt plot goes to doc/plots/
jitter: setup
	$(PY) benches/jitter.py --corner $(CORNER) --out build/jitter
	$(if $(filter tt,$(CORNER)),mkdir -p doc/plots && cp build/jitter_tt/jitter_tt.png doc/plots/)

# the model bench at one corner (all three supplies)
model: setup
	$(SIGNOFF) sim $(CFG) model --corner $(CORNER)

# every transistor bench with the wire load doubled (the datasheet's margins), at one
# corner or at all (make wire2 CORNER=all JOBS=7); signoff leaves its table of figures
# under build/wire2_<corner>/
wire2: setup
	$(SIGNOFF) sim $(CFG) loop line model duty jitter -j $(JOBS) $(if $(filter all,$(CORNER)),,--corner $(CORNER)) \
		--at cwire=0.30e-15 --out build/wire2_$(CORNER)

# the window trial at vh and k = 0 with a 300 MHz reference on the transistor core, at one
# corner and temperature (e.g. make caltrial CORNER=ss TEMP=-40)
caltrial: setup
	$(PY) benches/caltrial.py --corner $(CORNER) $(temp_arg) --out build/caltrial_$(CORNER)$(TEMP)

# the logic's testbench around the model (Icarus)
logic:
	$(PY) tb/run.py --out build/logic

# the review's short decks at tt (DR-1, DR-2, DR-3, DR-6), without sign-off
review: setup
	$(PY) tests/run.py --review-only

# one unit deck at one corner (e.g. make unit DECK=tfix CORNER=ss)
UNITDIR ?= build/unit/$(DECK)_$(CORNER)$(TEMP)
unit:
	@test -n "$(DECK)" || { echo "make unit: give DECK=name (benches/unit/name.sp)"; exit 1; }
	@test -f benches/unit/$(DECK).sp || { echo "make unit: benches/unit/$(DECK).sp is missing"; exit 1; }
	@echo "unit: benches/unit/$(DECK).sp at $(CORNER)"
	$(PY) scripts/spice.py benches/unit/$(DECK).sp --corner $(CORNER) $(temp_arg) --dir $(UNITDIR)

# the logic from RTL to routed GDS on asap7 (OpenROAD-flow-scripts), timed at the slow and
# fast corners; layout picture in doc/plots/
.PHONY: flow
flow:
	$(PY) flow/run.py --out build/flow
	mkdir -p doc/plots && cp build/flow/flow_layout.png doc/plots/

lock:
	$(SIGNOFF) lock

signoff: setup
	$(SIGNOFF) run $(CFG)

test: setup
	$(PY) tests/run.py

clean:
	rm -rf build spec

# power by block of the locked core at 4 GHz, for the datasheet (not a sign-off bench)
.PHONY: power area
power: setup
	$(PY) benches/power.py --corner $(CORNER) --out build/power_$(CORNER)

# the analog core's area estimate, with the loop filter's MOS capacitor density at tt
area: setup
	$(PY) scripts/area.py --out build/power_area
