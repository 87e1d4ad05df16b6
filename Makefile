CONFIG := signoff/yucca.toml
CORNER ?= tt_1v80_27
MAGIC  ?= magic
# the system's Python, where .ci/run installs numpy, scipy and matplotlib from Debian's packages
PYTHON ?= /usr/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn core: each cell has its script under layout/ and its configuration of kind analog
CORE_CELLS := ota cmfb holdsw rc_pair holdseq cmfb_phase comparator bias driver
CORE_GDS   := $(CORE_CELLS:%=build/layout/%.gds)

.PHONY: all typ hold-noise wake layouts core crossings plots test model-test model sweep-inl mim-unit clean

all: typ

include rtl/logic.mk
include flow/flow.mk

# MAIN JOB
# the nominal case alone (signoff sim would also run the bench's mismatch samples), then its figures
CAL_LOG = build/signoff/yucca.sim.cal/spec/cal/tt_1v80_27/run.log
typ: cosim layouts
	signoff sim $(CONFIG) cal --corner tt_1v80_27 --samples 0
	@awk -F ' = ' '$$1 ~ /^(radix|m_bits|pair_code_b|step_error_lsb|ramp_err_lsb|gain_error_pct|offset_mv|i_cal_ua|i_ramp_ua)$$/ \
	  { value[$$1] = $$2 } END { \
	  printf "\nmake typ, tt_1v80_27, the whole macro on transistors (drawn blocks extracted)\n"; \
	  split("radix m_bits pair_code_b step_error_lsb ramp_err_lsb gain_error_pct offset_mv i_cal_ua i_ramp_ua", names, " "); \
	  for (i = 1; i <= 9; i++) { if (!(names[i] in value)) { print "missing figure " names[i]; bad = 1 } \
	    else printf "  %-16s %s\n", names[i], value[names[i]] } exit bad }' $(CAL_LOG)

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
# Junction areas come from the unmerged extraction, summed over each device's fingers
# (layout/junctions.py), because the merged one repeats one finger's M times.
build/extracted/%.spice: build/layout/%.gds layout/extract.tcl layout/junctions.py
	mkdir -p build/extracted
	CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	  > build/extracted/$*.log 2>&1 < /dev/null || (tail -20 build/extracted/$*.log; false)
	$(PYTHON) layout/junctions.py build/extracted/$*.merged.spice build/extracted/$*.fingers.spice \
	  > build/extracted/$*.junctions.spice
	{ grep -v '^C[0-9]* \|^\.ends' build/extracted/$*.junctions.spice; \
	  grep '^C[0-9]* ' build/extracted/$*.junctions.spice \
	  | awk '{if ($$2 > $$3) {t = $$2; $$2 = $$3; $$3 = t}; $$1 = ""; print}' \
	  | LC_ALL=C sort | awk '{print "C" NR-1 $$0}'; echo .ends; } \
	  | sed 's/ M=\([0-9]*\)$$/ M=\1 mult=\1/' > $@

core: layouts
	for cell in $(CORE_CELLS); do signoff run signoff/$$cell.toml || exit 1; done
	signoff sim $(CONFIG) hold_noise --corner $(CORNER)
	signoff sim $(CONFIG) settle --corner $(CORNER)

# MIM UNIT
# Magic's extraction of a bare unit: the kit's model gives 2 fF/um2 over (w + 0.15 um) (l + 0.15 um);
# a cap between the plates beside the device is counted twice (signoff/pending, mim_plate_cap)
mim-unit:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/mim_unit.tcl > build/mim_unit.log 2>&1 < /dev/null \
	  || (tail -20 build/mim_unit.log; false)
	@awk '/^X0 / { device = 1 } /^C[0-9]+ c1_/ && $$3 ~ /^m3_/ { plate = $$4 + 0 } \
	  END { model = 2 * 15.95 * 15.95; if (!device || plate == 0) { print "mim-unit: no unit or no plate cap read"; exit 1 } \
	  printf "mim_unit_model_ff = %.1f\nmim_unit_plate_ff = %.2f\nmim_unit_plate_pct = %.2f\n", model, plate, 100 * plate / model }' \
	  build/mim_unit/mim_unit.spice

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
test: model-test mim-unit cosim layouts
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
MODEL_FIGURES = relax_fit_error_lsb|inl_lsb|inl_noiseless_lsb|radix_code|best_radix_code|dnl_lsb|sndr_db|noise_uvrms|step_error_lsb|step_error_tr_lsb|agree_lsb
model: cosim layouts
	signoff sim $(CONFIG) model --corner $(CORNER)
	@grep -E '^($(MODEL_FIGURES)) = ' $(MODEL_LOG)

# the model at the five corners, with its own draws of the halves' radix mismatch (doc/sweep_inl.md)
sweep-inl: cosim layouts
	$(PYTHON) doc/sweep_inl.py

clean:
	rm -rf build
