XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := igd_driver igd_core igd_bias igd_enable
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := function drive_hp drive_lp sparam quiescent peak cmz
PYTHON ?= python3

.PHONY: all netlists layout extract figures tt schematic test pytest signoff loadpull crossed clean

all: tt

netlists: $(NETLISTS) build/sch/igloo_drive_sch.spice

# xschem can exit 0 without writing a netlist where HOME has no .xschem, so the folder is made and the output checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# schematic copies under other names, so that no layout replaces them
build/sch/igloo_drive_sch.spice: $(NETLISTS) spice/igloo_drive.spice
	@mkdir -p build/sch
	cat $(NETLISTS) spice/igloo_drive.spice | sed -E 's/\<(igd_driver|igd_core|igd_bias|igd_enable|igloo_drive)\>/\1_sch/g' > $@

layout: build/gds/igd_core.gds

extract: build/extracted/igd_core.spice

# Magic can exit 0 after a failed script, so each output is checked
build/gds/igd_core.gds: layout/igd_core.tcl
	@mkdir -p build && rm -f $@
	$(MAGIC) layout/igd_core.tcl < /dev/null > build/igd_core_layout.log 2>&1 || { cat build/igd_core_layout.log; exit 1; }
	@test -s $@ || { cat build/igd_core_layout.log; echo "no $@"; exit 1; }

build/extracted/igd_core.spice: build/gds/igd_core.gds layout/extract.tcl layout/merge_fingers.py
	@rm -f build/extracted/igd_core_fingers.spice $@
	$(MAGIC) layout/extract.tcl < /dev/null > build/igd_core_extract.log 2>&1 || { cat build/igd_core_extract.log; exit 1; }
	@grep -qi '^\.subckt igd_core gp gn ct_main outp outn vb_main vb_aux vdd vss$$' build/extracted/igd_core_fingers.spice \
	  || { cat build/igd_core_extract.log; echo "no igd_core subcircuit with its ports in order"; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/igd_core_fingers.spice $@

# the committed plot of the layout is made here, with KLayout's Python
figures: build/gds/igd_core.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/igd_core.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/figures/igd_core_layout.png

tt: netlists
	@status=0; for bench in $(BENCHES); do signoff sim signoff/igloo_drive.toml $$bench --corner tt || status=1; done; exit $$status

# every bench on the schematic of every cell at the three corners, for the results table beside the extracted run
schematic: netlists
	signoff sim signoff/igloo_drive.toml $(BENCHES) --schematic --corner tt,ss,ff --out build/schematic

# T3's primary and the auxiliary width, each point drawn and extracted
loadpull: netlists
	$(PYTHON) -m igloo.load_pull

# each block's shortest bench at four corners that cross process, passives, supply and temperature
crossed: netlists extract
	$(PYTHON) -m igloo.crossed

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists extract
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
