# crowbar-pad build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := diode_p diode_n trigger clamp
CORE := build/layout/crowbar_pad_core.gds
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/crowbar_pad.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_hot
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# corner list for signoff's --corner
comma := ,
empty :=
space := $(empty) $(empty)
CORNER_LIST := $(subst $(space),$(comma),$(strip $(CORNERS)))

RECORDS := dr1 dr2 dr3 dr4 dr7 l2 bound clamp_release
ATTEMPTS := ps_attempt_1 ps_attempt_2 ps_attempt_3

.PHONY: all packages netlists layout extracted test signoff results clean review $(RECORDS) crossings model tlp held_current lef rail_stress kit_compare touchstone powerup_record plots ps_attempts $(ATTEMPTS) antenna routes kit_io_current pad_load stress_step stress_time large_signal

all: netlists layout extracted

# Python packages that pyproject.toml lists, with pytest. The flag lets pip
# install into a distribution's own Python too, which refuses it otherwise.
packages:
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore --break-system-packages $$(python3 -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*project["dependencies"], *project["optional-dependencies"]["test"])')

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit. xschem runs one at a time with its undo
# kept in memory, because parallel starts can exit without a netlist.
build/%.spice: xschem/%.sch | build
	@echo "netlisting $*"
	@mkdir -p $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/$*.xschem.log; exit 1; }

build:
	@mkdir -p build

# Draw each leaf cell from its sizes in the schematic. Each script writes
# build/layout/CELL.mag and CELL.gds.
build/layout/%.gds: layout/%.tcl xschem/%.sch layout/shapes.tcl layout/rules.tcl | build
	@mkdir -p build/layout
	@echo "drawing $*"
	@$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no GDS for $*"; cat build/layout/$*.log; exit 1; }

# Magic leaves the rhigh's marker layers out, so add them.
build/layout/trigger.gds: layout/trigger.tcl xschem/trigger.sch layout/shapes.tcl layout/rules.tcl layout/gds_fix.py | build
	@mkdir -p build/layout
	@echo "drawing trigger"
	@$(MAGIC) $< </dev/null >build/layout/trigger.log 2>&1 || { cat build/layout/trigger.log; exit 1; }
	@python3 layout/gds_fix.py $@ $@

# core from the leaf cells, with the rhigh markers added
$(CORE): layout/crowbar_pad_core.tcl layout/shapes.tcl layout/rules.tcl layout/gds_fix.py $(LEAVES:%=build/layout/%.gds)
	@echo "drawing crowbar_pad_core"
	@$(MAGIC) $< </dev/null >build/layout/crowbar_pad_core.log 2>&1 || { cat build/layout/crowbar_pad_core.log; exit 1; }
	@python3 layout/gds_fix.py build/layout/crowbar_pad_core.raw.gds $@

# the core's abstract, with pins on their labelled metals
LEF := build/lef/crowbar_pad_core.lef

$(LEF): layout/lef.tcl $(CORE)
	@mkdir -p build/lef
	@echo "writing the core's LEF"
	@$(MAGIC) $< </dev/null >build/lef/crowbar_pad_core.log 2>&1 || { cat build/lef/crowbar_pad_core.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no LEF for crowbar_pad_core"; cat build/lef/crowbar_pad_core.log; exit 1; }

layout: $(CORE) $(LEF)

# Renew the committed abstract, which signoff compares with the one just built.
lef: $(LEF)
	@mkdir -p views
	cp $(LEF) views/crowbar_pad_core.lef

# Merge the parallel fingers of Magic's extraction, which the locked rows
# simulate. One PSP instance a finger is too slow for the stress runs.
MERGED := build/merged/crowbar_pad_core.spice

$(MERGED): $(CORE) crowbar_pad/merge_fingers.py $(NETLISTS)
	@mkdir -p build/merged
	@signoff extract signoff/crowbar_pad_core.toml crowbar_pad_core
	@python3 -m crowbar_pad.merge_fingers build/extracted/crowbar_pad_core.spice $@

extracted: $(MERGED)

# pytest exits 5 when it collects nothing, which counts as a failure
test: netlists layout extracted
	@python3 -m pytest -v tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

# Sign off every configuration. Only a last line of SIGNOFF PASS or
# SIGNOFF OPEN is accepted, whatever signoff's exit status.
signoff: netlists layout extracted
	@verdict=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee $$log || verdict=1; \
	  case "$$(tail -n 1 $$log)" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: the last line is not SIGNOFF PASS or SIGNOFF OPEN"; verdict=1 ;; \
	  esac; \
	done; \
	exit $$verdict

# datasheet results table from the last sign-off report
results:
	python3 -m crowbar_pad.results_table build/signoff/crowbar_pad/report.json doc/datasheet.md --corners $(CORNER_LIST)

clean:
	rm -rf build

# single-run records: bench, corners and extra options of each
RECORD_BENCH_dr1 := dr1_diode_rc
RECORD_BENCH_dr2 := dr2_diode_channel
RECORD_BENCH_dr3 := dr3_known_cap
RECORD_BENCH_dr4 := dr4_trigger_cold
RECORD_BENCH_dr7 := dr7_swing_linear
RECORD_BENCH_l2 := l2_dp1_cap
RECORD_BENCH_bound := string_bound
RECORD_BENCH_clamp_release := clamp_release
RECORD_CORNER_dr1 := ss_hot
RECORD_CORNER_dr2 := ff_hot
RECORD_CORNER_dr3 := tt
RECORD_CORNER_dr4 := ss_cold
RECORD_CORNER_dr7 := ff_hot
RECORD_CORNER_l2 := tt
RECORD_CORNER_bound := ss_hot
RECORD_CORNER_clamp_release := $(CORNER_LIST)
RECORD_OPTIONS_clamp_release := --out build/clamp_release
# The diode benches probe the device inside the leaf, which only its
# schematic names, and L2 sets the leaf's schematic beside the drawn core.
RECORD_OPTIONS_dr1 := --schematic
RECORD_OPTIONS_dr2 := --schematic
RECORD_AFTER_l2 := signoff sim $(CONFIG) l2_dp1_cap --corner tt --schematic --out build/signoff/l2_schematic | tee -a runs/l2_dp1_cap.txt

# the bound's cases, which its deck echoes without a figure
RECORD_AFTER_bound := grep -E '^(case|best)' build/signoff/crowbar_pad.sim.string_bound/spec/string_bound/ss_hot/run.log | tee -a runs/string_bound.txt

review: dr1 dr2 dr3 dr4 dr7 l2

$(RECORDS): %: netlists extracted
	signoff sim $(CONFIG) $(RECORD_BENCH_$*) --corner $(RECORD_CORNER_$*) $(RECORD_OPTIONS_$*) | tee runs/$(RECORD_BENCH_$*).txt
	$(RECORD_AFTER_$*)

# each block's shortest bench at the crossings of the specification's ranges
CROSSING_CORNERS := ss_cold ff_hot_low ff_passives_wcs ss_passives_bcs
CROSSING_BENCHES := rf dr2_diode_channel dr4_trigger_cold powerup standby clamp_release
CROSSING_OPTIONS_dr2_diode_channel := --schematic

crossings: netlists extracted
	@echo "Each block's shortest bench at the crossings of the specification's ranges, on the extracted core. Every row whose bench ran is judged at each crossing, including rows whose limit belongs to one corner alone (standby_typical holds at tt)." >runs/crossings.txt
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "running $$bench at $$corner"; \
	    options=$$( [ $$bench = dr2_diode_channel ] && echo "$(CROSSING_OPTIONS_dr2_diode_channel)" ); \
	    signoff sim benches/crossings.toml $$bench --corner $$corner $$options \
	      --out build/crossings/$$bench.$$corner >>runs/crossings.txt 2>&1 \
	      || echo "$$bench at $$corner: signoff sim exited with $$?" >>runs/crossings.txt; \
	  done; \
	done
	@cat runs/crossings.txt

# pad capacitance model against the extracted macro at each corner, with the
# tables for the datasheet's plots, the model's parameter files and the
# block runs that its tests compare the calls with
model: extracted
	@echo "The model against the extracted macro, from signoff sim $(CONFIG) model model_leakage, written by make model." >runs/model.txt
	@for corner in $(CORNERS); do \
	  echo "running model at $$corner"; \
	  signoff sim $(CONFIG) model model_leakage --corner $$corner -j 1 --out build/model/$$corner | tee -a runs/model.txt \
	    || echo "model at $$corner: signoff sim exited with $$?, a missed row or a failed bench" | tee -a runs/model.txt; \
	done
	@set -e; for table in model_cap model_bias model_leakage; do \
	  bench=$$( [ $$table = model_leakage ] && echo model_leakage || echo model ); \
	  { echo "# written by make model from signoff sim $(CONFIG) model model_leakage at $(CORNERS)"; \
	    head -n 1 build/model/$(firstword $(CORNERS))/spec/$$bench/$(firstword $(CORNERS))/$$table.csv; \
	    for corner in $(CORNERS); do tail -n +2 build/model/$$corner/spec/$$bench/$$corner/$$table.csv; done; \
	  } >runs/$$table.csv; \
	done
	@for corner in $(CORNERS); do \
	  echo "== model benches at $$corner, fitted parameters and block-run checks"; \
	  for bench in model model_leakage; do \
	    grep -v -e ': running ' build/model/$$corner/spec/$$bench/$$corner/command.log; \
	  done; \
	done >runs/model_fits.txt
	@# A bench that failed left no parameters, so gathering them stops here.
	@for corner in $(CORNERS); do \
	  python3 -m crowbar_pad.model.gather --corner $$corner --out crowbar_pad/model/parameters/$$corner.toml \
	    --source "signoff sim $(CONFIG) model model_leakage --corner $$corner -j 1 --out build/model/$$corner" \
	    build/model/$$corner/spec/model/$$corner/parameters.toml \
	    build/model/$$corner/spec/model_leakage/$$corner/parameters.toml || exit 1; \
	  python3 tests/cases/make_call_cases.py --corner $$corner --run build/model/$$corner || exit 1; \
	done
	@echo "wrote runs/model.txt, runs/model_fits.txt, runs/model_cap.csv, runs/model_bias.csv, runs/model_leakage.csv,"
	@echo "crowbar_pad/model/parameters/*.toml and tests/cases/model_calls_*.toml"

# stress-level sweeps, Touchstone views, power-up record and datasheet plots,
# run outside CI
SWEEPS := benches/sweeps.toml
SWEEP_JOBS := 4
TLP_CORNERS := tt ss_hot
TLP_VARIANTS := macro kit macro_no_pa kit_no_pa

# protection and PA settings, modes and line amplitudes (V) of each variant
TLP_SETTINGS_macro := --at protection=0 --at pa=1
TLP_SETTINGS_kit := --at protection=1 --at pa=1
TLP_SETTINGS_macro_no_pa := --at protection=0 --at pa=0
TLP_SETTINGS_kit_no_pa := --at protection=1 --at pa=0
TLP_WORDS_macro := the macro with the PA cascode on the pad
TLP_WORDS_kit := the kit pad diodes with the project's trigger and clamp, PA cascode on the pad
TLP_WORDS_macro_no_pa := the macro alone, no PA cascode
TLP_WORDS_kit_no_pa := the kit pad diodes with the project's trigger and clamp, no PA cascode
TLP_MODES_macro := 1 2 3 4
TLP_MODES_kit := 1 2 3 4
TLP_MODES_macro_no_pa := 1
TLP_MODES_kit_no_pa := 1
# Each list holds a fine grid around the line amplitude at which the pad first
# reaches 7 V at tt and ss_hot, for make held_current, beside the coarse
# points that reach toward 1 A.
TLP_FINE_LOW := 5,6,7,7.5,7.6,7.7,7.8,7.9,8,8.1,8.2,8.3,8.4,8.5,8.6,8.7,8.8,8.9,9,9.1,9.2,9.5
TLP_AMPLITUDES_macro_1 := $(TLP_FINE_LOW),10,20,30,40,50,60,70,75,77
TLP_AMPLITUDES_macro_2 := $(TLP_FINE_LOW),10,20,30,40,50,60,70,80,90,95
TLP_AMPLITUDES_macro_3 := 5,10,15,16,16.5,17,17.5,18,18.5,19,19.5,20,20.5,21,21.5,22,30,40,50,60,65,70
TLP_AMPLITUDES_macro_4 := 5,10,14,14.5,15,15.5,16,16.5,17,17.5,18,18.5,19,19.5,20,30,40,50,60,65,70
TLP_AMPLITUDES_kit_1 := 5,10,20,30,33,34,35,36,37,38,39,40,50,55,60,65,70
TLP_AMPLITUDES_kit_2 := 5,10,20,30,40,41,42,43,44,45,46,50,55,60,65,70
TLP_AMPLITUDES_kit_3 := 5,10,20,30,40,50,55,60,64,65,66,67,68,69,70
TLP_AMPLITUDES_kit_4 := 5,10,20,30,40,50,51,52,53,54,55,56,57,60,65,70
TLP_AMPLITUDES_macro_no_pa_1 := $(TLP_FINE_LOW),10,20,30,40,50,60,70,80,90,100
TLP_AMPLITUDES_kit_no_pa_1 := 5,10,20,30,33,34,35,36,37,38,39,40,50,55,60,65,70

# Sweep one variant at one corner, one signoff call a mode. A failed run is
# kept, and the record lists what stopped it.
tlp_sweep = \
	echo "sweeping $(1) at $(2)"; start=$$SECONDS; \
	echo "TLP-style sweep of $(TLP_WORDS_$(1)) at $(2), made by make tlp" >runs/tlp_$(1)_$(2).txt; \
	$(foreach mode,$(TLP_MODES_$(1)), \
	  signoff sim $(SWEEPS) tlp --corner $(2) -j $(SWEEP_JOBS) --at mode=$(mode) \
	    --at amplitude=$(TLP_AMPLITUDES_$(1)_$(mode)) $(TLP_SETTINGS_$(1)) \
	    --out build/sweeps/tlp_$(1)_$(2)_$(mode) >>runs/tlp_$(1)_$(2).txt 2>&1 \
	    || echo "mode $(mode): signoff sim exited with $$?" >>runs/tlp_$(1)_$(2).txt;) \
	python3 -m crowbar_pad.records tlp runs/tlp_$(1)_$(2).csv --variant "$(TLP_WORDS_$(1))" \
	  $(foreach mode,$(TLP_MODES_$(1)),build/sweeps/tlp_$(1)_$(2)_$(mode)) \
	  | tee -a runs/tlp_$(1)_$(2).txt || exit 1; \
	echo "$(1) at $(2) took $$((SECONDS - start)) s" | tee -a runs/tlp_$(1)_$(2).txt;

tlp: netlists extracted
	@mkdir -p runs build/sweeps
	@$(foreach corner,$(TLP_CORNERS),$(foreach variant,$(TLP_VARIANTS),$(call tlp_sweep,$(variant),$(corner))))

# Current at which the pad first reaches 7 V in each TLP-style record, into
# the datasheet. It reads the records of make tlp and fails on a crossing
# that is undecided or bracketed wider than 5%.
held_current:
	python3 -m crowbar_pad.held_current doc/datasheet.md --runs runs \
	  --corners $(subst $(space),$(comma),$(strip $(TLP_CORNERS))) --record runs/held_current.txt

# VDD pulsed against VSS at 0.5 and 1 A, macro and kit pair
rail_stress: netlists extracted
	@mkdir -p runs build/sweeps
	@start=$$SECONDS; \
	echo "Rail stress at $(TLP_CORNERS), made by make rail_stress" >runs/rail_stress.txt; \
	for corner in $(TLP_CORNERS); do \
	  signoff sim $(SWEEPS) rail_stress --corner $$corner -j $(SWEEP_JOBS) --at current=0.5,1 --at protection=0,1 \
	    --out build/sweeps/rail_stress_$$corner >>runs/rail_stress.txt 2>&1 \
	    || echo "$$corner: signoff sim exited with $$?" >>runs/rail_stress.txt; \
	done; \
	python3 -m crowbar_pad.records rail runs/rail_stress.csv $(TLP_CORNERS:%=build/sweeps/rail_stress_%) \
	  | tee -a runs/rail_stress.txt || exit 1; \
	echo "rail stress took $$((SECONDS - start)) s" | tee -a runs/rail_stress.txt

# Capacitance, swing and pad voltage at 1 A of the kit pair beside the macro.
# It reads the TLP-style records, so run make tlp first. The kit pair misses
# the swing row, so signoff sim exits 1 there, and the record fails instead
# on any figure that a run did not print.
kit_compare: netlists extracted
	@mkdir -p runs build/sweeps
	@start=$$SECONDS; \
	signoff sim $(CONFIG) rf --corner $(CORNER_LIST) -j $(SWEEP_JOBS) --out build/sweeps/rf || exit 1; \
	signoff sim $(CONFIG) rf --corner $(CORNER_LIST) -j $(SWEEP_JOBS) --at protection=1 --out build/sweeps/rf_kit || exit 1; \
	signoff sim $(CONFIG) swing --corner ff_hot --out build/sweeps/swing || exit 1; \
	signoff sim $(CONFIG) swing --corner ff_hot --at protection=1 --out build/sweeps/swing_kit; \
	python3 -m crowbar_pad.records compare runs/kit_compare.txt --corners $(CORNER_LIST) \
	  --rf build/sweeps/rf --rf-kit build/sweeps/rf_kit \
	  --swing build/sweeps/swing --swing-kit build/sweeps/swing_kit || exit 1; \
	echo "kit comparison took $$((SECONDS - start)) s"

# the load over the 0 to 2 VDD swing at every corner and frequency, with the
# model beside it, into runs/ and the datasheet
LARGE_SIGNAL_FREQS := 3.1g,6.85g,10.6g

large_signal: netlists extracted
	@rm -rf build/sweeps/large_signal && mkdir -p runs
	@signoff sim $(CONFIG) large_signal --corner $(CORNER_LIST) --at freq=$(LARGE_SIGNAL_FREQS) -j $(SWEEP_JOBS) \
	  --out build/sweeps/large_signal >runs/large_signal.txt 2>&1 \
	  || echo "signoff sim exited with $$?, a missed row or a failed run" >>runs/large_signal.txt
	@cat runs/large_signal.txt
	python3 -m crowbar_pad.large_signal_table runs/large_signal.csv build/sweeps/large_signal --document doc/datasheet.md \
	  --source "signoff sim $(CONFIG) large_signal --corner $(CORNER_LIST) --at freq=$(LARGE_SIGNAL_FREQS)"

# one-port views of the extracted macro at each corner, not committed
touchstone: netlists extracted
	@mkdir -p build/views
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) rf --corner $$corner --out build/touchstone/$$corner || exit 1; \
	  cp build/touchstone/$$corner/spec/rf/$$corner/pad.s1p build/views/crowbar_pad_$$corner.s1p || exit 1; \
	  echo "wrote build/views/crowbar_pad_$$corner.s1p"; \
	done

# Record the power-up waveforms at the fast corner, decimated for the
# datasheet. Setting temp runs the power-up rows once, at the corner's own
# temperature, in place of their temperature sweep.
powerup_record: netlists extracted
	@mkdir -p runs
	@rm -rf build/sweeps/powerup_record
	signoff sim $(CONFIG) powerup --corner ff_hot --at temp=85 --out build/sweeps/powerup_record | tee runs/powerup_record.txt
	python3 -m crowbar_pad.records powerup runs/powerup_ff_hot.csv \
	  build/sweeps/powerup_record/spec/powerup/ff_hot*/powerup.dat --corner ff_hot

# datasheet plots from the records in runs/ and the drawn core
plots: $(CORE)
	python3 -m crowbar_pad.plots --runs runs --doc doc --layout $(CORE)

# The three recorded attempts at the positive-to-VSS stress figure. Each is
# patched into a scratch copy of the tracked tree and run there. Attempt 3
# is the design as built, drawn and extracted.
ATTEMPT_WORDS_1 := string diodes at l 0.45 um and 250 um of width (lever: diode R C), on the schematic
ATTEMPT_WORDS_2 := Dp2 and Dp3 three times as wide as Dp1 (lever: tapered string), on the schematic
ATTEMPT_WORDS_3 := the design as built, l 1.8 um and 200 um of width (lever: the shortest l that the swing row allows), on the extracted core
ATTEMPT_VIEW_1 := --schematic
ATTEMPT_VIEW_2 := --schematic
ATTEMPT_VIEW_3 :=
ATTEMPT_BUILD_1 := netlists
ATTEMPT_BUILD_2 := netlists
ATTEMPT_BUILD_3 := netlists layout extracted

ps_attempts: $(ATTEMPTS)

$(ATTEMPTS): ps_attempt_%:
	@echo "running stress attempt $*"
	@rm -rf build/attempts/$* && mkdir -p build/attempts/$*
	@git ls-files -z | rsync -a --from0 --files-from=- ./ build/attempts/$*/
	@if [ -f benches/attempts/ps_attempt_$*.patch ]; then \
	  patch -s -d build/attempts/$* -p1 <benches/attempts/ps_attempt_$*.patch || exit 1; fi
	@$(MAKE) -s -C build/attempts/$* $(ATTEMPT_BUILD_$*) >build/attempts/$*.build.log 2>&1 || { cat build/attempts/$*.build.log; exit 1; }
	@{ echo "Stress attempt $*: $(ATTEMPT_WORDS_$*). Made by make ps_attempt_$* with signoff sim, mismatch samples left out."; \
	  cd build/attempts/$*; \
	  signoff sim $(CONFIG) stress_ps rf --corner ss_hot,tt --samples 0 $(ATTEMPT_VIEW_$*) --out build/sim/stress \
	    || echo "signoff sim of stress_ps and rf exited with $$?"; \
	  signoff sim $(CONFIG) swing --corner ff_hot $(ATTEMPT_VIEW_$*) --out build/sim/swing \
	    || echo "signoff sim of swing exited with $$?"; \
	} >runs/ps_attempt_$*.txt 2>&1
	@for run in 'stress_ps ss_hot: .*pad_peak_v=' 'stress_ps tt: .*pad_peak_v=' 'rf ss_hot: .*pad_cap_max_ff=' \
	  'rf tt: .*pad_cap_max_ff=' 'swing ff_hot: .*pad_mean_ua='; do \
	  grep -q "^$$run" runs/ps_attempt_$*.txt || { cat runs/ps_attempt_$*.txt; echo "ps_attempt_$*: no figures for $$run"; exit 1; }; \
	done
	@cat runs/ps_attempt_$*.txt

# stress_ps and rf on Magic's own netlist of the core, one PSP device a
# finger, beside the merged netlist that the rows simulate. The unmerged run
# takes a scratch copy of the tree whose merged netlist is Magic's own.
TIME_CORNERS := ss_hot,tt

stress_time: netlists extracted
	@rm -rf build/stress_time && mkdir -p build/stress_time/tree runs
	@git ls-files -z | rsync -a --from0 --files-from=- ./ build/stress_time/tree/
	@$(MAKE) -s -C build/stress_time/tree netlists extracted >build/stress_time/build.log 2>&1 || { cat build/stress_time/build.log; exit 1; }
	@cp build/stress_time/tree/build/extracted/crowbar_pad_core.spice build/stress_time/tree/build/merged/crowbar_pad_core.spice
	@{ echo "stress_ps and rf at $(TIME_CORNERS) without mismatch samples, on the merged netlist of the extracted core and on Magic's own netlist (one PSP device a finger). Made by make stress_time with signoff sim, 4 runs side by side. Not a sign-off."; \
	  for view in merged magic; do \
	    tree=$$( [ $$view = merged ] && echo . || echo build/stress_time/tree ); \
	    start=$$SECONDS; \
	    ( cd $$tree && signoff sim $(CONFIG) stress_ps rf --corner $(TIME_CORNERS) --samples 0 -j 4 --out build/stress_time/$$view ) \
	      >build/stress_time/$$view.log 2>&1; \
	    grep -E '^(stress_ps|rf) ' build/stress_time/$$view.log || echo "signoff sim on the $$view netlist printed no figures"; \
	    echo "$$view netlist, $$(grep -c '^[XM]' $$tree/build/merged/crowbar_pad_core.spice) device lines: $$((SECONDS - start)) s"; \
	  done; \
	} | tee runs/stress_ps_extracted_time.txt

# The positive-to-VSS stress run at 20 and 5 ps of largest time step, at
# every corner and at tt's mismatch samples, and at 2.5 ps at tt
STEP_CORNERS := tt ss_hot ss_cold ff_hot
STEP_SAMPLES_tt :=
STEP_SAMPLES_ss_hot := --samples 0
STEP_SAMPLES_ss_cold := --samples 0
STEP_SAMPLES_ff_hot := --samples 0
STEP_SETTINGS := 20p,5p

stress_step: netlists extracted
	@mkdir -p runs build/sweeps
	@start=$$SECONDS; \
	$(foreach corner,$(STEP_CORNERS), \
	  echo "running stress_ps at $(corner) with max_step $(STEP_SETTINGS)"; \
	  rm -rf build/sweeps/stress_step_$(corner); \
	  signoff sim $(CONFIG) stress_ps --corner $(corner) $(STEP_SAMPLES_$(corner)) -j $(SWEEP_JOBS) \
	    --at max_step=$(STEP_SETTINGS) --out build/sweeps/stress_step_$(corner) >build/sweeps/stress_step_$(corner).log 2>&1 \
	    || echo "signoff sim at $(corner) exited with $$?, a missed row or a failed run";) \
	echo "running stress_ps at tt with max_step 2.5p"; \
	rm -rf build/sweeps/stress_step_fine; \
	signoff sim $(CONFIG) stress_ps --corner tt --samples 0 --at max_step=2.5p --out build/sweeps/stress_step_fine \
	  >build/sweeps/stress_step_fine.log 2>&1 || echo "signoff sim at 2.5 ps exited with $$?, a missed row or a failed run"; \
	python3 -m crowbar_pad.records step runs/stress_step.txt $(STEP_CORNERS:%=build/sweeps/stress_step_%) build/sweeps/stress_step_fine || exit 1; \
	echo "The runs took $$((SECONDS - start)) s." | tee -a runs/stress_step.txt

# The kit's antenna deck on the core, which signoff does not run on a
# configuration of kind analog
antenna: $(CORE)
	python3 layout/antenna.py $(CORE) --cell crowbar_pad_core --out build/antenna

# route table of the datasheet, from the GDS current check
routes: $(CORE)
	python3 -m crowbar_pad.current_check $(CORE) --paths layout/stress_paths.toml --markdown build/routes.md
	python3 -m crowbar_pad.route_table build/routes.md doc/datasheet.md

# pad-load table of the datasheet, by net and by coupling rule, run outside CI
pad_load: extracted
	python3 -m crowbar_pad.pad_load --merged $(MERGED) --gds $(CORE) --config $(CONFIG) --out build/pad_load doc/datasheet.md

# The via limit of the current rule, measured on the kit's analog IO pad
# cell. The kit cell misses the rule at Metal2, TopVia1 and TopVia2, so the
# check exits 1 there and the record keeps that.
KIT_IO := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_io/gds/sg13g2_io.gds

kit_io_current:
	@{ echo "Made by make kit_io_current: python3 -m crowbar_pad.current_check \$$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds --paths layout/kit_io_paths.toml (the kit cell misses the rule at Metal2, TopVia1 and TopVia2, so the check exits 1)"; \
	  python3 -m crowbar_pad.current_check $(KIT_IO) --paths layout/kit_io_paths.toml; test $$? -eq 1; } >runs/kit_io_current.txt
	@grep -q "^reference: Via1 carries" runs/kit_io_current.txt || { cat runs/kit_io_current.txt; exit 1; }
	@cat runs/kit_io_current.txt
