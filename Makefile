# gantank: make quadrature runs the main bench at typical, make test runs every check

CONFIG := signoff/gantank.toml
CORE_CONFIG := signoff/gantank_core.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: quadrature bench test signoff pytest tools clean

quadrature: extract
	signoff sim $(CONFIG) quadrature --corner $(CORNER) --samples 0

bench: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: tools signoff pytest

signoff: extract
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

tools:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/gantank_core.gds

.PHONY: gds extract layout_png model_tb

model_tb:
	mkdir -p build/model
	iverilog -g2012 -o build/model/gantank_tb.vvp model/gantank.sv model/gantank_tb.sv
	vvp -n build/model/gantank_tb.vvp

# The kit's PCell library writes its preprocessed code under a fixed name in the temporary folder and
# removes it after use, so builds that run side by side (the planted faults) each get a folder of their own.
gds:
	mkdir -p $(dir $(GDS))
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/gantank_core.py -rd output=$(GDS); \
	status=$$?; rm -rf $$scratch; exit $$status

# Magic writes each finger as a device of its own and leaves as and ad at 0 on the fingers whose shared
# diffusion went to a neighbour, where the kit's MOS subcircuit then computes its own areas. The fingers
# are merged back with their areas summed, and that netlist is the one signed off.
extract: gds
	signoff extract $(CORE_CONFIG) gantank_core -D extracted=
	$(PYTHON) layout/merge_fingers.py build/extracted/gantank_core.spice build/extracted/gantank_core_merged.spice

layout_png: gds
	$(KLAYOUT) -zz -r layout/render.py -rd input=$(GDS) -rd output=doc/gantank_core_layout.png

clean:
	rm -rf build spec

# RUNS OUTSIDE CI

OUTSIDE := benches/outside_ci.toml
OUTSIDE_LOG := build/outside_ci
OUTSIDE_JOBS ?= 3
LIMITS := signoff/gantank.limits.toml
CPU_TIME = /usr/bin/time -a -o $(OUTSIDE_LOG)/cpu.txt -f "$@ $(1): user %U s, system %S s, elapsed %e s"
comma := ,
REFERENCE_BOUNDS := ss_hot_1v08_resbcs_capwcs ss_hot_1v08_wcs ff_cold_bcs ss_cold_1v32 ff_hot_1v32_bcs
CROSSINGS := $(foreach process,ss ff sf fs,$(foreach temp,cold hot,$(foreach supply,1v08 1v32,$(foreach passives,bcs wcs resbcs_capwcs,$(process)_$(temp)_$(supply)_$(passives))))) \
	ff_cold_bcs ss_cold_1v32 $(foreach corner,$(REFERENCE_BOUNDS),$(corner)_40ua $(corner)_60ua)
STARTUP_ROWS := --row startup_ns=startup_time --row q_lag_start_deg=startup_quadrature --row swing_mvpp=swing \
	--row stress_v=device_voltage --row startup_c7.raw:freq_ghz=coverage_low --row startup_c0.raw:freq_ghz=coverage_high
SETTLED := --settled end_rise_pct=2

.PHONY: crossings bandstep pdpulse precharge coils tuninggain tuningdeck modelterms irefcap standby sbpulse

# A row missed is a result, so signoff's exit code is set aside and collect.py fails only on a run or figure that is missing.
# CROSSINGS may be given on the command line to run a few of them. A case whose envelope still moves by
# more than 2 % at the end of the run has no start-up time or swing, and is listed as unsettled.
# $(call settled_runs,CORNERS,NAME,FIGURES): startup_settled at the corners, then the table NAME.txt
CROSSINGS_FIGURES := startup_ns,q_lag_start_deg,swing_mvpp,stress_v,freq_ghz,end_rise_pct
IREFCAP_FIGURES := startup_ns,q_lag_start_deg,swing_mvpp,stress_v,freq_ghz,tail_settle_ns,end_rise_pct
define settled_runs
	mkdir -p $(OUTSIDE_LOG)
	-$(call CPU_TIME,startup_settled) signoff sim $(OUTSIDE) startup_settled --corner $(subst $() ,$(comma),$(1)) --samples 0 -j $(OUTSIDE_JOBS) \
		> $(OUTSIDE_LOG)/$(2).log 2>&1
	$(PYTHON) benches/collect.py build/signoff/outside_ci.sim.startup_settled/spec/startup_settled $(1) --limits $(LIMITS) $(STARTUP_ROWS) $(SETTLED) \
		--cases startup_c7.raw,startup_c0.raw --figures $(3) --out $(OUTSIDE_LOG)/$(2).txt
endef

crossings: extract
	$(call settled_runs,$(CROSSINGS),crossings,$(CROSSINGS_FIGURES))

# IREF PIN CAPACITANCE
# The startup bench with 2 and 5 pF on the iref pin (the corner parameter iref_capacitance, none by default
# in benches/fixture.spice). tail_settle_ns shows the mirror's overshoot at the release. It runs in the same
# folder as crossings, which signoff empties first, so run one after the other has been collected.
IREFCAP := $(foreach corner,ff_hot ff_cold_bcs ss_hot_1v08_wcs,$(corner)_2pf $(corner)_5pf)

irefcap: extract
	$(call settled_runs,$(IREFCAP),irefcap,$(IREFCAP_FIGURES))

# STANDBY AT THE CROSSINGS
# The standby bench where the tanks regrow slowest, hot at 1.08 V with wcs passives and 40 uA, and where the
# restart's amplitude is largest, 1.32 V with bcs passives and 60 uA, cold and hot, and at tt for the standby
# current. It runs as standby_crossings, which no row of CI reads, so that the rows' 60 uA run is not added
# to each corner. The long case holds standby for 6 us at the leakiest corner with code 0 at vtune 1.1 V.
# A row missed is a result here.
STANDBY_CROSSINGS := tt ss_hot_1v08_wcs ss_hot_1v08_wcs_40ua ss_hot_1v08_resbcs_capwcs_40ua fs_hot_1v08_wcs \
	sf_hot_1v08_wcs ff_hot_1v08_wcs ff_cold_bcs_60ua ff_hot_1v32_bcs_60ua
STANDBY_ROWS := --limits $(CONFIG) --row restart_ns=restart_time --row q_lag_restart_deg=restart_quadrature \
	--row stress_v=restart_device_voltage --row swing_mvpp=restart_swing

standby: extract
	mkdir -p $(OUTSIDE_LOG)
	-$(call CPU_TIME,standby_crossings) signoff sim $(OUTSIDE) standby_crossings --corner $(subst $() ,$(comma),$(STANDBY_CROSSINGS)) --samples 0 \
		-j $(OUTSIDE_JOBS) > $(OUTSIDE_LOG)/standby.log 2>&1
	-$(call CPU_TIME,standby_long) signoff sim $(OUTSIDE) standby_long --corner ff_hot_1v32_bcs_60ua --samples 0 \
		> $(OUTSIDE_LOG)/standby_long.log 2>&1
	$(PYTHON) benches/collect.py --set crossings build/signoff/outside_ci.sim.standby_crossings/spec/standby_crossings \
		$(subst $() ,$(comma),$(STANDBY_CROSSINGS)) from_pd,from_running,after_regulation \
		--set long build/signoff/outside_ci.sim.standby_long/spec/standby_long ff_hot_1v32_bcs_60ua long \
		--figures restart_ns,q_lag_restart_deg,swing_mvpp,stress_v $(STANDBY_ROWS) --out $(OUTSIDE_LOG)/standby.txt
	grep -h -e 'standby_ua =' build/signoff/outside_ci.sim.standby_crossings/spec/standby_crossings/tt/run.log | tee -a $(OUTSIDE_LOG)/standby.txt
	grep -h -e 'control_1us' -e 'control_6us' build/signoff/outside_ci.sim.standby_long/spec/standby_long/ff_hot_1v32_bcs_60ua/run.log \
		| tee -a $(OUTSIDE_LOG)/standby.txt

# sb pulsed while running, held high through a pd pulse, and pulsed inside one
sbpulse: extract
	mkdir -p $(OUTSIDE_LOG)
	$(call CPU_TIME,sbpulse) signoff sim $(OUTSIDE) sbpulse --corner tt,ss_hot --samples 0 -j $(OUTSIDE_JOBS) > $(OUTSIDE_LOG)/sbpulse.log 2>&1 || (tail $(OUTSIDE_LOG)/sbpulse.log; false)
	$(PYTHON) benches/collect.py build/signoff/outside_ci.sim.sbpulse/spec/sbpulse tt ss_hot --cases aborted,restart1,restart2,restart3 \
		--figures release_ns,restart_ns,q_lag_start_deg,q_lag_deg,swing_mvpp --case aborted=idle_peak_mv \
		--limits $(LIMITS) --row q_lag_start_deg=startup_quadrature --row q_lag_deg=startup_quadrature --row swing_mvpp=swing \
		--out $(OUTSIDE_LOG)/sbpulse.txt

bandstep: extract
	mkdir -p $(OUTSIDE_LOG)
	$(call CPU_TIME,bandstep) signoff sim $(OUTSIDE) bandstep --corner ss_hot,ff_hot --samples 0 -j $(OUTSIDE_JOBS) > $(OUTSIDE_LOG)/bandstep.log 2>&1 || (tail $(OUTSIDE_LOG)/bandstep.log; false)
	$(PYTHON) benches/collect.py build/signoff/outside_ci.sim.bandstep/spec/bandstep ss_hot ff_hot --cases step1,step2 \
		--figures freq_before_ghz,freq_after_ghz,settle_ns,envelope_before_mv,least_envelope_mv,q_lag_deg \
		--limits $(LIMITS) --row q_lag_deg=startup_quadrature --out $(OUTSIDE_LOG)/bandstep.txt

pdpulse: extract
	mkdir -p $(OUTSIDE_LOG)
	$(call CPU_TIME,pdpulse) signoff sim $(OUTSIDE) pdpulse --corner tt,ss_cold --samples 0 -j $(OUTSIDE_JOBS) > $(OUTSIDE_LOG)/pdpulse.log 2>&1 || (tail $(OUTSIDE_LOG)/pdpulse.log; false)
	$(PYTHON) benches/collect.py build/signoff/outside_ci.sim.pdpulse/spec/pdpulse tt ss_cold --cases aborted,restart1,restart2,restart3 \
		--figures release_ns,restart_ns,q_lag_start_deg,q_lag_deg,swing_mvpp --case aborted=idle_peak_mv \
		--limits $(LIMITS) --row restart_ns=startup_time --row q_lag_start_deg=startup_quadrature --row q_lag_deg=startup_quadrature \
		--row swing_mvpp=swing --out $(OUTSIDE_LOG)/pdpulse.txt

# PRE-CHARGE VARIANTS
# Copies of the netlists in build/precharge/, one a variant. The steer current follows the length of the
# rppd in series with each pre-charge switch, and the release edge the last inverter of the pre command.
PRECHARGE := half nominal double slow_edge slower_edge
PRECHARGE_half := gantank_core.spice:xrpi:l*2 gantank_core.spice:xrpq:l*2
PRECHARGE_double := gantank_core.spice:xrpi:l*0.5 gantank_core.spice:xrpq:l*0.5
PRECHARGE_slow_edge := gantank_bias.spice:xinv_pre2_n:w=0.15u,l=1u,as=0.045p,ad=0.045p,ps=0.9u,pd=0.9u
PRECHARGE_slower_edge := gantank_bias.spice:xinv_pre2_n:w=0.15u,l=8u,as=0.045p,ad=0.045p,ps=0.9u,pd=0.9u

precharge:
	mkdir -p $(OUTSIDE_LOG)
	$(foreach variant,$(PRECHARGE),$(PYTHON) benches/variant.py netlist build/precharge/$(variant) $(PRECHARGE_$(variant)) &&) true
	-$(call CPU_TIME,startup) sh -c 'printf "%s\n" $(PRECHARGE) | xargs -P $(OUTSIDE_JOBS) -I VARIANT sh -c \
		"signoff sim benches/precharge.toml startup -D variant=VARIANT --corner tt,ff_cold --samples 0 -j 1 > $(OUTSIDE_LOG)/precharge_VARIANT.log 2>&1"'
	status=0; for variant in $(PRECHARGE); do \
		$(PYTHON) benches/collect.py build/signoff/precharge-$$variant.sim.startup/spec/startup tt ff_cold --limits $(LIMITS) $(STARTUP_ROWS) \
			--cases startup_c7.raw,startup_c0.raw --figures startup_ns,q_lag_start_deg,swing_mvpp,stress_v,freq_ghz,release_ns,precharge_ua,pre_fall_ns \
			--out $(OUTSIDE_LOG)/precharge_$$variant.txt || status=1; \
	done; exit $$status

# COIL ENDS
# Copies of the inductor model in build/coils/, one for each end of the coil range. The low band edge
# is judged with the smallest and lossiest coil at the corners where code 7 runs highest, and the high
# edge with the largest and best coil where code 0 runs lowest. The device voltage is judged with the best
# coil and 60 uA at the crossings that bound it, cold and hot, and the start-up and the swing with the
# lossiest coil and 40 uA at the crossings that bound them. Each run is VARIANT:BENCH:CORNERS.
COILS := small large
COIL_small := 3.84e-9,8
COIL_large := 4.16e-9,16
COIL_RUNS := large:startup_settled:ff_cold_bcs_60ua,ff_hot_1v32_bcs_60ua small:startup_settled:ss_hot_1v08_wcs_40ua,ss_hot_1v08_resbcs_capwcs_40ua \
	small:bandedges:ss_cold,ss_hot,ss_cold_1v32 large:bandedges:ff_cold,ff_hot,ff_cold_bcs
COIL_CASES_startup_settled := startup_c7.raw,startup_c0.raw
COIL_CASES_bandedges := tuning_c7.raw,tuning_c0.raw
part = $(word $(1),$(subst :, ,$(2)))

coils: extract
	mkdir -p $(OUTSIDE_LOG)
	$(foreach variant,$(COILS),$(PYTHON) benches/variant.py netlist build/coils/$(variant) --coil $(COIL_$(variant)) &&) true
	-printf "%s %s %s\n" $(subst :, ,$(COIL_RUNS)) | $(call CPU_TIME,startup_settled bandedges) xargs -n 3 -P $(OUTSIDE_JOBS) sh -c \
		'signoff sim benches/coils.toml $$1 -D variant=$$0 --corner $$2 --samples 0 -j 1 > $(OUTSIDE_LOG)/coils_$$0_$$1.log 2>&1'
	$(PYTHON) benches/collect.py $(foreach run,$(COIL_RUNS),--set $(call part,1,$(run)) \
		build/signoff/coils-$(call part,1,$(run)).sim.$(call part,2,$(run))/spec/$(call part,2,$(run)) $(call part,3,$(run)) $(COIL_CASES_$(call part,2,$(run)))) \
		--figures startup_ns,q_lag_start_deg,swing_mvpp,stress_v,freq_ghz,end_rise_pct --case tuning_c7.raw=freq_ghz --case tuning_c0.raw=freq_ghz \
		--limits $(LIMITS) $(STARTUP_ROWS) $(SETTLED) --row tuning_c7.raw:freq_ghz=coverage_low --row tuning_c0.raw:freq_ghz=coverage_high \
		--out $(OUTSIDE_LOG)/coils.txt

# TUNING GAIN
# The supply sets the varactors' bias window (vdd - vtune), and ss_cold and ff_cold hold the supply ends
# with the highest and the lowest bands.
TUNINGGAIN_CORNERS := tt ss_cold ff_cold
GAINS := gain_100mv_mhz_per_v,gain_350mv_mhz_per_v,gain_600mv_mhz_per_v,gain_850mv_mhz_per_v,gain_1100mv_mhz_per_v,gain_ratio,drift_mhz
PUSHED := $(GAINS),pushing_mhz_per_v,pushing_share

tuninggain: extract
	mkdir -p $(OUTSIDE_LOG)
	$(call CPU_TIME,tuninggain) signoff sim $(OUTSIDE) tuninggain --corner $(subst $() ,$(comma),$(TUNINGGAIN_CORNERS)) --samples 0 -j $(OUTSIDE_JOBS) \
		> $(OUTSIDE_LOG)/tuninggain.log 2>&1 || (tail $(OUTSIDE_LOG)/tuninggain.log; false)
	$(PYTHON) benches/collect.py build/signoff/outside_ci.sim.tuninggain/spec/tuninggain $(TUNINGGAIN_CORNERS) \
		--cases $(subst $() ,$(comma),$(foreach code,0 1 2 3 4 5 6 7,tuninggain_c$(code).raw)) --figures $(GAINS) \
		$(foreach code,0 3 7,--case tuninggain_c$(code).raw=$(PUSHED)) --out $(OUTSIDE_LOG)/tuninggain.txt

# TUNING DECK
# The tuning bench's deck without the model, at the corners in TUNINGDECK, for the coverage figures alone.
TUNINGDECK ?= tt

tuningdeck: extract
	mkdir -p $(OUTSIDE_LOG)
	$(call CPU_TIME,tuningdeck) signoff sim $(OUTSIDE) tuningdeck --corner $(TUNINGDECK) --samples 0 -j $(OUTSIDE_JOBS) \
		> $(OUTSIDE_LOG)/tuningdeck.log 2>&1 || (tail $(OUTSIDE_LOG)/tuningdeck.log; false)
	grep -h "^tuningdeck " $(OUTSIDE_LOG)/tuningdeck.log

# MODEL SUPPLY AND TEMPERATURE TERMS
# The model with its parameters from the block runs at tt, against the transistors at tt process with
# vdd and temperature moved, at code 3, vtune 0.6 V.
modelterms: extract
	mkdir -p $(OUTSIDE_LOG)
	$(call CPU_TIME,modelterms) signoff sim $(OUTSIDE) modelterms --corner tt --samples 0 > $(OUTSIDE_LOG)/modelterms.log 2>&1 \
		|| (tail $(OUTSIDE_LOG)/modelterms.log; false)
	$(PYTHON) benches/collect.py build/signoff/outside_ci.sim.modelterms/spec/modelterms tt --cases nominal,vdd_1v08,vdd_1v32,temp_cold,temp_hot \
		--figures model_ghz,transistor_ghz,error_pct,shift_error_pct --log command.log --out $(OUTSIDE_LOG)/modelterms.txt
