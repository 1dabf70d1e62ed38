# tulvga build, tests and sign-off

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl layout test function logic signoff rules layout-png crossings flow datasheet pending ci clean

all: rtl

deps:
	scripts/install_deps.sh

rtl:
	$(MAKE) -C rtl

# fixed-gain stage layout, from the kit's PCells
PYTHON_EXE ?= $(shell python3 -c 'import klayout.db' 2>/dev/null && echo python3)
SG13G2_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	@mkdir -p build/layout
	@if [ -n "$(PYTHON_EXE)" ]; then \
		$(PYTHON_EXE) layout/fixed_gain_stage.py; \
	else \
		KLAYOUT_PATH=$(SG13G2_KLAYOUT) klayout -zz -n sg13g2 -r layout/fixed_gain_stage.py; \
	fi

test: deps rtl
	python3 -m unittest discover -s tests -v

# the main job: power-up, trim and a tone through the chain at tt
function: deps rtl layout
	signoff sim signoff/tulvga.toml function --corner tt

# calibration logic in Icarus: the testbench on the chain model and the reset test
logic:
	tests/logic/run.sh --strict

signoff: rtl layout
	@test -n "$(SIGNOFF_CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

# the own check of rules LU.b and wide-metal spacing on the drawn stage
rules: layout
	$(PYTHON_EXE) layout/rule_check.py build/layout/fixed_gain_stage.gds fixed_gain_stage

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/fixed_gain_stage.gds doc/fixed_gain_stage_layout.png

# crossings of the specification's ranges, outside CI; results in doc/crossings.rst
crossings: rtl layout
	scripts/crossings.sh

# calibration logic through the stock OpenROAD flow
flow:
	flow/run.sh

# the datasheet's tables, the README's results and the curves, from the last
# make signoff; RUN names that run in the files it writes
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet RUN='the run, in words'" >&2; exit 1; }
	python3 scripts/datasheet.py --label "$(RUN)"

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

ci:
	.ci/run

clean:
	$(MAKE) -C rtl clean
	rm -rf build
