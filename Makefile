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
CROSSINGS := $(foreach process,sf fs,$(foreach temp,cold hot,$(foreach supply,1v08 1v32,$(foreach passives,bcs wcs,$(process)_$(temp)_$(supply)_$(passives))))) ff_hot_1v08_wcs ss_cold_wcs
STARTUP_ROWS := --row startup_ns=startup_time --row q_lag_start_deg=startup_quadrature --row swing_mvpp=swing \
	--row stress_v=device_voltage --row startup_c7.raw:freq_ghz=coverage_low --row startup_c0.raw:freq_ghz=coverage_high

.PHONY: crossings bandstep pdpulse precharge

# A row missed is a result, so signoff's exit code is set aside and collect.py fails only on a run or figure that is missing.
crossings: extract
	mkdir -p $(OUTSIDE_LOG)
	-$(call CPU_TIME,startup) signoff sim $(OUTSIDE) startup --corner $(subst $() ,$(comma),$(CROSSINGS)) --samples 0 -j $(OUTSIDE_JOBS) > $(OUTSIDE_LOG)/crossings.log 2>&1
	$(PYTHON) benches/collect.py build/signoff/outside_ci.sim.startup/spec/startup $(CROSSINGS) --limits $(LIMITS) $(STARTUP_ROWS) \
		--cases startup_c7.raw,startup_c0.raw --figures startup_ns,q_lag_start_deg,swing_mvpp,stress_v,freq_ghz --out $(OUTSIDE_LOG)/crossings.txt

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
