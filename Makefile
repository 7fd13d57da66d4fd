PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# one ngspice run of the whole macro holds about 2.2 GB and up to 3 GB, so the job count follows memory as well as cores
JOBS ?= $(shell $(PYTHON) -c "import os; print(max(1, min(len(os.sched_getaffinity(0)), os.sysconf('SC_PHYS_PAGES') * os.sysconf('SC_PAGE_SIZE') // 3500000000)))")

.PHONY: all generate typ monitor trim test check corners mismatch startup-fault layout model datasheet

all: check

generate:
	$(PYTHON) circuit/gen_trim.py

typ:
	$(PYTHON) records/typ.py

# the single-insertion trim's monitor table from the trim readings at the crossings
monitor: gds
	$(PYTHON) records/monitor.py -j $(RECORD_JOBS)

trim:
	@test -n "$(MEAS)" || { echo "usage: make trim MEAS=meas.csv" >&2; exit 2; }
	$(PYTHON) -m romtherm.trim $(MEAS)

test:
	$(PYTHON) -m pytest -q tests

check: test gds
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || exit $$?; \
	done

# records/ from signoff sim runs, one core a run
RECORD_JOBS ?= 2
SAMPLES ?= 300
TRIMMED ?= 30
SHARE ?= 30
GAIN ?= $(TRIMMED)

corners: gds
	$(PYTHON) records/corners.py -j $(RECORD_JOBS)

mismatch: gds
	$(PYTHON) records/mismatch.py -j $(RECORD_JOBS) --samples $(SAMPLES) --trimmed $(TRIMMED) --share $(SHARE) --gain $(GAIN) $(if $(ONLY),--only $(ONLY))

# the start-up testbench on copies of the tracked files with the start-up faults of tests/faults
startup-fault:
	$(PYTHON) records/startup_fault.py -j $(RECORD_JOBS)

.PHONY: gds pictures
gds:
	$${PYTHON_EXE:-$(PYTHON)} layout/core.py

pictures: gds
	$${PYTHON_EXE:-$(PYTHON)} layout/picture.py

layout: gds
	$(SIGNOFF) run signoff/rt_startup.toml
	$(SIGNOFF) run signoff/rt_core.toml

PARTS ?= 1000

model: gds
	$(PYTHON) model/corners.py -j $(RECORD_JOBS) --parts $(PARTS)

datasheet: gds
	$(PYTHON) doc/datasheet.py --run $(or $(RUN),build/signoff/romtherm_trim) $(if $(NAME),--name "$(NAME)") $(DATASHEET_ARGS)
