SHELL   := bash
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PIPS    := numpy==2.2.6 pytest==8.3.5 matplotlib==3.10.3 klayout==0.30.12

.PHONY: all netlists venv ring test signoff model model-nominal res-tc stage-k stage-fixed stage-cm stage-dc stage-noise servo cmfb k-box k-terms \
        mode-en-ramp mode-reenable mode-kick-off mode-rail-high mode-rail-low mode-vdd-ramp \
        mode-gt00 mode-range-low mode-range-high mode-range stack modes trim-mismatch ring-codes crossings trim-cap docs-plots clean \
        supply-push supply-terms supply-lf supply-lf-long

all: netlists

venv: $(VENV)/.done
$(VENV)/.done:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PIPS)
	touch $@

# loop-gain copies for the stability benches (generated, never committed)
netlists: build/brk/pr_stage_brk.spice build/brk/pr_bias_brk.spice
build/brk/pr_stage_brk.spice: spice/pr_stage.spice tools/breakloop
	@mkdir -p $(@D)
	tools/breakloop $< cmo XM7 XM8 XMg1 XMg2 > $@
build/brk/pr_bias_brk.spice: spice/pr_bias.spice tools/breakloop
	@mkdir -p $(@D)
	tools/breakloop $< $(SERVO_NET) $(SERVO_INSTANCES) > $@

# the servo's loop is cut here (see benches/servo.sp)
SERVO_NET       := xs
SERVO_INSTANCES := XMft XMup XMupt XMua XMuat

# MAIN RUN
ring: venv netlists extract
	tools/simrun tt benches/ring.sp build/run/ring_tt view=extracted > /dev/null
	SIGNOFF_DIR=build/run/ring_tt SIGNOFF_VDD=1.2 $(PY) benches/ring_post.py
	$(PY) -m pennon.plot ring build/run/ring_tt/ring.txt build/ring_tt.png
	@echo "plot: build/ring_tt.png"

test: venv
	$(PY) -m pytest -q tests

signoff: venv netlists layout
	signoff run signoff/pennon_ring.toml
	signoff run signoff/pr_core.toml

# DESIGN RUNS (one bench, one corner)
# VIEW=schematic runs the supply and model records without the drawn core; RNG=1 the 250 kHz range
CORNER ?= tt
VIEW   ?= extracted
RNG    ?= 0
res-tc:
	tools/simrun $(CORNER) benches/res_tc.sp build/run/res_tc_$(CORNER)
stage-k: netlists
	tools/simrun $(CORNER) benches/stage_k.sp build/run/stage_k_$(CORNER)
stage-fixed: netlists
	tools/simrun $(CORNER) benches/stage_fixed.sp build/run/stage_fixed_$(CORNER)
stage-cm: netlists
	tools/simrun $(CORNER) benches/stage_cm.sp build/run/stage_cm_$(CORNER)
stage-dc: netlists
	tools/simrun $(CORNER) benches/stage_dc.sp build/run/stage_dc_$(CORNER)
# the stage's output noise at 1 MHz by device group (servo closed, gt = 01)
stage-noise: venv
	tools/simrun $(CORNER) benches/stage_noise.sp build/run/stage_noise_$(CORNER) > /dev/null
	$(PY) benches/stage_noise_post.py build/run/stage_noise_$(CORNER)/run.log
servo: netlists
	tools/simrun $(CORNER) benches/servo.sp build/run/servo_$(CORNER)
cmfb: netlists
	tools/simrun $(CORNER) benches/cmfb.sp build/run/cmfb_$(CORNER)

# k over the box (-40/27/85 C, 1.08/1.2/1.32 V) at one corner, and the terms that move it
k-box: venv
	$(PY) benches/k_box.py $(CORNER)
k-terms: venv
	$(PY) benches/k_box.py --terms $(CORNER)

# SUPPLY PUSHING AND THE 20 kHz TONE
# f and amplitude at 1.08/1.2/1.32 V, 27 C, trimmed codes; supply-terms adds each block's share
supply-push: venv netlists
	$(PY) benches/supply_push.py $(CORNER) view=$(VIEW)
supply-terms: venv netlists
	$(PY) benches/supply_push.py --terms $(CORNER) view=$(VIEW)
# the sign-off's short record (70 us), and the long one (620 us) whose spectrum checks it
supply-lf: venv netlists
	tools/simrun $(CORNER) benches/supply_lf.sp build/run/supply_lf_$(CORNER) view=$(VIEW) > /dev/null
	SIGNOFF_DIR=build/run/supply_lf_$(CORNER) SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' build/run/supply_lf_$(CORNER)/header.spice) \
	  SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' build/run/supply_lf_$(CORNER)/header.spice) $(PY) benches/supply_lf_post.py
supply-lf-long: venv netlists
	tools/simrun $(CORNER) benches/supply_lf.sp build/run/supply_lf_long_$(CORNER) view=$(VIEW) tstop=620u > /dev/null
	SIGNOFF_DIR=build/run/supply_lf_long_$(CORNER) SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' build/run/supply_lf_long_$(CORNER)/header.spice) \
	  SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' build/run/supply_lf_long_$(CORNER)/header.spice) $(PY) benches/supply_lf_post.py

# MODE CHANGES
mode-en-ramp: venv
	tools/simrun $(CORNER) benches/ring.sp build/run/mode_en_ramp_$(CORNER) tren=10u tstop=36u > /dev/null
	$(PY) benches/mode_post.py en_ramp build/run/mode_en_ramp_$(CORNER)
mode-reenable: venv
	tools/simrun $(CORNER) benches/ring.sp build/run/mode_reenable_$(CORNER) pwen=25u peren=25.5u tstop=51.4u > /dev/null
	$(PY) benches/mode_post.py reenable build/run/mode_reenable_$(CORNER)
mode-rail-high: venv
	tools/simrun $(CORNER) benches/ring.sp build/run/mode_rail_high_$(CORNER) pull=1 prail=1 idle=0 > /dev/null
	$(PY) benches/mode_post.py rail build/run/mode_rail_high_$(CORNER)
mode-rail-low: venv
	tools/simrun $(CORNER) benches/ring.sp build/run/mode_rail_low_$(CORNER) pull=1 prail=0 idle=0 > /dev/null
	$(PY) benches/mode_post.py rail build/run/mode_rail_low_$(CORNER)
mode-vdd-ramp: venv
	tools/simrun $(CORNER) benches/ring.sp build/run/mode_vdd_ramp_$(CORNER) ten=0 tvdd=10u tstop=36u idle=0 > /dev/null
	$(PY) benches/mode_post.py vdd_ramp build/run/mode_vdd_ramp_$(CORNER)
mode-gt00: venv
	tools/simrun $(CORNER) benches/ring.sp build/run/mode_gt00_$(CORNER) gtc=0 idle=0 > /dev/null
	$(PY) benches/mode_post.py gt00 build/run/mode_gt00_$(CORNER)
mode-range-low: venv
	tools/simrun $(CORNER) benches/ring.sp build/run/mode_range_low_$(CORNER) view=$(VIEW) rng=0 trng=30u tstop=150u idle=0 > /dev/null
	$(PY) benches/mode_post.py range_low build/run/mode_range_low_$(CORNER)
mode-range-high: venv
	tools/simrun $(CORNER) benches/ring.sp build/run/mode_range_high_$(CORNER) view=$(VIEW) rng=1 trng=100u tstop=140u tmaxp=10n idle=0 > /dev/null
	$(PY) benches/mode_post.py range_high build/run/mode_range_high_$(CORNER)
# both range changes at tt, slow and fast, two runs at a time (results in doc/design-notes.md)
RANGE_CORNERS := tt slow fast
mode-range:
	$(MAKE) -j2 -k $(foreach c,$(RANGE_CORNERS),mode-range-low-at-$(c) mode-range-high-at-$(c))
mode-range-low-at-%:
	$(MAKE) --no-print-directory mode-range-low CORNER=$*
mode-range-high-at-%:
	$(MAKE) --no-print-directory mode-range-high CORNER=$*
stack: netlists
	tools/simrun $(CORNER) benches/stack.sp build/run/stack_$(CORNER)
mode-kick-off: venv
	tools/simrun $(CORNER) benches/mode_kick_off.sp build/run/mode_kick_off_$(CORNER)
	$(PY) benches/mode_post.py kick_off build/run/mode_kick_off_$(CORNER)
modes: mode-en-ramp mode-reenable mode-kick-off mode-rail-high mode-rail-low mode-vdd-ramp mode-gt00

# the trim on ten fixed-seed mismatch samples at slow, rows at -40 C, 1.08 V (high-k parts trimmed
# to gt = 00 start slowest there)
trim-mismatch: venv netlists layout
	signoff sim signoff/pennon_ring.toml trim --corner slow --samples 10 --at temp=-40 --at vdd=1.08 \
	  --out build/signoff/trim_mismatch_slow

# MODEL
model: venv netlists layout
	signoff sim signoff/pennon_ring.toml model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# the nominal parameters that the production trim uses (generated: pennon/nominal_params.json)
model-nominal: venv netlists layout
	signoff sim signoff/pennon_ring.toml model --corner tt --out build/signoff/model_tt
	cp build/signoff/model_tt/spec/model/tt/model_params.json pennon/nominal_params.json

# CROSSINGS OF PROCESS AND PASSIVES
crossings: venv netlists
	tools/crossings 4

# RING AT CHOSEN CODES
CODES ?= ftc=26 gtc=3
ring-codes: venv
	tools/simrun $(CORNER) benches/ring.sp build/run/ring_codes_$(CORNER) view=$(VIEW) $(CODES) tstop=50u idle=0 > /dev/null
	$(PY) -c "from pennon.record import read_record; from pennon import measure as m; \
	r = read_record('build/run/ring_codes_$(CORNER)/ring.txt', sidecar=False); s = m.check_sustained(r); \
	print('f_mhz =', s.freq.f / 1e6); print('amp_min_mvpp =', s.amp_min_pp * 1e3)"
trim-cap:
	tools/simrun $(CORNER) benches/trim_cap.sp build/run/trim_cap_$(CORNER)

# DATASHEET PLOTS
docs-plots: ring stage-dc
	mkdir -p doc/img
	cp build/ring_tt.png doc/img/ring_tt.png
	$(PY) -m pennon.plot stage-dc build/run/stage_dc_tt/stage_dc.txt doc/img/stage_dc_tt.png

clean:
	rm -rf build/run build/brk build/signoff

# LAYOUT
# The GDS gets the layers that Magic leaves out of rhigh (nSD, EXTBlock).
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png rules
layout: build/layout/pr_core.gds
build/layout/pr_core.gds: layout/pr_core.tcl layout/gds_fixup.py | venv
	@mkdir -p build/layout
	$(MAGIC) layout/pr_core.tcl < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; false)
	@grep -q "^pr_core bbox" build/layout/magic.log || (tail -20 build/layout/magic.log; false)
	$(PY) layout/gds_fixup.py build/layout/pr_core_raw.gds $@

layout-png: build/layout/pr_core.gds layout/png.py
	@mkdir -p doc/img
	$(PY) layout/png.py build/layout/pr_core.gds doc/img/pr_core.png

# the project's own LU.b and wide-metal spacing check on the drawn core
rules: build/layout/pr_core.gds
	$(PY) tools/layout_rules build/layout/pr_core.gds --cell pr_core

# the drawn core extracted (capacitance only), for design runs with view=extracted
.PHONY: extract
extract: build/extracted/pr_core.spice
build/extracted/pr_core.spice: build/layout/pr_core.gds spice/pr_core.spice spice/pr_stage.spice spice/pr_gm.spice spice/pr_cmfb.spice
	signoff extract signoff/pr_core.toml pr_core

# MODEL RECORDS (outside CI, results in doc/model-records.md and doc/model-records-250k.md)
RTAG := $(if $(filter 1,$(RNG)),_r1,)
# Parameters from the `model` bench at each corner, then the model's sweeps. The mismatch
# runs take the extracted core at slow and fast, 30 fixed seeds each. Two runs at a time.
MODEL_CORNERS    := tt slow fast ss_bcs ff_wcs
MISMATCH_CORNERS := slow fast
MISMATCH_SEEDS   := $(shell seq 1 30)
MISMATCH_RUNS    := $(foreach c,$(MISMATCH_CORNERS),$(MISMATCH_SEEDS:%=mismatch-$(c)-%))
# the ring itself, seed 0 without mismatch, for its single-ended and differential phases
RING_SEEDS       := $(shell seq 0 10)
RING_RUNS        := $(foreach c,$(MISMATCH_CORNERS),$(RING_SEEDS:%=mismatch-ring-$(c)-%))

.PHONY: model-corners model-records model-mismatch model-low-range datasheet-plots
model-corners: venv netlists layout
	$(MAKE) -j2 $(MODEL_CORNERS:%=model-at-%)
# The model against the transistor ring at 250 kHz, tt, slow and fast (results in
# doc/model-records.md by `make model-records`)
LOW_RANGE_CORNERS := tt slow fast
model-low-range: venv netlists $(if $(filter extracted,$(VIEW)),layout,)
	$(MAKE) -j2 -k $(LOW_RANGE_CORNERS:%=model-low-range-at-%) || true
	$(PY) benches/model_records.py low-range
model-low-range-at-%:
	@mkdir -p build/signoff
	rm -f build/signoff/model_r1_$*/spec/model/$*_rng_1.0/model_params.json
	signoff sim signoff/pennon_ring.toml model --corner $* --at rng=1 --samples 0 $(if $(filter schematic,$(VIEW)),--schematic,) --out build/signoff/model_r1_$* \
	  > build/signoff/model_r1_$*.log 2>&1 || (tail -5 build/signoff/model_r1_$*.log; false)
model-at-%:
	@mkdir -p build/signoff
	rm -f build/signoff/model_$*/spec/model/$*/model_params.json
	signoff sim signoff/pennon_ring.toml model --corner $* --out build/signoff/model_$* \
	  > build/signoff/model_$*.log 2>&1 || (tail -5 build/signoff/model_$*.log; false)

# Reads the parameter files that model-corners left; a missing one is listed as a failure.
model-records: venv
	$(PY) benches/model_records.py records

# A seed whose run fails is listed as a failure, after the others are read. RNG=1 runs the
# 250 kHz range (results in doc/model-records-250k.md, after `make model-low-range`).
model-mismatch: venv $(if $(filter extracted,$(VIEW)),extract,)
	$(MAKE) -j2 -k $(MISMATCH_RUNS) $(RING_RUNS) || true
	$(PY) benches/model_records.py mismatch --rng $(RNG) --view $(VIEW)
mismatch-ring-%:
	rm -f build/run/model_ring_$(subst -,_s,$*)$(RTAG)/ring.txt
	tools/simrun $(word 1,$(subst -, ,$*)) benches/ring.sp build/run/model_ring_$(subst -,_s,$*)$(RTAG) \
	  view=$(VIEW) idle=0 rng=$(RNG) $(filter-out seed=0,seed=$(word 2,$(subst -, ,$*))) > /dev/null
mismatch-%:
	rm -f build/run/model_mismatch_$(subst -,_s,$*)$(RTAG)/model_mismatch.txt
	tools/simrun $(word 1,$(subst -, ,$*)) benches/model_mismatch.sp build/run/model_mismatch_$(subst -,_s,$*)$(RTAG) \
	  view=$(VIEW) rng=$(RNG) seed=$(word 2,$(subst -, ,$*)) > /dev/null

datasheet-plots: model-records docs-plots
	$(PY) -c "import sys; from pennon import plot, record; \
	plot.plot_startup(record.read_record(sys.argv[1]), sys.argv[2], t_en=1e-6)" \
	  build/run/ring_tt/ring.txt doc/img/startup_tt.png
