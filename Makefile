XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := igd_driver igd_core igd_bias igd_enable
DRAWN := igd_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := function drive_hp drive_lp sparam quiescent peak cmz tracking bias_loop disabled
QUICK := function drive_hp drive_lp sparam
PYTHON ?= python3

.PHONY: all quick netlists layout extract lef figures curves tt schematic test pytest signoff verdicts loadpull crossed lpstudy clean

all: quick

netlists: $(NETLISTS) build/sch/igloo_drive_sch.spice

# xschem writes into HOME and can exit 0 without a netlist where HOME has no .xschem, so it gets a home
# of its own under build/ and the output is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem_home/.xschem build/xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# schematic copies under other names, so that no layout replaces them, with the drawn core's wire loads
build/sch/igloo_drive_sch.spice: $(NETLISTS) spice/igloo_drive.spice spice/igd_core_wires.spice
	@mkdir -p build/sch
	cat $(NETLISTS) spice/igloo_drive.spice | sed -E 's/\<(igd_driver|igd_core|igd_bias|igd_enable|igloo_drive)\>/\1_sch/g' \
	  | awk -v wires=spice/igd_core_wires.spice '/^\.subckt igd_core_sch /{core=1} /^\.ends/ && core {while ((getline line < wires) > 0) print line; core=0} {print}' > $@
	@test $$(grep -c '^cwire_' $@) -eq $$(grep -c '^cwire_' spice/igd_core_wires.spice) || { echo "wire loads not placed in igd_core_sch"; exit 1; }

layout: $(DRAWN:%=build/gds/%.gds)

extract: $(DRAWN:%=build/extracted/%.spice)

lef: $(DRAWN:%=build/lef/%.lef)

# Magic can exit 0 after a failed script, so each output is checked
build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build && rm -f $@
	$(MAGIC) layout/$*.tcl < /dev/null > build/$*_layout.log 2>&1 || { cat build/$*_layout.log; exit 1; }
	@test -s $@ || { cat build/$*_layout.log; echo "no $@"; exit 1; }

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice layout/extract.tcl layout/merge_fingers.py
	@rm -f build/extracted/$*_fingers.spice $@
	CELL=$* $(MAGIC) layout/extract.tcl < /dev/null > build/$*_extract.log 2>&1 || { cat build/$*_extract.log; exit 1; }
	@ports=$$(grep -i -m 1 '^\.subckt $* ' build/xschem/$*.spice); \
	  grep -qix "$$ports" build/extracted/$*_fingers.spice \
	  || { cat build/$*_extract.log; echo "no $* subcircuit with the schematic's ports in order"; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*_fingers.spice $@

build/lef/%.lef: build/gds/%.gds build/xschem/%.spice layout/lef.tcl
	@rm -f $@
	CELL=$* $(MAGIC) layout/lef.tcl < /dev/null > build/$*_lef.log 2>&1 || { cat build/$*_lef.log; exit 1; }
	@grep -q '^MACRO $*$$' $@ || { cat build/$*_lef.log; echo "no macro $* in $@"; exit 1; }

# the committed plot of the layout is made here, with KLayout's Python
figures: build/gds/igd_core.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/igd_core.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/figures/igd_core_layout.png

# one run of each main bench at tt, 1.5 V, 27 C, with no supply or temperature sweep and no mismatch
quick: netlists extract
	@signoff sim signoff/igloo_drive.toml $(QUICK) --corner tt --at vdd=1.5 --at temp=27 --samples 0 --out build/quick > build/quick.log; \
	  status=$$?; $(PYTHON) -m igloo.report --brief --values build/quick/spec/values.csv || { cat build/quick.log; exit 1; }; \
	  tail -n 1 build/quick.log; exit $$status

# the datasheet's curves: the model and the s-parameters at each corner's own supply and temperature
curves: netlists extract
	signoff sim signoff/igloo_drive.toml model --corner tt,ss,ff --out build/curves/model
	signoff sim signoff/igloo_drive.toml sparam --corner tt --at vdd=1.5 --at temp=27 --out build/curves/sparam_tt
	signoff sim signoff/igloo_drive.toml sparam --corner ss --at vdd=1.35 --at temp=-40 --out build/curves/sparam_ss
	signoff sim signoff/igloo_drive.toml sparam --corner ff --at vdd=1.65 --at temp=-40 --out build/curves/sparam_ff
	$(PYTHON) doc/figures/curves.py build/curves doc/figures

# every bench at the typical corner over its supply and temperature sweep, with mismatch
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

# low-power options against high power at 6 dB below its output at 3 dBm, each drawn and extracted in a copy
lpstudy:
	$(PYTHON) -m igloo.lp_study

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration is run even after one fails, each into its own log, which is printed whole
signoff: netlists extract lef
	@mkdir -p build/logs; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff_$$name.log 2>&1 || status=1; \
	  cat build/logs/signoff_$$name.log; \
	done; exit $$status

# the last line of each configuration's run, after the pending list
verdicts:
	@echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending || true
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  printf '%s: %s\n' $$config "$$(tail -n 1 build/logs/signoff_$$name.log 2>/dev/null || echo 'no log, not run')"; \
	done

test: pytest signoff

clean:
	rm -rf build
