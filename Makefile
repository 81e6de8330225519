PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test signoff check clean

all: build

# GENERATED NETLISTS
build: build/circuit/divider.spice

build/circuit/divider.spice: circuit/divider.py
	$(PYTHON) circuit/divider.py $@

# MAIN FUNCTION AT TYPICAL
sim: build
	$(SIGNOFF) sim signoff/mudprobe.toml tran --corner tt | grep -E "gain_db|^row function_typical"

# MEASUREMENT TESTS
test:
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

clean:
	rm -rf build
