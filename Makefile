# PUDIX: benches, plots and tests. Every bench runs through signoff, which supplies the corner.
PYTHON ?= python3
CONFIG := signoff/pudix.toml
CORNER ?= tt
WIRES ?= nominal
RUNS := build/signoff/pudix-$(WIRES)
PLOTS ?= build/plots

# Both wire variants run side by side on one pool of cores. Each may start a bench on every core, because
# they plant different faults, so the two do not weigh the same. signoff shares a run's jobs among its faults.
JOBS := $(shell nproc)

# The release bars hold from the commit whose open-items list is empty, and the choice reads that list alone.
# A line that is neither blank nor a comment is an open item.
PENDING ?= signoff/pending
ifeq ($(wildcard $(PENDING)),)
$(error $(PENDING) is missing)
endif
RELEASE := $(if $(shell grep -v -e '^[[:space:]]*\#' -e '^[[:space:]]*$$' $(PENDING)),,--release)

.PHONY: setup test unit reference-deck crowding signoff signoff-nominal signoff-double wire-margins bench-times datasheet pending ring pfd mismatch model loop step logic blocks filter generator cases plots \
        tuning-plot lock-plot phase-noise-plot reference-sweep count-sweep supply-sweep recovery flow ctrl-layout contributions check-args \
        gate-capacitance pin-table temperature-sweep

# CORNER and WIRES are checked before signoff starts, because signoff empties a bench's run folder before it
# reads the corner. CORNER may list several corners (tt,ss). The corners are those of the configuration and
# of every file that it includes, and a wire variant is a file in ip/wires.
WIRE_FOLDER := ip/wires

define ARGUMENT_CHECK
import glob, string, sys, tomllib
from pathlib import Path

config, asked, wires, folder = sys.argv[1:]
variants = sorted(Path(path).stem for path in glob.glob(f"{folder}/*.sp"))
if not variants:
    sys.exit(f"WIRES cannot be checked: {folder} holds no wire file")
if wires not in variants:
    sys.exit(f"WIRES={wires}: there is no {folder}/{wires}.sp. The wire variants are {', '.join(variants)}.")

corners, seen = [], set()

def read(path, values):
    if path in seen:
        return
    seen.add(path)
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"CORNER cannot be checked: {error}")
    values = table.get("vars", {}) | values
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        name = string.Template(name).safe_substitute(values)
        for found in sorted(glob.glob(name)) or [name]:
            read(found, values)
    corners.extend(corner["name"] for corner in table.get("corner", []) if corner["name"] not in corners)

read(config, {"wires": wires})
if not corners:
    sys.exit(f"CORNER cannot be checked: {config} and its includes define no corner")
wrong = [name for name in asked.split(",") if name not in corners]
if wrong:
    sys.exit(f"CORNER={asked}: {config} has no corner {' or '.join(repr(name) for name in wrong)}. "
             f"Its corners are {', '.join(corners)}.")
endef
export ARGUMENT_CHECK

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The open items, then the unit tests beside the whole sign-off with nominal and with doubled wire loads. The
# tests use no file of the sign-off runs, so they run on the cores that the runs leave while they start.
# Each of the three prints when it ends, and make fails if any fails.
test: setup
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory reference-deck
	@$(MAKE) --no-print-directory -j3 --output-sync=target unit signoff-nominal signoff-double

unit:
	$(PYTHON) -m pytest -q tests

# The fixed reference deck, alone on the host before the sign-off runs start, for the bench-time table's
# reference-deck units
REFERENCE_RUN := build/reference-deck

reference-deck:
	signoff sim $(CONFIG) reference_deck --corner tt --out $(REFERENCE_RUN)

# What crowding costs: the reference deck alone, then as many copies at once as the host has cores and twice
# that, each in its own folder, with the mean CPU seconds of a deck at each count
CROWDING := build/crowding

crowding: setup
	@for copies in 1 $(JOBS) $$(( 2 * $(JOBS) )); do \
	  pids=""; for index in $$(seq $$copies); do \
	    signoff sim $(CONFIG) reference_deck --corner tt --out $(CROWDING)-$$copies-$$index > /dev/null 2>&1 & \
	    pids="$$pids $$!"; \
	  done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	  if [ $$status -ne 0 ]; then echo "a reference deck failed: see $(CROWDING)-$$copies-*"; exit 1; fi; \
	  printf '%s at once: ' $$copies; \
	  cat $(CROWDING)-$$copies-*/spec/reference_deck/tt/command.log | sed -n 's/^reference_cpu_s = //p' | \
	    awk -v copies=$$copies '{sum += $$1; n++} END {if (n != copies) exit 1; printf "%.2f CPU seconds a deck\n", sum / n}' \
	    || { echo "a reference deck printed no reference_cpu_s"; exit 1; }; \
	done

signoff: signoff-nominal signoff-double

signoff-nominal signoff-double:
	signoff run $(CONFIG) -D wires=$(@:signoff-%=%) -j $(JOBS) $(RELEASE)

# Margin report from the two runs' folders. Name the runs: make wire-margins RUN="fresh clone at 1234abc"
wire-margins:
	$(PYTHON) -m pudix.wire_margins build/signoff/pudix-nominal build/signoff/pudix-double \
	  --nominal-name "$(RUN), nominal wires" --double-name "$(RUN), -D wires=double"

bench-times:
	@test -n "$(RUN)" || { echo 'Name the runs: make bench-times RUN="..."'; exit 1; }
	$(PYTHON) -m pudix.bench_times build/signoff/pudix-nominal build/signoff/pudix-double --reference $(REFERENCE_RUN) \
	  --name "$(RUN)"

# Figures that doc/datasheet.rst includes, from the two runs' folders: make datasheet RUN="release run at 1234abc"
datasheet:
	@test -n "$(RUN)" || { echo 'Name the runs: make datasheet RUN="..."'; exit 1; }
	$(PYTHON) -m pudix.datasheet build/signoff/pudix-nominal build/signoff/pudix-double \
	  --nominal-name "$(RUN), nominal wires" --double-name "$(RUN), -D wires=double" --output doc/datasheet_figures.rst

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check-args:
	@$(PYTHON) -c "$$ARGUMENT_CHECK" $(CONFIG) '$(CORNER)' '$(WIRES)' $(WIRE_FOLDER)

# One bench at one corner, with the temperatures and supplies of its rows
ring pfd mismatch model loop step blocks filter generator: check-args setup
	signoff sim $(CONFIG) $@ --corner $(CORNER) -D wires=$(WIRES)

logic: setup
	signoff sim $(CONFIG) logic

# The controller's flow, and its routed layout drawn from the run that make flow leaves
FLOW_RUN := build/signoff/pudix-nominal.sim.flow

flow: setup
	signoff sim $(CONFIG) flow

ctrl-layout:
	@mkdir -p $(PLOTS)
	$(PYTHON_EXE) flow/plot_layout.py $$(find $(FLOW_RUN) -name 6_final.gds | head -1) $(PLOTS)/ctrl_layout.png

# Gate capacitance per fin of each device type on the kit's cards at tt, kept in flow/gate_capacitance.json
# for the pin table. signoff supplies the corner through a bench entry written beside the run folder, because
# the deck is no sign-off bench. Name the run: make gate-capacitance RUN="scratch run at 1234abc"
GATE_RUN := build/gate-capacitance

gate-capacitance: setup
	@test -n "$(RUN)" || { echo 'Name the run: make gate-capacitance RUN="..."'; exit 1; }
	@mkdir -p build
	@printf '%s\n' 'include = ["$(CONFIG)"]' '' '[[bench]]' 'name = "gate_capacitance"' \
	  'command = "$(PYTHON) -m pudix.pin_loads measure"' 'minutes = 5' > $(GATE_RUN).toml
	signoff sim $(GATE_RUN).toml gate_capacitance --corner tt --out $(GATE_RUN)
	$(PYTHON) -m pudix.pin_loads keep $(GATE_RUN) --name "$(RUN), tt, the kit's BSIM-CMG cards"

# The datasheet's pin table and the controller's per-pin loads, from the netlists in ip/ and the gate capacitance
pin-table:
	$(PYTHON) -m pudix.pin_loads table

# Block figures that the logic bench reads, regenerated from the block benches. Each file's
# generated_by names its run.
# Each case is POINT:NAME, or POINT:NAME:WIRES for a wire load other than nominal. A POINT names its corner and
# may add a temperature and a supply (ff_temp_125.0_vdd_0.665), as signoff names the run's folder. The loop and step benches
# take their block figures from the cases at tt, ss and ff when the digest fits, so both wire loads are here.
CASES := tt:tt ss:ss ff:ff tt_temp_-40.0:tt_-40c tt_temp_125.0:tt_125c ss_temp_-40.0:ss_-40c ff_temp_125.0:ff_125c \
         ff_temp_125.0_vdd_0.665:ff_125c_665mv ss_temp_125.0_vdd_0.735:ss_125c_735mv \
         tt:tt_double:double ss:ss_double:double ff:ff_double:double

# The points run side by side, each in its own folder, and a point that fails fails the target
cases: setup
	@mkdir -p build; pids=""; for case in $(CASES); do \
	  point=$${case%%:*}; rest=$${case#*:}; name=$${rest%%:*}; wires=nominal; \
	  case $$rest in *:*) wires=$${rest#*:};; esac; corner=$${point%%_*}; \
	  at=""; case $$point in *_temp_*) temp=$${point##*_temp_}; at="--at temp=$${temp%%_vdd_*}";; esac; \
	  case $$point in *_vdd_*) at="$$at --at vdd=$${point##*_vdd_}";; esac; \
	  ( signoff sim $(CONFIG) blocks --corner $$corner $$at -D wires=$$wires --out build/cases-$$name \
	      > build/cases-$$name.log 2>&1 && \
	    cp build/cases-$$name/spec/blocks/$$point/blocks.json tests/cases/blocks_$$name.json ) & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then echo "a blocks point failed: see build/cases-*.log"; fi; exit $$status

# Plots go to build/plots, and PLOTS=doc/plots updates those that the documents include
plots: tuning-plot lock-plot phase-noise-plot

tuning-plot: check-args setup
	signoff sim $(CONFIG) ring --corner tt --at temp=25 --at vdd=0.7 -D wires=$(WIRES)
	@mkdir -p $(PLOTS)
	$(PYTHON) -m pudix.plots.tuning $(RUNS).sim.ring/spec/ring/tt_temp_25.0_vdd_0.7/tuning.csv --output $(PLOTS)/tuning_tt.png

lock-plot: check-args setup
	signoff sim $(CONFIG) step --corner tt -D wires=$(WIRES)
	@mkdir -p $(PLOTS)
	$(PYTHON) -m pudix.plots.lock $(RUNS).sim.step/spec/step $(PLOTS)/lock_tt.png

phase-noise-plot: check-args setup
	signoff sim $(CONFIG) model --corner ss -D wires=$(WIRES)
	@mkdir -p $(PLOTS)
	$(PYTHON) -m pudix.plots.phase_noise $(RUNS).sim.model/spec/model $(PLOTS)/phase_noise_ss.png

# Cold starts over the reference range at every corner, on the model bench's block figures and jitter
# spectra: 250 to 275 MHz in 1 MHz steps, then 5 MHz steps beyond each end until a corner fails. Name the
# runs if you like: make reference-sweep RUN="fresh clone at 1234abc"
SWEEP_RUNS := build/reference-sweep

SWEEP_TABLE = $(if $(filter doc/plots,$(PLOTS:%/=%)),doc/reference_sweep.rst,$(PLOTS)/reference_sweep.rst)

reference-sweep: check-args setup
	@mkdir -p $(PLOTS)
	signoff sim $(CONFIG) model --corner tt,ss,ff -j 3 -D wires=$(WIRES) --out $(SWEEP_RUNS)-model
	$(PYTHON) -m pudix.reference_sweep $(SWEEP_RUNS)-model --output-table $(SWEEP_TABLE) \
	  --output-csv $(SWEEP_RUNS) $(if $(RUN),--name "$(RUN)")
	$(PYTHON) -m pudix.plots.reference_sweep $(SWEEP_RUNS) $(PLOTS)/reference_sweep.png

# Cold starts over 250 to 275 MHz in 1 MHz steps at both ends of the supply range, at every process and at -40,
# 25 and 125 C, each on the block figures that the block bench measures there: 18 block bench points of about
# 4 CPU minutes, two processes each, then 468 cold starts in Icarus. PLOTS=doc/plots writes doc/supply_sweep.rst.
SUPPLY_RUNS := build/supply-sweep
SUPPLY_TABLE = $(if $(filter doc/plots,$(PLOTS:%/=%)),doc/supply_sweep.rst,$(PLOTS)/supply_sweep.rst)

supply-sweep: check-args setup
	@mkdir -p $(PLOTS)
	signoff sim $(CONFIG) blocks --corner tt,ss,ff --at vdd=0.665,0.735 --at temp=-40,25,125 \
	  -j $$(( ($(JOBS) + 1) / 2 )) -D wires=$(WIRES) --out $(SUPPLY_RUNS)-blocks
	$(PYTHON) -m pudix.supply_sweep $(SUPPLY_RUNS)-blocks --output-table $(SUPPLY_TABLE) \
	  --output-csv $(SUPPLY_RUNS) $(if $(RUN),--name "$(RUN)")

# The specification's range again with the vhi gain count forced one count high and one low beside each
# nominal cold start, on the reference sweep's model bench run, which is made first when it is missing
COUNT_RUNS := build/count-sweep
COUNT_TABLE = $(if $(filter doc/plots,$(PLOTS:%/=%)),doc/count_sweep.rst,$(PLOTS)/count_sweep.rst)

count-sweep: check-args setup
	@mkdir -p $(PLOTS)
	@test -d $(SWEEP_RUNS)-model/spec/model || \
	  signoff sim $(CONFIG) model --corner tt,ss,ff -j 3 -D wires=$(WIRES) --out $(SWEEP_RUNS)-model
	$(PYTHON) -m pudix.count_sweep $(SWEEP_RUNS)-model --output-table $(COUNT_TABLE) \
	  --output-csv $(COUNT_RUNS) $(if $(RUN),--name "$(RUN)")

# Reference input, supply and OUT before lock. The detector with other REF inputs and the ring's supply
# pushing run as bench entries written beside their run folders, at the lock states of the reference
# sweep's model bench run, which is made first when it is missing. The loop bench at tt gives the power
# by block and takes about 17 CPU minutes.
.PHONY: integration-figures
INTEGRATION := build/integration
DETECTOR_CELLS := "cmos_to_cml", "cml_latch", "cml_and", "cml_mux", "cml_amp", "cp_drive", "cp", "cp_amp", "bias"
RING_CELLS := "bias", "v2i", "ring", "tspc_div2", "clkbuf"

integration-figures: check-args setup
	@test -f $(SWEEP_RUNS)/reference_sweep.csv || $(MAKE) --no-print-directory reference-sweep
	@printf '%s\n' 'include = ["$(CONFIG)"]' '' '[[bench]]' 'name = "reference_input"' \
	  'command = "$(PYTHON) -m pudix.integration reference-input"' 'cell = [$(DETECTOR_CELLS)]' 'minutes = 30' '' \
	  '[[bench]]' 'name = "supply_push"' 'command = "$(PYTHON) -m pudix.integration supply-push $(SWEEP_RUNS)-model"' \
	  'cell = [$(RING_CELLS)]' 'minutes = 30' > $(INTEGRATION).toml
	signoff sim $(INTEGRATION).toml reference_input --corner tt,ss,ff -j 3 -D wires=$(WIRES) --out $(INTEGRATION)-reference
	signoff sim $(INTEGRATION).toml supply_push --corner tt,ss,ff -j 3 -D wires=$(WIRES) --out $(INTEGRATION)-push
	signoff sim $(CONFIG) loop --corner tt -D wires=$(WIRES) --out $(INTEGRATION)-loop
	$(PYTHON) -m pudix.integration tables --model $(SWEEP_RUNS)-model --reference $(INTEGRATION)-reference \
	  --push $(INTEGRATION)-push --loop $(INTEGRATION)-loop --sweep $(SWEEP_RUNS) --output doc

# The jitter estimate against the free-running ring with seeded noise in the time domain, at the model bench's
# tt lock state: the feed's noise into iring as a PWL and the ring's white noise at its stage nodes, in
# NOISE_RUNS seeded runs of NOISE_STOP side by side (about 16 CPU minutes a microsecond each, so 3 runs of 3.8 us
# take about 65 minutes). The model bench at tt runs first when NOISE_MODEL holds no run of it. It runs as a bench entry
# written beside its run folder, and its table goes to build/noise_check.md.
.PHONY: noise-check
NOISE_CHECK := build/noise-check
NOISE_MODEL ?= $(NOISE_CHECK)-model
NOISE_STOP ?= 3.8e-6
NOISE_RUNS ?= 3
NOISE_SEGMENT ?= 1.25e-6

noise-check: check-args setup
	@test -f $(NOISE_MODEL)/spec/model/tt/results.md || \
	  signoff sim $(CONFIG) model --corner tt -D wires=$(WIRES) --out $(NOISE_MODEL)
	@printf '%s\n' 'include = ["$(CONFIG)"]' '' '[[bench]]' 'name = "noise_check"' \
	  'command = "$(PYTHON) -m pudix.noise_check bench $(NOISE_MODEL) --stop $(NOISE_STOP) --runs $(NOISE_RUNS) --segment $(NOISE_SEGMENT)"' \
	  'cell = [$(RING_CELLS)]' 'minutes = 300' > $(NOISE_CHECK).toml
	signoff sim $(NOISE_CHECK).toml noise_check --corner tt -D wires=$(WIRES) --out $(NOISE_CHECK)
	cp $(NOISE_CHECK)/spec/noise_check/tt/noise_check.md build/noise_check.md
	@cat build/noise_check.md

# Supply tones of 1 and 10 MHz (5 and 2 mV) on every supply and level of the ring bench's deck together, 2 us
# from the operating point at one corner, at the band and vctrl of the ring bench's pushing, against the
# pushing that the bench composes there (about 27 CPU minutes at tt). It runs as a bench entry written beside
# its run folder, and its table goes to build/supply_tone_CORNER.txt.
.PHONY: supply-tone
SUPPLY_TONE := build/supply-tone

supply-tone: check-args setup
	@case "$(CORNER)" in *,*) echo "CORNER=$(CORNER): supply-tone runs at one corner" >&2; exit 1;; esac
	@mkdir -p build
	@printf '%s\n' 'include = ["$(CONFIG)"]' '' '[[bench]]' 'name = "supply_tone"' \
	  'command = "$(PYTHON) -m pudix.bench.supply_tone"' 'cell = [$(RING_CELLS)]' 'minutes = 120' > $(SUPPLY_TONE).toml
	signoff sim $(SUPPLY_TONE).toml supply_tone --corner $(CORNER) -D wires=$(WIRES) --out $(SUPPLY_TONE)-$(CORNER)
	cp $(SUPPLY_TONE)-$(CORNER)/spec/supply_tone/*/supply_tone_table.txt build/supply_tone_$(CORNER).txt
	@cat build/supply_tone_$(CORNER).txt

# The mismatch bench at tt and the loop bench at ss with a 200 ps REF edge (0 to 100%), each in its own folder.
# Both benches read REF's edge from PUDIX_REF_EDGE, and a figure that a run does not print fails the target.
.PHONY: ref-edge-runs
REF_EDGE := 200e-12
REF_EDGE_RUNS := build/ref-edge

ref-edge-runs: check-args setup
	PUDIX_REF_EDGE=$(REF_EDGE) signoff sim $(CONFIG) mismatch --corner tt -D wires=$(WIRES) --out $(REF_EDGE_RUNS)-mismatch
	PUDIX_REF_EDGE=$(REF_EDGE) signoff sim $(CONFIG) loop --corner ss -D wires=$(WIRES) --out $(REF_EDGE_RUNS)-loop
	$(PYTHON) -m pudix.integration figures $(REF_EDGE_RUNS)-mismatch mismatch misalign_3sigma_ps
	$(PYTHON) -m pudix.integration figures $(REF_EDGE_RUNS)-loop loop static_phase_error_ps

# REF's converter alone against REF's edge at tt, ss and ff (about 6 CPU minutes a corner), the loop bench at ss
# with 200 ps REF edges and the same loop started at the converter's offset (about 7 CPU minutes each), and the
# table that the datasheet's reference section includes. The converter bench and the started loop run as bench
# entries written beside their run folders, one ngspice a point, and the converter runs REF_EDGE_JOBS corners
# at once.
.PHONY: ref-edge-converter ref-edge-loop ref-edge-start ref-edge-table
REF_EDGE_TABLE := build/refedge
REF_EDGE_JOBS ?= 3
REF_EDGE_NAME = $(if $(RUN),$(RUN),make ref-edge-table)
CONVERTER_CELLS := "cmos_to_cml", "cml_latch"
WHOLE_CELLS := "cmos_to_cml", "cml_latch", "cml_and", "cml_mux", "cml_amp", "cp_drive", "cp", "cp_amp", \
  "lpf", "v2i", "ring", "tspc_div2", "bias", "clkbuf"

ref-edge-converter: check-args setup
	@printf '%s\n' 'include = ["$(CONFIG)"]' '' '[[bench]]' 'name = "ref_edge"' \
	  'command = "$(PYTHON) -m pudix.ref_edge bench"' 'cell = [$(CONVERTER_CELLS)]' 'minutes = 30' > $(REF_EDGE_TABLE).toml
	signoff sim $(REF_EDGE_TABLE).toml ref_edge --corner tt,ss,ff -j $(REF_EDGE_JOBS) -D wires=$(WIRES) --out $(REF_EDGE_TABLE)-converter

ref-edge-loop: check-args setup
	PUDIX_REF_EDGE=$(REF_EDGE) signoff sim $(CONFIG) loop --corner ss -D wires=$(WIRES) --out $(REF_EDGE_TABLE)-loop

# The same loop at ss, started at the converter's offset at 200 ps instead of the model's for 20 ps edges
ref-edge-start: check-args setup
	@test -f $(REF_EDGE_TABLE)-converter/spec/ref_edge/ss/ref_edge.json || $(MAKE) --no-print-directory ref-edge-converter
	@printf '%s\n' 'include = ["$(CONFIG)"]' '' '[[bench]]' 'name = "ref_edge_loop"' \
	  'command = "$(PYTHON) -m pudix.ref_edge loop $(REF_EDGE_TABLE)-converter"' 'cell = [$(WHOLE_CELLS)]' \
	  'minutes = 60' > $(REF_EDGE_TABLE)-start.toml
	signoff sim $(REF_EDGE_TABLE)-start.toml ref_edge_loop --corner ss -D wires=$(WIRES) --out $(REF_EDGE_TABLE)-start

ref-edge-table: ref-edge-converter ref-edge-loop ref-edge-start
	$(PYTHON) -m pudix.ref_edge table --converter $(REF_EDGE_TABLE)-converter --loop $(REF_EDGE_TABLE)-loop \
	  --start $(REF_EDGE_TABLE)-start --output doc/ref_edge.rst --name "$(REF_EDGE_NAME), $(WIRES) wires"

# Loss of lock after a reference step beyond the band's reach, with and without auto-recover
RECOVERY_TABLE = $(if $(filter doc/plots,$(PLOTS:%/=%)),doc/recovery.rst,$(PLOTS)/recovery.rst)

recovery: setup
	@mkdir -p $(PLOTS)
	$(PYTHON) -m pudix.recovery --output-table $(RECOVERY_TABLE) --output-folder build/recovery $(if $(RUN),--name "$(RUN)")
	$(PYTHON) -m pudix.plots.recovery build/recovery $(PLOTS)/recovery.png

# The logic bench's temperature scenario over 250 to 275 MHz in 1 MHz steps at ss, tt and ff, calibrated at
# either end, moved to the other and drifted by 20 mV either way, in JOBS Icarus sessions at once, and its
# room table, which PLOTS=doc/plots writes to doc/temperature_room.rst: make temperature-sweep JOBS=2
TEMPERATURE_SWEEP := build/temperature-sweep
TEMPERATURE_TABLE = $(if $(filter doc/plots,$(PLOTS:%/=%)),doc/temperature_room.rst,$(PLOTS)/temperature_room.rst)

temperature-sweep: setup
	@mkdir -p $(PLOTS)
	$(PYTHON) -m pudix.temperature_sweep --jobs $(JOBS) --output-table $(TEMPERATURE_TABLE) \
	  --output-folder $(TEMPERATURE_SWEEP) $(if $(RUN),--name "$(RUN)")

# The cold start on transistors: the whole IP at tt from power-up with the controller's RTL in d_cosim, REF at
# 262.5 MHz, until the phase error has held within 20 ps and 1 ps of drift for 20 cycles after lock, or 4 us
# (about 2 to 3 CPU hours on one core), beside the loop bench's run in lock at the same reference (about 8 CPU
# minutes). Both run as bench entries written beside their run folders, and the report compares them with
# the model's cold start and writes doc/cold_start.rst and the plot. Name the run:
# make cold-start RUN="scratch run at 1234abc"
.PHONY: cold-start cold-start-runs cold-start-report
COLD_START := build/cold-start
COLD_START_PLOT = $(if $(filter doc/plots,$(PLOTS:%/=%)),doc/plots,$(PLOTS))/cold_start_tt.png
COLD_START_TABLE = $(if $(filter doc/plots,$(PLOTS:%/=%)),doc/cold_start.rst,$(PLOTS)/cold_start.rst)
cold-start-runs: setup
	@mkdir -p build
	@printf '%s\n' 'include = ["$(CONFIG)"]' '' '[[bench]]' 'name = "cold_start"' \
	  'command = "$(PYTHON) -m pudix.cold_start bench"' 'cell = [$(WHOLE_CELLS)]' 'minutes = 480' '' \
	  '[[bench]]' 'name = "cold_start_loop"' 'command = "$(PYTHON) -m pudix.cold_start loop"' \
	  'cell = [$(WHOLE_CELLS)]' 'minutes = 60' > $(COLD_START).toml
	signoff sim $(COLD_START).toml cold_start_loop --corner tt -D wires=$(WIRES) --out $(COLD_START)-loop & loop=$$!; \
	  signoff sim $(COLD_START).toml cold_start --corner tt -D wires=$(WIRES) --out $(COLD_START); status=$$?; \
	  wait $$loop || status=1; exit $$status
cold-start-report:
	@test -n "$(RUN)" || { echo 'Name the run: make cold-start RUN="..."'; exit 1; }
	@mkdir -p $(PLOTS)
	$(PYTHON) -m pudix.cold_start report $(COLD_START) $(COLD_START)-loop --output $(COLD_START_TABLE) \
	  --plot $(COLD_START_PLOT) --name "$(RUN), $(WIRES) wires"
cold-start:
	@test -n "$(RUN)" || { echo 'Name the run: make cold-start RUN="..."'; exit 1; }
	@$(MAKE) --no-print-directory cold-start-runs
	@$(MAKE) --no-print-directory cold-start-report

# Each detector, pump and replica device at +1 sigma alone, against the mismatch bench's 40 seeds, at tt
# and VDD/2. signoff supplies the corner through a bench entry written beside the run folder, because the
# study is no sign-off bench. make contributions JOBS=2 caps the ngspice runs at once.
CONTRIBUTIONS := build/contributions-$(WIRES)
CONTRIBUTION_CELLS := "cmos_to_cml", "cml_latch", "cml_and", "cml_mux", "cml_amp", "cp_drive", "cp", "cp_amp", "bias"

contributions: check-args setup
	@mkdir -p build
	@printf '%s\n' 'include = ["$(CONFIG)"]' '' '[[bench]]' 'name = "contributions"' \
	  'command = "$(PYTHON) -m pudix.contributions --jobs $(JOBS)"' 'cell = [$(CONTRIBUTION_CELLS)]' \
	  'minutes = 240' > $(CONTRIBUTIONS).toml
	signoff sim $(CONTRIBUTIONS).toml contributions --corner tt -D wires=$(WIRES) --out $(CONTRIBUTIONS)
	@cat $(CONTRIBUTIONS)/spec/contributions/tt/contributions.txt

# UP charge per pulse over trains of 0 to 200 ps pulses, pump and replica amplifier alone, at tt, ss and ff
.PHONY: pump-train
pump-train: setup
	$(PYTHON) -m pudix.bench.pump_train --corner tt,ss,ff --out build/pump-train

# The ring current from power-up through the bias generator and the V2I, over the band search's first count window
.PHONY: startup
startup: check-args setup
	signoff sim $(CONFIG) $@ --corner $(CORNER) -D wires=$(WIRES)

# The loop and step benches at other step limits, and the loop bench at lead-ins of 5 to 20 cycles, at the
# corners of CORNER. Each step runs in its own process and folder, STUDY_JOBS of them at a corner, and the
# held runs go on until OUT is within PRESET_PPM. The table goes to build/step_study.rst:
# make step-study CORNER=tt,ss,ff LOOP_STEPS=1.1,2.2 STEP_STEPS=2.2,4.4 RUN="fresh clone at 1234abc"
.PHONY: step-study
LOOP_STEPS ?= 1.1,1.375,1.65,2.2,2.75,3.3,4.4
STEP_STEPS ?= 1.1,1.65,2.2,3.3,4.4
STUDY_JOBS ?= 3
PRESET_PPM ?= 30
STUDY := build/step-study-$(WIRES)
ALL_CELLS := "cmos_to_cml", "cml_latch", "cml_and", "cml_mux", "cml_amp", "cp_drive", "cp", "cp_amp", "lpf", "v2i", \
             "ring", "tspc_div2", "bias", "clkbuf"

step-study: check-args setup
	@mkdir -p build
	@printf '%s\n' 'include = ["$(CONFIG)"]' '' '[[bench]]' 'name = "step_study"' \
	  'command = "$(PYTHON) -m pudix.step_study run --loop-steps $(LOOP_STEPS) --step-steps $(STEP_STEPS) --jobs $(STUDY_JOBS) --preset-ppm $(PRESET_PPM)"' \
	  'cell = [$(ALL_CELLS)]' 'minutes = 600' > $(STUDY).toml
	signoff sim $(STUDY).toml step_study --corner $(CORNER) -j 3 -D wires=$(WIRES) --out $(STUDY)
	$(PYTHON) -m pudix.step_study table "$(WIRES) wires=$(STUDY)" --name "$(RUN)" --output build/step_study.rst
