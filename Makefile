PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# signoff's fault copies keep file times, so the stamp spares them a reinstall
STAMP := $(VENV)/installed

SPECS := $(wildcard specs/*.yaml)
CELLS := $(patsubst specs/%.yaml,%,$(SPECS))

.PHONY: all units render magic test check-layout clean

all: render units magic

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# rppd and npn13G2 units come from the kit's PCells
units: $(STAMP)
	$(PYTHON) -m sasprim.units $(SPECS)

render: $(STAMP)
	$(PYTHON) -m sasprim.render $(SPECS)

# magic never re-renders, so a patched script in layout/ is drawn as it stands
magic:
	@mkdir -p build/gds build/lef build/log
	@for cell in $(CELLS); do \
		rm -f build/gds/$$cell.gds; \
		echo "magic layout/$$cell.tcl"; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
			> build/log/$$cell.magic.log 2>&1 < /dev/null; \
		if [ ! -s build/gds/$$cell.gds ] || grep -q "^Error\|error while" build/log/$$cell.magic.log; then \
			tail -20 build/log/$$cell.magic.log; \
			echo "magic failed on $$cell"; exit 1; \
		fi; \
	done

test: $(STAMP)
	$(PYTHON) -m pytest -q

check-layout: $(STAMP)
	@status=0; for cell in $(CELLS); do \
		$(PYTHON) -m sasprim.check $$cell || status=1; \
	done; exit $$status

clean:
	rm -rf build
