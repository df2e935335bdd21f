# ketsi: build, sign off and test

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
XSCHEM := xschem --rcfile design/iref/xschemrc -n -s -q -x
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc

CELLS := iref_ptat iref_ctat
LAID_OUT := iref_ptat iref_ctat
BENCHES := ptat_dc ptat_supply ptat_temp ptat_startup ptat_leak ctat_dc ctat_supply ctat_temp ctat_startup ctat_leak ctat_loop sum_temp
CONFIGS := signoff/iref.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCH_DECKS := $(BENCHES:%=build/bench/%.spice)
STUDY_DECKS := build/netlist/iref_ctat_probe.spice build/bench/ctat_gate.spice
GDS := $(LAID_OUT:%=build/gds/%.gds)
NODESETS := build/sizing/nodeset/tt.spice

JOBS ?= $(shell nproc)

.PHONY: all netlists gds layout-check signoff test unit char model check-model sizing bench-size sim ratio \
	ctat-gate ctat-gate-ideal sum-temp-cases release pending clean

all: signoff

netlists: $(NETLISTS) $(BENCH_DECKS) $(STUDY_DECKS) $(NODESETS)

gds: $(GDS)

# cell netlists, written as subcircuits for LVS and the benches
build/netlist/%.spice: design/iref/%.sch design/iref/%.sym design/iref/sizing.tcl design/iref/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(dir $@) -N $(notdir $@) $<
	@bin/netlist-check $@ $*

# iref_ctat with the gates of MC on SDC and of the pull-up stack on SDU, for ctat_gate. The
# recipe fails unless exactly the subcircuit line, its pin list, XMC and XMPU1 to XMPU8 changed.
PROBE_LINES := *.PININFO .subckt XMC XMPU1 XMPU2 XMPU3 XMPU4 XMPU5 XMPU6 XMPU7 XMPU8

build/netlist/iref_ctat_probe.spice: build/netlist/iref_ctat.spice
	sed -e 's/^\.subckt iref_ctat \(.*\)/.subckt iref_ctat_probe \1 SDC SDU/' \
		-e 's/^\(\*\.PININFO .*\)/\1 SDC:B SDU:B/' \
		-e 's/^\(XMC [^ ]*\) SD /\1 SDC /' \
		-e 's/^\(XMPU[1-8] [^ ]*\) SD /\1 SDU /' $< > $@.new
	@changed=$$({ diff $< $@.new || [ $$? -eq 1 ]; } | sed -n 's/^> \([^ ]*\).*/\1/p' | LC_ALL=C sort | xargs); \
	if [ "$$changed" != "$(PROBE_LINES)" ] || grep -E '^X(MC|MPU[0-9]+) [^ ]+ SD ' $@.new; then \
		echo "$@: changed $$changed, where exactly $(PROBE_LINES) must change and no gate of" \
			"MC or MPU stay on SD" >&2; exit 1; fi
	@mv $@.new $@

# testbench decks
build/bench/%.spice: benches/iref/%.sch $(NETLISTS)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o $(dir $@) -N $(notdir $@) $<
	@bin/netlist-check $@

build/bench/ctat_gate.spice: benches/iref/iref_ctat_probe.sym build/netlist/iref_ctat_probe.spice

# ketsi's node voltages at each corner, where sum_temp's sweep starts
$(NODESETS): design/iref/sizing.tcl model/sg13g2.tcl $(wildcard ketsi/*.tcl ketsi/size/*.tcl)
	bin/ketsi nodeset iref --model model/sg13g2.tcl --sizing design/iref/sizing.tcl --out $(@D)

# layouts
build/gds/%.gds: layout/iref/%.tcl layout/lib.tcl layout/extblock.py design/iref/sizing.tcl
	@mkdir -p $(dir $@)
	$(MAGIC) $< </dev/null

layout-check: $(GDS)
	@for gds in $(GDS); do $(PYTHON_EXE) layout/ringcheck.py $$gds; done

# the model faults run the held-out proof, which reads the characterisation
signoff: netlists gds layout-check build/char/index.txt
	@for config in $(CONFIGS); do signoff run $$config; done

sim: netlists
	signoff sim signoff/iref.toml $(BENCH) --corner $(or $(CORNER),tt) --schematic

unit: netlists
	@tests/run.sh

# characterisation grid on the kit, one ngspice run a worker
CHARACTERISE := bin/ketsi characterise --jobs $(JOBS) --out build/char

char:
	$(CHARACTERISE)

build/char/index.txt: char/grid.tcl $(wildcard char/*.sch) ketsi/char.tcl
	$(CHARACTERISE)

# the model fitted again from the fresh tables must agree with the committed one
model:
	bin/ketsi fit --jobs $(JOBS) --char build/char --out build/model/sg13g2.tcl --compare model/sg13g2.tcl

# held-out proof of the committed model; its plot is committed in doc/
check-model:
	bin/ketsi check model --model model/sg13g2.tcl --char build/char --pending signoff/pending \
		--table build/check/model.txt --slope-table build/check/slope.txt --gate-table build/check/gate.txt \
		--plot build/check/model_gmid.svg
	cmp build/check/model_gmid.svg doc/model_gmid.svg

# The sizing written again from the committed model must equal the committed file, and every
# shortfall of it must stand in signoff/pending with its figure.
sizing:
	@mkdir -p build/sizing
	bin/ketsi size iref --model model/sg13g2.tcl --keep design/iref/sizing.tcl --out build/sizing/sizing.tcl \
		--pending signoff/pending | tee build/sizing/table.txt
	cmp build/sizing/sizing.tcl design/iref/sizing.tcl

# wall time, model and gate-law evaluations and candidates of the search on one core
bench-size:
	@mkdir -p build/sizing
	taskset -c 0 bin/ketsi size iref --model model/sg13g2.tcl --keep design/iref/sizing.tcl \
		--out build/sizing/bench.tcl --bench 1 | grep '^bench-size'

# The summing ratio held against ngspice: sum_temp at the nine corners, one folder a run, then
# ketsi's b/a beside the one solved on the simulated loop currents. A run that fails its checks
# leaves its log and table, and ketsi ratio names every fault.
RATIO_CORNERS := tt ss_cold ff_hot ss_cold_rbcs ff_hot_lv_rwcs sf_cold_lv fs_cold_lv sf_hot fs_hot

ratio: netlists
	@rm -rf build/ratio && mkdir -p build/ratio/tables
	@echo $(RATIO_CORNERS) | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c \
		'signoff sim signoff/iref_crossings.toml sum_temp --corner {} --schematic -j 1 --out build/ratio/{} \
		> build/ratio/{}.out 2>&1 || true'
	@for corner in $(RATIO_CORNERS); do \
		run=build/ratio/$$corner/spec/sum_temp/$$corner; \
		cp $$run/sum_temp_table.txt build/ratio/tables/$$corner.txt 2>/dev/null || true; \
		cp $$run/run.log build/ratio/tables/$$corner.log.txt 2>/dev/null || true; \
	done
	bin/ketsi ratio --tables build/ratio/tables --pending signoff/pending | tee build/ratio/ratio.txt

# Gate current on SD, a study of signoff/iref_crossings.toml that the sign-off never runs: ctat_gate
# at the nine corners, one folder a run and three runs at a time, its lines in build/gate/ctat_gate.txt.
GATE := build/gate
GATE_JOBS := 3

ctat-gate: netlists
	@rm -rf $(GATE)/ctat_gate && mkdir -p $(GATE)/ctat_gate
	@echo $(RATIO_CORNERS) | tr ' ' '\n' | xargs -P $(GATE_JOBS) -I{} sh -c \
		'signoff sim signoff/iref_crossings.toml ctat_gate --corner {} --schematic -j 1 --out $(GATE)/ctat_gate/{} \
		> $(GATE)/ctat_gate/{}.out 2>&1 || true'
	@{ echo "# make ctat-gate at commit $$(git rev-parse --short HEAD)"; \
	for corner in $(RATIO_CORNERS); do \
		grep "^ctat_gate $$corner: " $(GATE)/ctat_gate/$$corner.out || echo "ctat_gate $$corner: no line"; \
	done; } | tee $(GATE)/ctat_gate.txt
	@if grep -v '^#' $(GATE)/ctat_gate.txt | grep -v 'c_mc_pf=' >/dev/null; then \
		echo "ctat-gate: a run gave no figures, see $(GATE)/ctat_gate" >&2; exit 1; fi

# The reference run: a copy of the cell netlist for each corner with MC replaced by an ideal
# capacitor of c_mc_pf, MC's capacitance that ctat_gate reads at that corner, and a copy of the
# crossings configuration that names it, both under build/gate/ideal. ctat_dc, ctat_supply and
# ctat_loop (both kicks) run on the cell as drawn and on the copy, and build/gate/ctat_gate_ideal.txt
# holds their lines and a table of the two side by side.
IDEAL := $(GATE)/ideal
IDEAL_RUNS := ctat_dc ctat_supply ctat_loop:kick=0 ctat_loop:kick=1

ctat-gate-ideal: ctat-gate
	@rm -rf $(IDEAL) && mkdir -p $(IDEAL)/runs
	@for corner in $(RATIO_CORNERS); do \
		farads=$$(sed -n "s/^ctat_gate $$corner: .*c_mc_pf=\([0-9.e+-]*\).*/\1p/p" $(GATE)/ctat_gate.txt); \
		[ -n "$$farads" ] || { echo "ctat-gate-ideal: no c_mc_pf at $$corner" >&2; exit 1; }; \
		mkdir -p $(IDEAL)/$$corner; \
		sed "s/^XMC [^ ]* \([^ ]*\) \([^ ]*\) .*/CMC \1 \2 $$farads/" build/netlist/iref_ctat.spice \
			> $(IDEAL)/$$corner/iref_ctat.spice; \
		sed "s#^schematic = \"build/netlist/iref_ctat.spice\"#schematic = \"$(IDEAL)/$$corner/iref_ctat.spice\"#" \
			signoff/iref_crossings.toml > $(IDEAL)/$$corner/ideal.toml; \
		cell=$$({ diff build/netlist/iref_ctat.spice $(IDEAL)/$$corner/iref_ctat.spice || true; } | grep '^[<>]' | xargs); \
		config=$$({ diff signoff/iref_crossings.toml $(IDEAL)/$$corner/ideal.toml || true; } | grep -c '^>' || true); \
		case "$$cell" in "< XMC VSS SD VSS VSS "*" > CMC SD VSS $$farads") ;; \
			*) echo "ctat-gate-ideal: $$corner changed '$$cell'" >&2; exit 1;; esac; \
		[ "$$config" = 1 ] || { echo "ctat-gate-ideal: $$corner changed $$config lines of the configuration" >&2; exit 1; }; \
	done
	@for corner in $(RATIO_CORNERS); do for variant in mc ideal; do for run in $(IDEAL_RUNS); do \
		echo $$variant $$corner $$run; done; done; done | xargs -P $(GATE_JOBS) -L 1 sh -c \
		'config=signoff/iref_crossings.toml; [ $$0 = mc ] || config=$(IDEAL)/$$1/ideal.toml; \
		bench=$${2%:*}; at=; [ $$bench = $$2 ] || at="--at $${2#*:}"; folder=$(IDEAL)/runs/$$0_$$1_$$(echo $$2 | tr : _ | tr -d =); \
		signoff sim $$config $$bench --corner $$1 --schematic -j 1 $$at --out $$folder > $$folder.out 2>&1 || true'
	@{ echo "# make ctat-gate-ideal at commit $$(git rev-parse --short HEAD)"; \
	for corner in $(RATIO_CORNERS); do for variant in mc ideal; do for run in $(IDEAL_RUNS); do \
		bench=$${run%:*}; out=$(IDEAL)/runs/$${variant}_$${corner}_$$(echo $$run | tr : _ | tr -d =).out; \
		sed -n "s/^$$bench $$corner[ :]/$$variant &/p" $$out | grep . || echo "$$variant $$bench $$corner: no line"; \
	done; done; done; } > $(GATE)/ctat_gate_ideal.txt
	@bin/gate-table $(GATE)/ctat_gate.txt $(GATE)/ctat_gate_ideal.txt \
		| tee -a $(GATE)/ctat_gate_ideal.txt
	@if grep -E ': (no line|ngspice)' $(GATE)/ctat_gate_ideal.txt; then \
		echo "ctat-gate-ideal: the runs above gave no figures, see $(IDEAL)/runs" >&2; exit 1; fi

# The logs and tables of sum_temp kept in tests/cases for the checks: R5.4 (16 units of MC at
# ss_cold_rbcs) from the bench's former nodesets and from ketsi's, and tt from the former ones.
# The recipe fails unless the former runs are refused and ketsi's passes.
CASES := build/cases
FORMER := '* the nodesets of sum_temp before ketsi wrote them\n.nodeset v(RCT)=0.3 v(SD)=0.4\n'

sum-temp-cases: netlists
	@rm -rf $(CASES) && mkdir -p $(CASES)/netlist $(CASES)/bench $(CASES)/former $(HOME)/.xschem
	sed 's/^set ctat_c_m .*/set ctat_c_m       16/' design/iref/sizing.tcl > $(CASES)/sizing.tcl
	cp design/iref/xschemrc $(CASES)/xschemrc
	for cell in $(CELLS); do xschem --rcfile $(CASES)/xschemrc -n -s -q -x \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o $(CASES)/netlist/ -N $$cell.spice design/iref/$$cell.sch; done
	xschem --rcfile $(CASES)/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(CASES)/bench/ \
		-N sum_temp.spice benches/iref/sum_temp.sch
	bin/ketsi nodeset iref --sizing $(CASES)/sizing.tcl --out $(CASES)/nodeset
	printf $(FORMER) > $(CASES)/former/ss_cold_rbcs.spice
	printf $(FORMER) > $(CASES)/former/tt.spice
	sed -e 's#build/netlist/#$(CASES)/netlist/#' -e 's#--deck build/bench/#--deck $(CASES)/bench/#' \
		-e 's#--nodeset build/sizing/nodeset#--nodeset $(CASES)/nodeset#' signoff/iref_crossings.toml > $(CASES)/ketsi.toml
	sed -e 's#--nodeset build/sizing/nodeset#--nodeset $(CASES)/former#' signoff/iref_crossings.toml > $(CASES)/former_tt.toml
	sed -e 's#--nodeset $(CASES)/nodeset#--nodeset $(CASES)/former#' $(CASES)/ketsi.toml > $(CASES)/former.toml
	! signoff sim $(CASES)/former.toml sum_temp --corner ss_cold_rbcs --schematic -j 1 --out $(CASES)/r54_former
	signoff sim $(CASES)/ketsi.toml sum_temp --corner ss_cold_rbcs --schematic -j 1 --out $(CASES)/r54_ketsi
	! signoff sim $(CASES)/former_tt.toml sum_temp --corner tt --schematic -j 1 --out $(CASES)/tt_former
	@head="# written by make sum-temp-cases at commit $$(git rev-parse --short HEAD)"; \
	for run in r54_former:ss_cold_rbcs r54_ketsi:ss_cold_rbcs tt_former:tt; do \
		name=$${run%%:*}; corner=$${run##*:}; folder=$(CASES)/$$name/spec/sum_temp/$$corner; \
		{ echo "$$head, $$name at $$corner"; cat $$folder/run.log; } > tests/cases/sum_temp_$${name}_log.txt; \
		{ echo "$$head, $$name at $$corner"; cat $$folder/sum_temp_table.txt; } > tests/cases/sum_temp_$${name}_table.txt; \
	done

# A release needs signoff's release bars and no row of the project's own in the pending list.
release: test
	@if grep -q '^ketsi:' signoff/pending; then \
		echo "release: signoff/pending holds $$(grep -c '^ketsi:' signoff/pending) ketsi: rows"; exit 1; fi
	@for config in $(CONFIGS); do signoff run $$config --release; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit char model check-model sizing ratio signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
