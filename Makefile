# balancedmodulator: simulations, sign-off and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/modulator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS := doc/records

.PHONY: typ corners crossed mismatch check test signoff ron plainswitch sndr decim layout lvs pex

# whole modulator at typical: the 2 kHz tone through the transistors
typ:
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

# every row at every corner, then the runs that stay out of CI, recorded with their results
corners:
	$(SIGNOFF) run $(CONFIG) --only spec
	mkdir -p $(RECORDS)
	echo "# make corners: benches/settling.sp, ss_hot, ibias 10 % low" > $(RECORDS)/settling_low_bias.txt
	$(SIGNOFF) sim $(CONFIG) settling --corner ss_hot --at ibias_scale=0.9 | tee -a $(RECORDS)/settling_low_bias.txt
	echo "# make corners: benches/linearity.tcl at reltol 1e-7, ten times the planned tolerance" > $(RECORDS)/linearity_tolerance.txt
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt,ss_hot,ss_cold,ff_cold --at reltol=1e-7 | tee -a $(RECORDS)/linearity_tolerance.txt

# each block's short benches once at the crossed corners of benches/crossed.toml; one bench a worker,
# since runs of one bench share a build folder
CROSSED_CORNERS := ff_hot_low ss_cold_high fs_hot fs_cold sf_hot sf_cold ss_hot_rc_low ff_cold_rc_high
CROSSED_BENCHES := loop1 loop2 settling comparator clkgen resonator startup
crossed:
	mkdir -p $(RECORDS) build/crossed
	echo $(CROSSED_BENCHES) | tr ' ' '\n' | xargs -P 4 -I BENCH sh -c \
		'for corner in $(CROSSED_CORNERS); do $(SIGNOFF) sim benches/crossed.toml BENCH --corner $$corner; done > build/crossed/BENCH.txt 2>&1'
	echo "# make crossed: signoff sim benches/crossed.toml BENCH --corner CORNER for the benches $(CROSSED_BENCHES)" > $(RECORDS)/crossed_corners.txt
	echo "# at the corners $(CROSSED_CORNERS), schematic" >> $(RECORDS)/crossed_corners.txt
	for bench in $(CROSSED_BENCHES); do grep -v '^Not a sign-off' build/crossed/$$bench.txt; done >> $(RECORDS)/crossed_corners.txt

mismatch:
	mkdir -p $(RECORDS)
	echo "# make mismatch: benches/pair.sp, tt, 200 mismatch samples of the OTA1 input pair" > $(RECORDS)/pair_mismatch.txt
	$(SIGNOFF) sim $(CONFIG) pair --corner tt --samples 200 | tee -a $(RECORDS)/pair_mismatch.txt

ron:
	mkdir -p $(RECORDS)
	echo "# make ron: benches/switch_ron.sp, ss, 1.62 V, -40 C; largest on-resistance of each gate in kOhm" > $(RECORDS)/switch_ron.txt
	cd benches && ngspice -b switch_ron.sp | grep "= " | tee -a ../$(RECORDS)/switch_ron.txt

# the measurement tests, then every configuration whole; fails on a failed test or SIGNOFF FAIL
check:
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

test:
	$(PYTHON) -m unittest discover -s tests -v

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "=== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

plainswitch:
	@echo "plainswitch: the undummied switch variant of the linearity bench is not built yet" >&2; exit 1

sndr:
	@echo "sndr: the real-number model is not built yet" >&2; exit 1

decim:
	@echo "decim: the sinc3 decimator and its flow are not built yet" >&2; exit 1

# drawn core: bm_sc1 and bm_ota1 into build/layout, then Magic's extraction and netgen's match
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := bm_sc1 bm_ota1

# Old GDS files go first, so a Magic run that writes nothing can't leave them standing.
layout:
	rm -f $(CORE_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@for cell in $(CORE_CELLS); do \
		test -s build/layout/$$cell.gds || { echo "layout: Magic wrote no build/layout/$$cell.gds" >&2; exit 1; }; \
	done

lvs pex: layout
	$(SIGNOFF) extract signoff/core.toml $(CORE_CELLS)
