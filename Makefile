PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := $(shell printf 'namespace eval shelf {}\nsource cells/library.tcl\nputs [dict keys $$shelf::library]\n' | tclsh)
GENERATORS := $(wildcard cells/*.tcl)
GENERATORS += mixer/pulse_gate.tcl mixer/sizes.tcl

.PHONY: all layouts netlists test unit signoff characterise characterise-lo passives study sizing area clean
.DELETE_ON_ERROR:

# signoff extract runs share its work folders, so they go one at a time
.NOTPARALLEL: netlists

all: layouts netlists

layouts: $(CELLS:%=build/gds/%.gds)

netlists: $(CELLS:%=build/extracted/%.spice)

# magic writes both the .mag and the GDS of one cell
build/gds/%.gds: $(GENERATORS)
	@mkdir -p build/log
	printf 'if {[catch {source cells/build.tcl; shelf::build $* build} message]} {puts stderr "build $*: $$message"; exit 1}\nquit -noprompt\n' \
	    | $(MAGIC) > build/log/$*.log 2>&1 || { tail -5 build/log/$*.log; exit 1; }
	@test -s $@ || { echo "build $*: magic wrote no GDS"; exit 1; }

# the quad's ring reads the quad's drawn outline
build/gds/guard_ring_quad.gds: build/gds/switch_quad_w20.gds

# the RC netlist that benches characterise, as signoff extracts it
build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/shelf.toml
	signoff extract signoff/shelf.toml $* > build/log/$*.extract.log 2>&1 || { tail -5 build/log/$*.extract.log; exit 1; }

# the block's own cells keep their schematics in mixer/
build/extracted/%.spice: build/gds/%.gds mixer/%.spice signoff/shelf.toml
	signoff extract signoff/shelf.toml $* > build/log/$*.extract.log 2>&1 || { tail -5 build/log/$*.extract.log; exit 1; }

test: all
	$(MAKE) unit
	$(MAKE) signoff

unit: all
	tclsh tests/run.tcl

signoff: layouts
	@status=0; signoff run signoff/shelf.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

characterise: all characterise-lo
	tclsh benches/quad/characterise.tcl

# the lo chain and pulse gate in both views at tt, ss_cold and ff_cold
characterise-lo: build/extracted/inverter_chain_lo.spice build/extracted/pulse_gate.spice
	tclsh benches/lo/characterise.tcl

passives: netlists
	tclsh benches/passives/check.tcl

# reads the cell areas of the last signoff run, and asks for make signoff when
# there is none
area:
	tclsh sizing/area.tcl

clean:
	rm -rf build

study:
	tclsh benches/study/report.tcl

# the sweep takes about half an hour on 8 cores, so it stays out of ci, which
# checks the sizes against the committed record instead
sizing:
	tclsh sizing/size_iq_mixer.tcl
