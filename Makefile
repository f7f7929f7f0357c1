# okaweave

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LIBRARY := lib/okaweave.tcl $(wildcard lib/*.tcl lib/draw/*.tcl)
PRIMS := \
	pair_interdigitated_small pair_interdigitated_medium pair_interdigitated_large \
	pair_centroid_small pair_centroid_medium pair_centroid_large pair_centroid_medium_ring \
	pair_interdigitated_least pair_interdigitated_widest pair_interdigitated_most \
	pair_centroid_least pair_centroid_widest pair_centroid_most \
	pair_interdigitated_pfet pair_centroid_pfet \
	pair_quad_small pair_quad_input pair_quad_most \
	mirror_nfet_small mirror_nfet_medium mirror_nfet_large \
	mirror_pfet_small mirror_pfet_medium mirror_pfet_large \
	mirror_nfet_most mirror_pfet_most \
	ring_ptap_small ring_ptap_medium ring_ptap_large \
	ring_nwell_small ring_nwell_medium ring_nwell_large \
	mim_array_small mim_array_medium mim_array_large \
	mim_array_cc mim_array_ccm \
	mim_array_cc_bare mim_array_ccm_bare \
	res_array_small res_array_medium res_array_large \
	pnp_array_small pnp_array_medium pnp_array_large
# every signoff run of make check: the FBDDA on its layout, and again on
# its schematic with the pre-layout loads, whose ROW/schematic items gate
SIGNOFF_RUNS := signoff/prims.toml signoff/fbdda.toml \
	"signoff/fbdda.toml -D view=schematic -D layout= -D extracted= -D levels=build/fbdda/levels.spice -D judged=.schematic"

FBDDA_CORNERS := tt ss_cold_low ss_hot_low sf_cold_low ff_cold_high ff_hot_high fs_hot_high
SIZING := fbdda/sizing

.PHONY: all prims fbdda layout picture schematic check test signoff clean characterise sizing wl-study cm-variance $(PRIMS)
.DELETE_ON_ERROR:

all: prims fbdda layout

prims: $(PRIMS)

# one rule per library cell
$(PRIMS): %: build/gds/%.gds

# Magic ends with status 0 after a script error, so every view is
# checked after the run.
build/gds/%.gds: prims/build.tcl prims/sizes.tcl $(LIBRARY)
	@mkdir -p build/log
	@rm -f build/gds/$*.gds build/spice/$*.spice build/prims/$*.dict
	OKAWEAVE_CELL=$* $(MAGIC) prims/build.tcl </dev/null >build/log/$*.log 2>&1 \
		|| { cat build/log/$*.log; exit 1; }
	@test -s build/spice/$*.spice && test -s build/prims/$*.dict && test -s $@ \
		|| { cat build/log/$*.log; echo "build: $* left no views"; exit 1; }

# FBDDA netlist for sign-off on the schematic, and the levels that
# every bench reads
fbdda: build/fbdda/fbdda.spice build/fbdda/levels.spice build/fbdda/levels_layout.spice

build/fbdda/levels.spice: fbdda/benches/levels.tcl $(SIZING)/design.tcl $(SIZING)/extract.tcl
	tclsh fbdda/benches/levels.tcl $@

# the extracted netlist carries its own wiring
build/fbdda/levels_layout.spice: fbdda/benches/levels.tcl $(SIZING)/design.tcl $(SIZING)/extract.tcl
	tclsh fbdda/benches/levels.tcl --layout $@

build/fbdda/fbdda.spice: fbdda/fbdda.sch fbdda/netlist.tcl fbdda/xschemrc
	tclsh fbdda/netlist.tcl fbdda/fbdda.sch $@ fbdda "VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS"

# FBDDA layout from the library and the hand sizing; the drawn area is
# printed against the plan's budget and the area row
LAYOUT_BUDGET := 12000
AREA_ROW := 20000
layout: build/layout/fbdda.gds build/layout/fbdda_rc.spice

build/layout/fbdda.gds: fbdda/layout.tcl $(SIZING)/design.tcl $(LIBRARY)
	@mkdir -p build/log
	@rm -f $@
	OKAWEAVE_LAYOUT_DIR=build/layout $(MAGIC) fbdda/layout.tcl </dev/null >build/log/layout.log 2>&1 \
		|| { cat build/log/layout.log; exit 1; }
	@test -s $@ || { cat build/log/layout.log; echo "layout: no GDS written"; exit 1; }
	@grep '^layout:' build/log/layout.log
	@awk '/^layout: fbdda drawn/ { area = $$(NF - 1); \
		printf "layout: %.0f um2 is %.0f %% of the %d um2 budget and %.0f %% of the %d um2 row\n", \
			area, 100 * area / $(LAYOUT_BUDGET), $(LAYOUT_BUDGET), 100 * area / $(AREA_ROW), $(AREA_ROW) }' build/log/layout.log

# signoff's extraction with resistance, with the supply meshes lumped,
# for every bench on the layout
build/layout/fbdda_rc.spice: build/layout/fbdda.gds build/fbdda/fbdda.spice fbdda/supplies.tcl signoff/fbdda.toml
	signoff extract signoff/fbdda.toml fbdda -D extracted= --out build/signoff/extract-fbdda --to build/extracted
	tclsh fbdda/supplies.tcl build/extracted/fbdda.spice $@

# picture of the built layout for the README, committed
picture: build/layout/fbdda.gds fbdda/picture.py
	$(PYTHON_EXE) fbdda/picture.py build/layout/fbdda.gds fbdda/layout.png \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# fbdda.sch is typed out from the hand sizing and committed; run this
# after a change to design.tcl or schematic.tcl
schematic:
	tclsh fbdda/schematic.tcl fbdda/fbdda.sch

check: sizing test signoff

# print each step's time for the run budget
test: all
	@started=$$(date +%s); status=0; tclsh tests/all.tcl || status=$$?; \
		echo "test: $$(( $$(date +%s) - started )) s"; exit $$status

signoff: all
	@status=0; for run in $(SIGNOFF_RUNS); do \
		started=$$(date +%s); \
		signoff run $$run || status=1; \
		echo "signoff: $$run $$(( $$(date +%s) - started )) s"; \
	done; exit $$status

# drawn area of every FBDDA cell for the hand sizing
build/sizing/cells.tcl: $(SIZING)/cells.tcl $(SIZING)/design.tcl prims/benches/gds_bbox.tcl $(LIBRARY)
	@mkdir -p build/log
	OKAWEAVE_CELLS_OUT=$@ $(MAGIC) $(SIZING)/cells.tcl </dev/null >build/log/sizing_cells.log 2>&1 \
		|| { cat build/log/sizing_cells.log; exit 1; }

# FBDDA hand sizing, which fails when a figure breaks its bound
sizing: build/sizing/cells.tcl
	@started=$$(date +%s); status=0; tclsh $(SIZING)/size.tcl || status=$$?; \
		echo "sizing: $$(( $$(date +%s) - started )) s"; exit $$status

# output common mode's sigma under mismatch by device group, at tt on
# the schematic, for the table in fbdda/README.md
cm-variance: build/fbdda/fbdda.spice build/fbdda/levels.spice
	tclsh fbdda/variance.tcl build/fbdda/fbdda.spice build/fbdda/levels.spice build/variance build/variance/cm.md

# FBDDA process characterisation, run by hand and committed, because
# seven corners and the mismatch run take a few minutes
characterise: $(foreach corner,$(FBDDA_CORNERS),build/sizing/part/$(corner).tcl) build/sizing/part/mismatch.tcl
	tclsh $(SIZING)/characterise.tcl merge $(SIZING)/process.tcl $^

CHARACTERISE := $(SIZING)/characterise.tcl $(SIZING)/characterise.sp $(SIZING)/passives.sp \
	$(SIZING)/mismatch.sp $(SIZING)/corners.tcl $(SIZING)/extract.tcl $(SIZING)/ngspice.tcl $(SIZING)/design.tcl signoff/fbdda.limits.toml

build/sizing/part/mismatch.tcl: $(CHARACTERISE)
	@mkdir -p $(@D)
	tclsh $(SIZING)/characterise.tcl mismatch $@

build/sizing/part/%.tcl: $(CHARACTERISE)
	@mkdir -p $(@D)
	tclsh $(SIZING)/characterise.tcl corner $* $@

# Input-pair W/L study, run by hand and committed
# Each point and step is a target of its own, so make -j N shares the
# cores. Every signoff sim and ngspice run takes one core. The steps
# follow the points, the design and the benches, but not the study's own
# scripts, so remove build/wl_study after changing those.
STUDY := study/wl_sweep
STUDY_BUILD := build/wl_study
STUDY_POINTS := $(shell sed -n 's/^    \(r[0-9]*_l[0-9]\) .*/\1/p' $(STUDY)/points.tcl)
STUDY_CODE := $(STUDY)/points.tcl $(SIZING)/design.tcl $(SIZING)/process.tcl \
	fbdda/schematic.tcl fbdda/netlist.tcl fbdda/benches/levels.tcl
STUDY_STEPS := hand noise range_4c range_4a cc offset area

wl-study: $(STUDY)/wl_study.svg

# the plot, and the table in the README
$(STUDY)/wl_study.svg: $(STUDY)/table.tcl $(STUDY)/plot.gp $(foreach point,$(STUDY_POINTS),$(STUDY_BUILD)/$(point)/result.tcl)
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh $(STUDY)/table.tcl $(STUDY_BUILD) $(STUDY)

$(STUDY_BUILD)/%/result.tcl: $(foreach step,$(STUDY_STEPS),$(STUDY_BUILD)/%/$(step).tcl)
	tclsh $(STUDY)/sweep.tcl result $*

$(STUDY_BUILD)/%/study.toml: $(STUDY_CODE) signoff/fbdda.toml
	tclsh $(STUDY)/sweep.tcl prepare $*

$(STUDY_BUILD)/%/hand.tcl: $(foreach corner,$(FBDDA_CORNERS),$(STUDY_BUILD)/%/part/$(corner).tcl) build/sizing/cells.tcl
	tclsh $(STUDY)/sweep.tcl hand $*

$(STUDY_BUILD)/%/noise.tcl: $(STUDY_BUILD)/%/study.toml fbdda/benches/noise.sp
	tclsh $(STUDY)/sweep.tcl noise $*

$(STUDY_BUILD)/%/range_4c.tcl: $(STUDY_BUILD)/%/study.toml $(STUDY)/range_4c.sp fbdda/benches/thd.tcl
	tclsh $(STUDY)/sweep.tcl range $* 4c

$(STUDY_BUILD)/%/range_4a.tcl: $(STUDY_BUILD)/%/study.toml $(STUDY)/range_4a.sp fbdda/benches/thd.tcl
	tclsh $(STUDY)/sweep.tcl range $* 4a

$(STUDY_BUILD)/%/cc.tcl: $(STUDY_CODE) fbdda/benches/loop.sp fbdda/benches/loop.tcl signoff/fbdda.toml
	tclsh $(STUDY)/sweep.tcl cc $*

$(STUDY_BUILD)/%/offset.tcl: $(STUDY_BUILD)/%/study.toml fbdda/benches/offset.sp
	tclsh $(STUDY)/sweep.tcl offset $*

$(STUDY_BUILD)/%/area.tcl: $(STUDY_BUILD)/%/cc.tcl $(SIZING)/cells.tcl $(LIBRARY)
	tclsh $(STUDY)/sweep.tcl area $*

# one characterisation rule per corner
define study_part
$(STUDY_BUILD)/%/part/$(1).tcl: $(STUDY_CODE) $(SIZING)/characterise.tcl $(SIZING)/characterise.sp
	tclsh $(STUDY)/sweep.tcl characterise $$* $(1)
endef
$(foreach corner,$(FBDDA_CORNERS),$(eval $(call study_part,$(corner))))

.PRECIOUS: $(STUDY_BUILD)/%/result.tcl $(STUDY_BUILD)/%/study.toml $(foreach step,$(STUDY_STEPS),$(STUDY_BUILD)/%/$(step).tcl) \
	$(foreach corner,$(FBDDA_CORNERS),$(STUDY_BUILD)/%/part/$(corner).tcl)

clean:
	rm -rf build
