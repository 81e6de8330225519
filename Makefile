PYTHON ?= python3
SIGNOFF ?= signoff
OPENVAF ?= openvaf
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build model sim test signoff check crossings tiling gain-mismatch trim-mismatch array characterisation op-check lfp-crossings lfp-mismatch plots clean

all: build

# GENERATED NETLISTS, LAYOUT AND MODEL
LEAVES := opamp clamp bias divider
GDS := $(foreach leaf,$(LEAVES),build/gds/mudprobe_$(leaf).gds)

build: build/circuit/divider.spice $(GDS) build/gds/mudprobe.gds build/lef/mudprobe.lef model

model: build/model/mudprobe.osdi

build/model/mudprobe.osdi: model/mudprobe.va
	@mkdir -p build/model
	$(OPENVAF) model/mudprobe.va -o $@

build/circuit/divider.spice: circuit/divider.py
	$(PYTHON) circuit/divider.py $@

build/gds/mudprobe_%.gds: layout/%.py layout/devices.py
	$(PYTHON) layout/$*.py build/gds

# The divider's drawing takes its unit count from the netlist's generator.
build/gds/mudprobe_divider.gds: circuit/divider.py

# The macro draws its leaves again into its own GDS, as instances.
build/gds/mudprobe.gds: layout/channel.py layout/devices.py $(foreach leaf,$(LEAVES),layout/$(leaf).py) circuit/divider.py
	$(PYTHON) layout/channel.py build/gds

# The macro's abstract, written by Magic from its GDS.
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/lef/mudprobe.lef: build/gds/mudprobe.gds layout/lef.tcl
	@mkdir -p build/lef
	GDS=build/gds/mudprobe.gds LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/mudprobe.log 2>&1 || { cat build/lef/mudprobe.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; cat build/lef/mudprobe.log; exit 1; }

# MAIN FUNCTION AT TYPICAL
sim: build
	$(SIGNOFF) sim signoff/mudprobe.toml tran --corner tt | grep -E "gain_db|^row function_typical"

# MEASUREMENT AND LAYOUT TESTS
# The layout test reads the leaves' built GDS.
test: model $(GDS)
	$(PYTHON) -m pytest -q tests

# SIGN-OFF OF EVERY CONFIGURATION
# A run that ends in anything but SIGNOFF PASS or SIGNOFF OPEN stops the build.
signoff: build
	@mkdir -p build/logs
	@set -e; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run $$config 2>&1 | tee build/logs/$$name.log; \
		status=$$(tail -n 1 build/logs/$$name.log); \
		case "$$status" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$status"; exit 1 ;; \
		esac; \
	done

check: build test signoff

# DATASHEET PLOTS
# The curves come from the model bench's runs in the last whole signoff run.
plots: build
	$(PYTHON) layout/plot.py build/gds doc
	$(PYTHON) -m mudprobe.curves build/signoff/mudprobe/spec/model doc

# SWEEPS OUTSIDE CI
# Each writes its record in runs/ from what signoff printed, misses included,
# and fails once the record is written if any command failed.
CROSSING_BENCHES := openloop trim stability startup ac noise psrr tran

# One fenced block of a record, the command as typed and then what it printed.
fenced = echo; echo '```'; echo "$$ $(1)"; cat $(2); echo '```'

# The crossing corners are written by their generator.
sweeps/crossings.toml: sweeps/crossings.py
	$(PYTHON) sweeps/crossings.py $@

crossings: build sweeps/crossings.toml
	@status=0; { \
		echo "# Crossing corners"; echo; \
		echo "Written by make crossings, which copies what each command below printed."; \
		for bench in $(CROSSING_BENCHES); do \
			echo; echo "## $$bench"; echo; echo '```'; \
			echo "$$ $(SIGNOFF) sim sweeps/crossings.toml $$bench"; \
			$(SIGNOFF) sim sweeps/crossings.toml $$bench 2>&1 || status=1; \
			echo '```'; \
		done; } > runs/crossings.md; exit $$status

# The last line of the gain record is three times the sigma row, and a missing
# or unparsed row fails the target.
gain-mismatch: build
	@mkdir -p build/logs; status=0; \
	$(SIGNOFF) sim sweeps/gain_mismatch.toml ac --corner tt --samples 300 > build/logs/gain_mismatch.txt 2>&1 || status=1; \
	three_sigma=$$(awk '/^row gain_sigma,/ { for (i = 1; i <= NF; i++) if ($$(i + 1) == "dB") { printf "%.3f", 3 * $$i; exit } }' build/logs/gain_mismatch.txt); \
	{ \
		echo "# Gain over mismatch"; echo; \
		echo "Written by make gain-mismatch, which copies what the command below printed."; \
		$(call fenced,$(SIGNOFF) sim sweeps/gain_mismatch.toml ac --corner tt --samples 300,build/logs/gain_mismatch.txt); echo; \
		echo "Three sigma of gain_db, from the gain_sigma row: $${three_sigma:-not found} dB (the project's budget is 0.45 dB)."; \
	} > runs/gain_mismatch.md; \
	[ -n "$$three_sigma" ] || status=1; exit $$status

# The trim search under 30 fixed-seed mismatch samples at the two extreme corners. The
# last line is the farthest trimmed corner from 3.2 Hz over both mismatch ranges.
TRIM_CORNERS := ss_cold ff_hot

trim-mismatch: build
	@mkdir -p build/logs; status=0; \
	for corner in $(TRIM_CORNERS); do \
		$(SIGNOFF) sim sweeps/trim_mismatch.toml trim --corner $$corner --samples 30 > build/logs/trim_mismatch_$$corner.txt 2>&1 || status=1; \
	done; \
	farthest=$$(cat $(foreach corner,$(TRIM_CORNERS),build/logs/trim_mismatch_$(corner).txt) | awk ' \
		/^trim [a-z_]+ mismatch:/ { if (match($$0, /f_low_hz=[0-9.e+-]+\.\.[0-9.e+-]+/)) { \
			split(substr($$0, RSTART + 9, RLENGTH - 9), range, /\.\./); \
			for (i = 1; i <= 2; i++) { d = range[i] / 3.2 - 1; if (d < 0) d = -d; if (d > worst) worst = d }; found++ } } \
		END { if (found == $(words $(TRIM_CORNERS))) printf "%.1f", 100 * worst }'); \
	{ \
		echo "# Trim under mismatch"; echo; \
		echo "Written by make trim-mismatch, which copies what the commands below printed."; \
		for corner in $(TRIM_CORNERS); do \
			$(call fenced,$(SIGNOFF) sim sweeps/trim_mismatch.toml trim --corner $$corner --samples 30,build/logs/trim_mismatch_$$corner.txt); \
		done; \
		echo; echo "Farthest trimmed corner from 3.2 Hz over both ranges: $${farthest:-not found} %."; \
	} > runs/trim_mismatch.md; \
	[ -n "$$farthest" ] || status=1; exit $$status

# The array example on the card of a model bench run at tt, for three source resistances
# of the shared reference. The last line is the worst crosstalk of each run, and a
# missing card or a run that prints no worst crosstalk fails the target.
ARRAY_RESISTANCES := 1 10 100

array: build
	@mkdir -p build/array; status=0; \
	rm -f build/array/model_parameters.spice; \
	printf 'include = "signoff/mudprobe.toml"\nname = "array"\n' > build/array/array.toml; \
	printf 'set num_threads=1\n' > build/array/.spiceinit; \
	cp build/model/mudprobe.osdi build/array/; \
	$(SIGNOFF) sim build/array/array.toml model --corner tt > build/array/model_tt.txt 2>&1 || status=1; \
	cp build/signoff/array.sim.model/spec/model/tt/model_parameters.spice build/array/ || status=1; \
	for resistance in $(ARRAY_RESISTANCES); do \
		if [ -f build/array/model_parameters.spice ]; then \
			(cd build/array && ngspice -b -D reference_resistance=$$resistance ../../model/array.spice) > build/array/array_$$resistance.txt 2>&1 || status=1; \
		else \
			echo "no model card, so no run" > build/array/array_$$resistance.txt; \
		fi; \
		grep -Eq '^worst_crosstalk_db = -?[0-9]' build/array/array_$$resistance.txt || status=1; \
	done; \
	worst=$$(for resistance in $(ARRAY_RESISTANCES); do \
		awk -v ohm=$$resistance '/^worst_crosstalk_db = / { printf "%s ohm %s dB, ", ohm, $$3 }' build/array/array_$$resistance.txt; \
	done | sed 's/, $$//'); \
	{ \
		echo "# Array example"; echo; \
		echo "Written by make array, which copies what each command below printed."; \
		echo; echo "## Model card at tt"; echo; \
		echo "build/array/array.toml includes signoff/mudprobe.toml under the name array."; \
		$(call fenced,$(SIGNOFF) sim build/array/array.toml model --corner tt,build/array/model_tt.txt); \
		for resistance in $(ARRAY_RESISTANCES); do \
			echo; echo "## Reference source resistance $$resistance ohm"; \
			$(call fenced,cd build/array && ngspice -b -D reference_resistance=$$resistance ../../model/array.spice,build/array/array_$$resistance.txt); \
		done; \
		echo; echo "Worst crosstalk into the other channels, from the model: $${worst:-not found}."; \
	} > runs/array.md; exit $$status

# Two macros in each tiling that the README allows, checked with the kit's KLayout deck.
# The record keeps the end of each log, and its last line counts the rules and errors of
# each report. A missing report, or one with no rule in it, fails the target.
TILINGS := column column_flipped row
KLAYOUT_DRC := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
TILING_DRC = cd build/tiling && klayout -b -r $(KLAYOUT_DRC) -rd input=$(1).gds -rd report=$(1).lyrdb -rd top_cell=tiling -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1

tiling: build
	@mkdir -p build/tiling; status=0; \
	(cd layout && $(PYTHON) tiling.py ../build/gds ../build/tiling) > build/tiling/joins.txt 2>&1 || status=1; \
	for tiling in $(TILINGS); do \
		rm -f build/tiling/$$tiling.lyrdb; \
		($(call TILING_DRC,$$tiling)) > build/tiling/$$tiling.log 2>&1 || status=1; \
		tail -n 12 build/tiling/$$tiling.log > build/tiling/$$tiling.tail; \
	done; \
	counts=$$(for tiling in $(TILINGS); do \
		rules=$$(grep -c '<category>' build/tiling/$$tiling.lyrdb 2>/dev/null); \
		errors=$$(grep -c '<item>' build/tiling/$$tiling.lyrdb 2>/dev/null); \
		echo "$$tiling $${rules:-no} rules $${errors:-no} errors"; \
	done | paste -s -d, | sed 's/,/, /g'); \
	for tiling in $(TILINGS); do \
		[ "$$(grep -c '<category>' build/tiling/$$tiling.lyrdb 2>/dev/null)" -gt 0 ] 2>/dev/null || status=1; \
	done; \
	{ \
		echo "# Tiling"; echo; \
		echo "Written by make tiling, which copies what the first command printed and the last 12 lines of each deck's log."; \
		$(call fenced,cd layout && $(PYTHON) tiling.py ../build/gds ../build/tiling,build/tiling/joins.txt); \
		for tiling in $(TILINGS); do \
			echo; echo "## $$tiling"; \
			$(call fenced,$(call TILING_DRC,$$tiling),build/tiling/$$tiling.tail); \
		done; \
		echo; echo "Rules and errors in each report of the kit's KLayout deck: $$counts."; \
	} > runs/tiling.md; exit $$status

# Distortion, recovery and noise efficiency at the three corners. The noise bench's post
# script prints the noise efficiency factor from its own noise and supply current.
CHARACTERISATION_BENCHES := thd recovery noise

characterisation: build
	@mkdir -p build/logs; status=0; \
	for bench in $(CHARACTERISATION_BENCHES); do \
		$(SIGNOFF) sim sweeps/characterisation.toml $$bench > build/logs/characterisation_$$bench.txt 2>&1 || status=1; \
	done; \
	{ \
		echo "# Characterisation"; echo; \
		echo "Written by make characterisation, which copies what each command below printed."; \
		for bench in $(CHARACTERISATION_BENCHES); do \
			echo; echo "## $$bench"; \
			$(call fenced,$(SIGNOFF) sim sweeps/characterisation.toml $$bench,build/logs/characterisation_$$bench.txt); \
		done; \
	} > runs/characterisation.md; exit $$status

# The operating-point check of the ac bench, on two copies of the project under
# build/op_check/, each with deliberate test bugs from tests/cases/. A copy's run that the
# check voids is an outcome, so the target fails only where a copy could not be built or
# run, or where what it printed cannot be read.
OP_CHECK_COPIES := dead_nodesets long_rb
OP_CHECK_PATCHES_dead_nodesets := tests/cases/fault_no_startup.patch tests/cases/fault_dead_nodesets.patch
OP_CHECK_PATCHES_long_rb := tests/cases/fault_long_rb.patch
OP_CHECK_NUMBER_dead_nodesets := 1
OP_CHECK_NUMBER_long_rb := 2
OP_CHECK_TITLE_dead_nodesets := the bias without its start-up injector, nodesets at the dead state
OP_CHECK_TITLE_long_rb := the start-up injector kept, R_B units three times as long

# One command of a transcript, as typed and then what it printed.
op_step = echo '$$ $(1)'; $(1) 2>&1

# The outcome of one copy from its transcript, or nothing where it cannot be read. An R_B
# current under 10 nA counts as the dead state. A run counts as voided only where both rows
# went unmeasured and the gain measure failed at the moved frequency of 1e12 Hz.
op_outcome = awk -v copy=$(OP_CHECK_NUMBER_$(1)) ' \
	/^rb current / { current = $$3 + 0; found = 1 } \
	/^ac tt: gain_db=[0-9.e+-]+, f_high_hz=[0-9.e+-]+$$/ { split($$0, field, /[=,] */); judged = "gain_db " field[2] " dB and f_high_hz " field[4] " Hz" } \
	/^row gain_1k, not measured/ { unmeasured++ } \
	/^row f_high, not measured/ { unmeasured++ } \
	/meas ac gain_db find gain at=1E\+12 failed/ { moved = 1 } \
	END { \
		if (!found) exit; \
		state = current < 1e-8 ? "dead" : "conducting"; \
		if (judged != "") result = "the ac bench judged the run, with " judged; \
		else if (unmeasured == 2 && moved) result = "the ac bench voided the run, leaving gain_1k and f_high not measured"; \
		else exit; \
		printf "In copy %s the operating point found the %s state with %.3f uA of R_B current, and %s.", copy, state, 1e6 * current, result \
	}' build/op_check/$(1).txt

op-check:
	@mkdir -p build/op_check; status=0; \
	$(foreach copy,$(OP_CHECK_COPIES), \
		( \
			$(call op_step,rm -rf build/op_check/$(copy)) || exit 1; \
			$(call op_step,mkdir -p build/op_check/$(copy)) || exit 1; \
			$(call op_step,git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t build/op_check/$(copy)) || exit 1; \
			echo '$$ cd build/op_check/$(copy)'; cd build/op_check/$(copy) || exit 1; \
			$(foreach patch,$(OP_CHECK_PATCHES_$(copy)),$(call op_step,patch -p1 < ../../../$(patch)) || exit 1;) \
			$(call op_step,NO_COLOR=1 $(MAKE) --no-print-directory build) || exit 1; \
			$(call op_step,$(SIGNOFF) sim signoff/mudprobe.toml ac --corner tt -j 2); \
			$(call op_step,grep -iE "^rb current|stepping|transient op|failed!" build/signoff/mudprobe.sim.ac/spec/ac/tt/run.log); \
			exit 0 \
		) > build/op_check/$(copy).txt 2>&1 || status=1; \
		outcome_$(copy)=$$($(call op_outcome,$(copy))); \
		[ -n "$$outcome_$(copy)" ] || { status=1; outcome_$(copy)="What copy $(OP_CHECK_NUMBER_$(copy)) printed could not be read."; }; \
	) \
	{ \
		echo "# Operating-point check of the ac bench"; echo; \
		echo "Written by make op-check, which copies what each command below printed."; echo; \
		echo "Each copy of the project under build/op_check/ takes deliberate test bugs from tests/cases/, is built, and runs the ac bench at tt on the extracted netlists. The bench reads the R_B current from the bias monitor and the distance of \`in\` from vref at the operating point. It moves its measuring frequency out of the sweep, and so voids the run, when the current is off by more than half or \`in\` is more than 1 mV from vref."; \
		$(foreach copy,$(OP_CHECK_COPIES), \
			echo; echo "## Copy $(OP_CHECK_NUMBER_$(copy)), $(OP_CHECK_TITLE_$(copy))"; \
			echo; echo '```'; cat build/op_check/$(copy).txt; echo '```';) \
		echo; echo "$(foreach copy,$(OP_CHECK_COPIES),$$outcome_$(copy))"; \
	} > runs/op_check.md; exit $$status

# THE LFP VARIANT OUTSIDE CI
# The variant's short benches at its crossing corners, the ripple with nominal devices,
# and the function bench where its static gain is lowest. The last line lists every row
# that a command printed as anything but met or measured.
LFP_CROSSING_BENCHES := lfp_stability lfp_ac lfp_noise lfp_clock lfp_startup lfp_trim lfp_input lfp_psrr
LFP_FUNCTION_CORNERS := fs_hot_low_rc_low fs_hot_low_rc_high

# One row summary of a set of logs, or nothing where no row was printed.
row_summary = cat $(1) | awk ' \
	/^row / { rows++; if ($$0 !~ /^row [^,]+, (met|measured)/) { sub(/^row /, ""); missed = missed (missed ? "; " : "") $$0 } } \
	END { if (rows) printf "%d rows printed, %s.", rows, missed ? "not met: " missed : "every one met or measured" }'

sweeps/lfp_crossings.toml: sweeps/lfp_crossings.py sweeps/crossings.py
	$(PYTHON) sweeps/lfp_crossings.py $@

lfp-crossings: build sweeps/lfp_crossings.toml
	@mkdir -p build/logs; status=0; \
	for bench in $(LFP_CROSSING_BENCHES); do \
		$(SIGNOFF) sim sweeps/lfp_crossings.toml $$bench > build/logs/lfp_crossings_$$bench.txt 2>&1 || status=1; \
	done; \
	$(SIGNOFF) sim sweeps/lfp_crossings.toml lfp_ripple --samples 0 > build/logs/lfp_crossings_lfp_ripple.txt 2>&1 || status=1; \
	for corner in $(LFP_FUNCTION_CORNERS); do \
		$(SIGNOFF) sim sweeps/lfp_crossings.toml lfp_function --corner $$corner > build/logs/lfp_crossings_lfp_function_$$corner.txt 2>&1 || status=1; \
	done; \
	logs="$(foreach bench,$(LFP_CROSSING_BENCHES) lfp_ripple,build/logs/lfp_crossings_$(bench).txt) $(foreach corner,$(LFP_FUNCTION_CORNERS),build/logs/lfp_crossings_lfp_function_$(corner).txt)"; \
	summary=$$($(call row_summary,$$logs)); \
	{ \
		echo "# Crossing corners of the LFP variant"; echo; \
		echo "Written by make lfp-crossings, which copies what each command below printed."; \
		for bench in $(LFP_CROSSING_BENCHES); do \
			echo; echo "## $$bench"; \
			$(call fenced,$(SIGNOFF) sim sweeps/lfp_crossings.toml $$bench,build/logs/lfp_crossings_$$bench.txt); \
		done; \
		echo; echo "## lfp_ripple"; \
		$(call fenced,$(SIGNOFF) sim sweeps/lfp_crossings.toml lfp_ripple --samples 0,build/logs/lfp_crossings_lfp_ripple.txt); \
		for corner in $(LFP_FUNCTION_CORNERS); do \
			echo; echo "## lfp_function at $$corner"; \
			$(call fenced,$(SIGNOFF) sim sweeps/lfp_crossings.toml lfp_function --corner $$corner,build/logs/lfp_crossings_lfp_function_$$corner.txt); \
		done; \
		echo; echo "Rows: $${summary:-none printed}"; \
	} > runs/lfp_crossings.md; \
	[ -n "$$summary" ] || status=1; exit $$status

# The ripple and the trim search under 30 fixed-seed mismatch samples at the two
# extreme corners.
LFP_MISMATCH_BENCHES := lfp_ripple lfp_trim

lfp-mismatch: build
	@mkdir -p build/logs; status=0; \
	for bench in $(LFP_MISMATCH_BENCHES); do \
		for corner in $(TRIM_CORNERS); do \
			$(SIGNOFF) sim sweeps/lfp_mismatch.toml $$bench --corner $$corner --samples 30 > build/logs/lfp_mismatch_$${bench}_$$corner.txt 2>&1 || status=1; \
		done; \
	done; \
	logs="$(foreach bench,$(LFP_MISMATCH_BENCHES),$(foreach corner,$(TRIM_CORNERS),build/logs/lfp_mismatch_$(bench)_$(corner).txt))"; \
	summary=$$($(call row_summary,$$logs)); \
	{ \
		echo "# The LFP variant under mismatch"; echo; \
		echo "Written by make lfp-mismatch, which copies what the commands below printed."; \
		for bench in $(LFP_MISMATCH_BENCHES); do \
			for corner in $(TRIM_CORNERS); do \
				$(call fenced,$(SIGNOFF) sim sweeps/lfp_mismatch.toml $$bench --corner $$corner --samples 30,build/logs/lfp_mismatch_$${bench}_$$corner.txt); \
			done; \
		done; \
		echo; echo "Rows: $${summary:-none printed}"; \
	} > runs/lfp_mismatch.md; \
	[ -n "$$summary" ] || status=1; exit $$status

clean:
	rm -rf build
