# tulvga build, tests and sign-off

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl layout test function logic signoff rules layout-png crossings flow datasheet pending ci clean

all: rtl

deps:
	scripts/install_deps.sh

rtl:
	$(MAKE) -C rtl

# block layouts, one script each, from the kit's PCells
PYTHON_EXE ?= $(shell python3 -c 'import klayout.db' 2>/dev/null && echo python3)
SG13G2_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BLOCKS := $(sort $(basename $(notdir $(filter-out layout/kit.py layout/rule_check.py,$(wildcard layout/*.py)))))

layout:
	@mkdir -p build/layout
	@for block in $(BLOCKS); do \
		if [ -n "$(PYTHON_EXE)" ]; then \
			$(PYTHON_EXE) layout/$$block.py || exit 1; \
		else \
			KLAYOUT_PATH=$(SG13G2_KLAYOUT) klayout -zz -n sg13g2 -r layout/$$block.py || exit 1; \
		fi; \
	done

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

# the own check of rules LU.b and wide-metal spacing on every drawn block
rules: layout
	@status=0; for block in $(BLOCKS); do \
		$(PYTHON_EXE) layout/rule_check.py build/layout/$$block.gds $$block || status=1; \
	done; exit $$status

layout-png: layout
	@for block in $(BLOCKS); do \
		$(PYTHON_EXE) scripts/layout_png.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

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
