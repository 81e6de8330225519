PYTHON ?= python3
SIGNOFF ?= signoff
OPENVAF ?= openvaf
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build model sim test signoff check crossings gain-mismatch plots clean

all: build

# GENERATED NETLISTS, LAYOUT AND MODEL
LEAVES := opamp clamp
GDS := $(foreach leaf,$(LEAVES),build/gds/mudprobe_$(leaf).gds)

build: build/circuit/divider.spice $(GDS) model

model: build/model/mudprobe.osdi

build/model/mudprobe.osdi: model/mudprobe.va
	@mkdir -p build/model
	$(OPENVAF) model/mudprobe.va -o $@

build/circuit/divider.spice: circuit/divider.py
	$(PYTHON) circuit/divider.py $@

build/gds/mudprobe_%.gds: layout/%.py layout/devices.py
	$(PYTHON) layout/$*.py build/gds

# MAIN FUNCTION AT TYPICAL
sim: build
	$(SIGNOFF) sim signoff/mudprobe.toml tran --corner tt | grep -E "gain_db|^row function_typical"

# MEASUREMENT TESTS
test: model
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

crossings: build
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
		echo; echo '```'; \
		echo "$$ $(SIGNOFF) sim sweeps/gain_mismatch.toml ac --corner tt --samples 300"; \
		cat build/logs/gain_mismatch.txt; \
		echo '```'; echo; \
		echo "Three sigma of gain_db, from the gain_sigma row: $${three_sigma:-not found} dB (the project's budget is 0.45 dB)."; \
	} > runs/gain_mismatch.md; \
	[ -n "$$three_sigma" ] || status=1; exit $$status

clean:
	rm -rf build
