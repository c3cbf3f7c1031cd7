MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = csa
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all layout test check signoff clean

all: layout signoff

layout: $(GDS)

build/gds/%.gds: layout/%.tcl $(wildcard ratcsa/*.tcl)
	mkdir -p build/gds build/mag
	$(MAGIC) $< </dev/null >build/gds/$*.log 2>&1 || { tail -n 40 build/gds/$*.log; exit 1; }
	test -s $@

check: layout
	tclsh checks/csa_levels.tcl

test: layout
	@status=0; \
	$(MAGIC) tests/all.tcl </dev/null || status=1; \
	signoff run signoff/pasa.toml || status=1; \
	exit $$status

signoff: layout
	signoff run signoff/pasa.toml

clean:
	rm -rf build
