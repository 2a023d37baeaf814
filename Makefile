XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := igd_driver igd_core igd_bias igd_enable
DRAWN := igd_core igd_driver igd_bias igd_enable
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := function drive_hp drive_lp sparam quiescent peak cmz tracking bias_loop disabled levels
QUICK := function drive_hp drive_lp sparam
PYTHON ?= python3

.PHONY: all quick netlists symbols layout extract lef figures curves tt schematic docs test pytest signoff verdicts loadpull crossed lpstudy clean

all: quick

netlists: $(NETLISTS) build/sch/igloo_drive_sch.spice

# xschem writes into HOME and can exit 0 without a netlist where HOME has no .xschem, so it gets a home
# of its own under build/ and the output is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem_home/.xschem build/xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# leaf symbols made by xschem's own symbol generator from copies of the schematics
symbols: $(CELLS:%=build/symbols/%.sym)

build/symbols/%.sym: xschem/%.sch
	@mkdir -p build/symbols
	cp $< build/symbols/$*.sch
	awk -f $$(dirname $$(command -v xschem))/../share/xschem/make_sym.awk build/symbols/$*.sch > /dev/null
	@grep -q '^K {type=subcircuit' $@ || { echo "no subcircuit symbol in $@"; exit 1; }

# schematic copies under other names, so that no layout replaces them, with the drawn cells' wire loads
WIRES := $(wildcard spice/*_wires.spice)
build/sch/igloo_drive_sch.spice: $(NETLISTS) spice/igloo_drive.spice $(WIRES)
	@mkdir -p build/sch
	cat $(NETLISTS) spice/igloo_drive.spice | sed -E 's/\<(igd_driver|igd_core|igd_bias|igd_enable|igloo_drive)\>/\1_sch/g' \
	  | awk '/^\.subckt [a-z_]+_sch /{wires="spice/" substr($$2, 1, length($$2) - 4) "_wires.spice"} \
	    /^\.ends/ && wires {while ((getline line < wires) > 0) print line; wires=""} {print}' > $@
	@test $$(grep -c '^cwire_' $@) -eq $$(cat /dev/null $(WIRES) | grep -c '^cwire_') || { echo "wire loads not placed in $@"; exit 1; }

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

# the committed plots of the drawn cells, with KLayout's Python
figures: $(DRAWN:%=doc/figures/%_layout.png)

doc/figures/%_layout.png: build/gds/%.gds build/xschem/%.spice layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/$*.gds build/xschem/$*.spice $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@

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

# the README's and the datasheet's tables, from a finished run of the whole configuration in RUN_ROOT
RUN_ROOT ?= .
LABEL ?= the run of signoff run signoff/igloo_drive.toml in $(RUN_ROOT)
docs:
	$(PYTHON) -m igloo.report --write $(RUN_ROOT)/build/signoff/igloo_drive --label "$(LABEL)" \
	  --lef $(DRAWN:%=$(RUN_ROOT)/build/lef/%.lef)

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed whole when it ends,
# and every one runs even after another fails.
signoff: netlists extract lef
	@mkdir -p build/logs
	@$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_CONFIGS)) -Otarget $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	@signoff run signoff/$*.toml > build/logs/signoff_$*.log 2>&1; status=$$?; cat build/logs/signoff_$*.log; exit $$status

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
