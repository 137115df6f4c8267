# Okemira build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= 8
CONFIG := signoff/okemira.toml
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt slow fast
comma := ,
space := $(subst ,, )
CROSSINGS := ss_low_hot,ff_low_hot,ff_high_cold,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := convert lodrop p1db model gatein gmbias xfmr_sweep quadnoise quadhead lobufsat ifbias stability startup
DRAWN := okemira_quad okemira_lobuf okemira_gm okemira_ifamp okemira_cmfb okemira_bias okemira_iq_bias
MERGED := $(DRAWN:%=build/merged/%.spice)
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
# the block scripts import layout/draw.py from the project folder
export KLAYOUT_PYTHONPATH := $(CURDIR)

.PHONY: convert test unit layout extract signoff pending crossings xfmr-sweep gate-input quad-noise if-bias model-sweep plots layout-plots clean

# convert at the typical corner
convert: $(MERGED)
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --out build/make/convert

test: unit extract signoff pending

# draw every drawn cell from its script
# Always redraw, because a planted layout fault patches a script in a copy of the project.
# The bias script draws both bias cells, the quadrature one with cell=okemira_iq_bias.
# The kit's PCell library writes a fixed file in the temporary folder whenever
# KLayout starts, so two KLayout runs at once break each other. Each drawing
# run therefore gets a temporary folder of its own.
layout:
	@mkdir -p build/layout
	@set -e; TMPDIR=$$(mktemp -d); export TMPDIR; for cell in $(DRAWN); do \
		echo "== drawing $$cell"; \
		case $$cell in \
		okemira_iq_bias) $(KLAYOUT) -zz -r layout/okemira_bias.py -rd cell=$$cell -rd output=build/layout/$$cell.gds ;; \
		*) $(KLAYOUT) -zz -r layout/$$cell.py -rd output=build/layout/$$cell.gds ;; \
		esac; \
	done

# run the measurement tests
unit:
	$(PYTHON) -m pytest -q tests

# run every configuration, whole, side by side
# The configurations run together, because each ends on a few long runs or on
# its planted faults, which leave most cores idle. The mixer's six faults get
# one core each and its model fault runs its three corners one after another,
# so the mixer's rows run at a higher priority than the other configurations,
# which fill the cores that its faults leave idle. Each log is printed whole
# once every run has ended, and any run that fails fails the target.
# Each run has a temporary folder of its own, for the reason given at layout.
signoff: $(MERGED)
	@mkdir -p build/signoff_logs && rm -f build/signoff_logs/*.status build/signoff_logs/*.log
	@for config in $(RUN_CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$config in $(CONFIG)) niceness=0 ;; *) niceness=5 ;; esac; \
		( TMPDIR=$$(mktemp -d) nice -n $$niceness $(SIGNOFF) run $$config > build/signoff_logs/$$name.log 2>&1; echo $$? > build/signoff_logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(RUN_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/signoff_logs/$$name.log; \
		code=$$(cat build/signoff_logs/$$name.status 2>/dev/null || echo missing); \
		if [ "$$code" != 0 ]; then echo "== signoff run $$config ended with status $$code"; status=1; fi; \
	done; exit $$status

# print what is still open
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# run the main benches and each block's shortest bench at the crossings of the ranges
crossings: $(MERGED)
	@mkdir -p build/crossings
	@status=0; $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings/run > build/crossings/crossings.log 2>&1 || status=$$?; \
		cat build/crossings/crossings.log; exit $$status

# sweep the transformer transfer at the three capacitor cases
xfmr-sweep: $(MERGED)
	@set -e; for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) xfmr_sweep --corner $$corner --out build/make/xfmr_sweep_$$corner; \
	done

# read the gate over pin ratio of the transconductor
gate-input: $(MERGED)
	@set -e; for corner in tt slow; do \
		$(SIGNOFF) sim $(CONFIG) gatein --corner $$corner --out build/make/gatein_$$corner; \
	done

# read the switch noise with the LO frozen
quad-noise: $(MERGED)
	@set -e; for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) quadnoise --corner $$corner --out build/make/quadnoise_$$corner; \
	done

# read the IF pair headroom at the corners and the hot crossings
if-bias: $(MERGED)
	@set -e; for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) ifbias --corner $$corner --out build/make/ifbias_$$corner; \
	done
	$(SIGNOFF) sim $(CONFIG) ifbias --corner fast --at vdd=1.08 --out build/make/ifbias_fast_low
	$(SIGNOFF) sim $(CONFIG) ifbias --corner slow --at vdd=1.08 --at temp=85 --out build/make/ifbias_slow_hot

# sweep the model gain against LO amplitude and RF power, with the transistors' gain at five LO amplitudes
model-sweep: $(MERGED)
	$(PYTHON) -m model.sweep --corners $(subst $(space),$(comma),$(CORNERS)) --jobs 2

# draw the datasheet plot from the convert run at tt
# The datasheet plots read the whole sign-off run in build/signoff/okemira, the
# model sweep in build/model_sweep and the crossings in build/crossings/run.
plots: convert
	$(PYTHON) -m doc.plots.plot_convert build/make/convert/spec/convert/tt/convert.txt "convert bench at tt" doc/plots/convert_tt.png
	$(PYTHON) -m doc.plots.plot_datasheet lo build/model_sweep doc/plots/gain_vs_lo.png
	$(PYTHON) -m doc.plots.plot_datasheet compression build/signoff/okemira build/model_sweep doc/plots/compression.png
	$(PYTHON) -m doc.plots.plot_datasheet noise build/signoff/okemira doc/plots/noise_terms.png
	$(PYTHON) -m doc.plots.plot_datasheet corners build/signoff/okemira build/crossings/run doc/plots/gain_corners.png

# extract the drawn cells and merge their parallel fingers for simulation
# Magic extracts every finger as its own device, which more than doubles the
# CPU time of the whole-mixer transients, so the netlists that the benches
# simulate hold one device for each group of parallel fingers, named and
# oriented after its schematic device, so that benches probe the schematic's names.
extract: layout
	@mkdir -p build/merged
	@set -e; TMPDIR=$$(mktemp -d); export TMPDIR; for cell in $(DRAWN); do \
		$(SIGNOFF) extract signoff/$${cell#okemira_}.toml $$cell; \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice ip/$$cell.spice; \
	done

# build the merged extractions when missing or older than their scripts
# The benches simulate the drawn cells from these netlists, so every target that
# simulates needs them. A grouped target runs the extraction once for every cell.
$(MERGED) &: $(wildcard layout/okemira_*.py) layout/draw.py $(DRAWN:%=ip/%.spice) layout/merge_fingers.py
	$(MAKE) extract

# draw the layout pictures for the datasheet
layout-plots: layout
	@set -e; TMPDIR=$$(mktemp -d); export TMPDIR; for cell in $(DRAWN); do \
		$(KLAYOUT) -zz -r doc/plots/plot_layout.py -rd gds=build/layout/$$cell.gds -rd output=doc/plots/layout_$$cell.png; \
	done

clean:
	rm -rf build spec

.PHONY: iq-sensitivity iq-crossings iq-checks

# read the quadrature rejection with chain Q's winding or LO phase off, at the corners
# signoff sim exits 0 when a row is missed, so the alter check's log is searched.
iq-sensitivity: $(MERGED)
	@mkdir -p build/iq_extra
	$(SIGNOFF) sim benches/iq_extra.toml iq_winding --corner tt --out build/iq_extra/winding > build/iq_extra/winding.log
	@cat build/iq_extra/winding.log; ! grep -q missed build/iq_extra/winding.log
	$(SIGNOFF) sim benches/iq_extra.toml iq_skew --corner tt,slow,fast -j $(JOBS) --out build/iq_extra/nominal
	$(SIGNOFF) sim benches/iq_extra.toml iq_skew --corner tt,slow,fast --at winding=1.01 -j $(JOBS) --out build/iq_extra/winding_1pct
	$(SIGNOFF) sim benches/iq_extra.toml iq_skew --corner tt,slow,fast --at qlag=91,92 -j $(JOBS) --out build/iq_extra/lo_phase

# run the quadrature bias benches at the crossings, and the stepped bench at the hot low-supply ones
iq-crossings: $(MERGED)
	@mkdir -p build/iq_extra
	$(SIGNOFF) sim benches/iq_extra.toml iq_startup iq_tailloop --corner $(CROSSINGS) -j $(JOBS) --out build/iq_extra/crossings_bias
	$(SIGNOFF) sim benches/iq_extra.toml iq_convert --corner ss_low_hot,ff_low_hot -j $(JOBS) --out build/iq_extra/crossings_convert


# compare the rejection of each tone's run with the image response measured directly, and the stepped figures with separate runs
iq-checks: $(MERGED)
	@mkdir -p build/make
	$(SIGNOFF) sim benches/iq_checks.toml iq_image --corner tt,slow,fast --samples 4 -j $(JOBS) --out build/make/iq_image
	$(SIGNOFF) sim benches/iq_checks.toml iq_plain --corner tt --out build/make/iq_plain
