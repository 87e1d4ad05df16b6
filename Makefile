CONFIG := signoff/yucca.toml
CORNER ?= tt_1v80_27
MAGIC  ?= magic
# the system's Python, where .ci/run installs numpy, scipy and matplotlib from Debian's packages
PYTHON ?= /usr/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn core: each cell has its script under layout/ and its configuration of kind analog
CORE_CELLS := ota cmfb holdsw rc_pair bias driver
CORE_GDS   := $(CORE_CELLS:%=build/layout/%.gds)

.PHONY: all typ hold-noise wake layouts core crossings plots test model-test model sweep-inl clean

all: typ

include rtl/logic.mk
include flow/flow.mk

# MAIN JOB
typ: cosim layouts
	signoff sim $(CONFIG) cal --corner tt_1v80_27

hold-noise: layouts
	signoff sim $(CONFIG) hold_noise --corner $(CORNER)

wake: cosim layouts
	signoff sim $(CONFIG) wake --corner $(CORNER)

# CORE
# Magic draws each cell; signoff runs its DRC, LVS and C-only extraction with the cell's own row,
# then the benches that the specification judges on the extracted core run at one corner
layouts: $(CORE_GDS) build/extracted/ota.spice

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null \
	  || (tail -20 build/layout/$*.log; false)
	test -f $@ || (tail -20 build/layout/$*.log; false)

# the amplifier's 384 fingers merged into 36 devices: mult carries the count into the kit's mismatch
# term, which M alone would leave at one finger's sigma
# Magic writes the parasitic caps in a different order on each extraction, which moved figures of the
# bypass benches between clean clones (doc/failures.md): they are sorted and renumbered here, so every
# clone simulates the same netlist
build/extracted/%.spice: build/layout/%.gds layout/extract.tcl
	mkdir -p build/extracted
	CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	  > build/extracted/$*.log 2>&1 < /dev/null || (tail -20 build/extracted/$*.log; false)
	{ grep -v '^C[0-9]* \|^\.ends' build/extracted/$*.merged.spice; \
	  grep '^C[0-9]* ' build/extracted/$*.merged.spice \
	  | awk '{if ($$2 > $$3) {t = $$2; $$2 = $$3; $$3 = t}; $$1 = ""; print}' \
	  | LC_ALL=C sort | awk '{print "C" NR-1 $$0}'; echo .ends; } \
	  | sed 's/ M=\([0-9]*\)$$/ M=\1 mult=\1/' > $@

core: layouts
	for cell in $(CORE_CELLS); do signoff run signoff/$$cell.toml || exit 1; done
	signoff sim $(CONFIG) hold_noise --corner $(CORNER)
	signoff sim $(CONFIG) settle --corner $(CORNER)

# CROSSINGS
# each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md)
CROSSINGS := ss_1v62_0_rclow ff_1v62_85_rchigh tt_1v80_27_rchigh tt_1v80_27_rclow
CROSSING_BENCHES := bias_start driver_ron rc_tau ota_ac holdsw_seq cmp_tb settle

crossings: layouts
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; done; done

# DATASHEET PLOTS
# transistor curves at typical: each bench's deck as signoff ran it, run again with its curves written
PLOT_CORNER := tt_1v80_27
plots: cosim layouts
	for bench in cal wake hold_noise; do \
	  signoff sim $(CONFIG) $$bench --corner $(PLOT_CORNER) || exit 1; done
	$(PYTHON) doc/plots/plots.py cal build/signoff/yucca.sim.cal/spec/cal/$(PLOT_CORNER)
	$(PYTHON) doc/plots/plots.py wake build/signoff/yucca.sim.wake/spec/wake/$(PLOT_CORNER)
	$(PYTHON) doc/plots/plots.py noise build/signoff/yucca.sim.hold_noise/spec/hold_noise/$(PLOT_CORNER)

# TESTS
# the INL, DNL and SNDR code against the transfers in tests/cases (ideal, bowed both ways, truncated,
# garbled): a failing test stops make test
# the model's translation and search against the logic's own bit dump
model-test: bits-dump
	$(PYTHON) tests/test_linearity.py
	$(PYTHON) tests/test_bits.py

# the logic's flow (two threads, about 6 minutes) runs beside the drawn blocks' configurations, which
# do not read it; the macro's configuration, whose benches flow and active read it, waits for it
test: model-test cosim layouts
	cat signoff/pending
	mkdir -p build
	$(MAKE) flow > build/flow.log 2>&1 & flow=$$!; \
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  signoff run $$config || status=1; done; \
	wait $$flow || { tail -30 build/flow.log; echo "make flow failed (build/flow.log)"; status=1; }; \
	signoff run $(CONFIG) || status=1; exit $$status

# MODEL
# the model fitted from the corner's own block runs, then the calibration pair in transistors at the
# radix its search finds; the bench's whole output is in its command.log
MODEL_LOG     = build/signoff/yucca.sim.model/spec/model/$(CORNER)/command.log
MODEL_FIGURES = relax_fit_error_lsb|inl_lsb|dnl_lsb|sndr_db|noise_uvrms|step_error_lsb|step_error_tr_lsb|agree_lsb
model: cosim layouts
	signoff sim $(CONFIG) model --corner $(CORNER)
	@grep -E '^($(MODEL_FIGURES)) = ' $(MODEL_LOG)

# the model at the five corners, with its own draws of the halves' radix mismatch (doc/sweep_inl.md)
sweep-inl: cosim layouts
	$(PYTHON) doc/sweep_inl.py

clean:
	rm -rf build
