PYTHON ?= python3
CORNER ?= tt
BENCH ?= tones
SAMPLES ?= 0
SPICEINIT := build/spice/.spiceinit
DRAWN := core lna lo_buffer bias
OSDI := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi)

.PHONY: main install tables bench test signoff spiceinit layout rules extracted phase-caps two-tone port-load pd-toggle yield plots clean

# set-up on a fresh machine, then the main job: the tones bench at tt
main: install spiceinit tables extracted
	signoff sim signoff/duoband.toml tones --corner tt --samples 0

# what the project imports, from one requirements file
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# gm/ID tables at the corners that the sizing comments quote
tables:
	$(PYTHON) sizing/gmid.py sweep --corner tt --temp 27
	$(PYTHON) sizing/gmid.py sweep --corner ss --temp -20
	$(PYTHON) sizing/gmid.py sweep --corner ss --temp 85
	$(PYTHON) sizing/gmid.py sweep --corner ff --temp -20

# start-up file for running a deck by hand: SPICE_USERINIT_DIR=build/spice ngspice -b DECK
spiceinit: $(SPICEINIT)
$(SPICEINIT): Makefile
	mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $@
	echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )" >> $@
	for file in $(OSDI); do echo "osdi $$file" >> $@; done

# the drawn blocks, and the IF load that the benches put on the core's ports, under build/gds
# one target a block, so that make -j draws them side by side; no file of those names is made
layout: $(addprefix layout-,$(DRAWN) if_load)

layout-if_load:
	$(PYTHON) layout/core.py --cell if_load

layout-%:
	$(PYTHON) layout/$*.py

# LU.b and Mn.f as the kit's design rules word them, which signoff's drc does not report
rules: layout
	$(PYTHON) layout/rules.py $(foreach cell,$(DRAWN) if_load,build/gds/$(cell).gds)

# each drawn block's extraction with the fingers of each device folded into one instance, which the
# receiver configurations simulate; signoff extract prints FAIL on a mismatch but exits 0
extracted: layout
	for cell in $(DRAWN); do \
	    rm -f build/extracted/$$cell.spice; \
	    signoff extract signoff/$$cell.toml $$cell | tee build/gds/extract_$$cell.log; \
	    ! grep -q FAIL build/gds/extract_$$cell.log || exit 1; \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

# wiring capacitance of the phase nets in the extracted core, with the I-to-Q difference of each node,
# and the I-to-Q coupling balance of the LO path
phase-caps: layout
	rm -f build/extracted/core.spice
	signoff extract signoff/core.toml core
	$(PYTHON) layout/phase_caps.py build/extracted/core.spice
	$(PYTHON) layout/phase_caps.py --lo build/extracted/core.spice

# one bench at one corner, through signoff, without the mismatch samples unless asked
bench:
	signoff sim signoff/duoband.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

test:
	$(PYTHON) -m pytest -q tests

# both tones together at rising levels; two equal tones compress each other about 4.8 dB earlier
# than one, so this sweep is recorded beside the single-tone figure and is not the p1db row
two-tone: spiceinit
	rm -rf build/two_tone && mkdir -p build/two_tone
	cd build/two_tone && SPICE_USERINIT_DIR=$(abspath build/spice) ngspice -b $(abspath benches/compression_two_tone.sp) > run.log
	$(PYTHON) -m duoband.compression sweep build/two_tone

# gain of each IF port with 20, 5 and 2 kohm across it beside the IF load, and the port's output
# impedance from the same runs, at tt on the schematic core
port-load: spiceinit
	rm -rf build/port_load && mkdir -p build/port_load
	cd build/port_load && SPICE_USERINIT_DIR=$(abspath build/spice) ngspice -b $(abspath benches/port_load.sp) > run.log
	$(PYTHON) -m duoband.port_load build/port_load

# pd asserted for 1 us and released while the LO runs, at tt on the schematic core, about an hour
# on one thread
pd-toggle: spiceinit
	rm -rf build/pd_toggle && mkdir -p build/pd_toggle
	cd build/pd_toggle && SPICE_USERINIT_DIR=$(abspath build/spice) ngspice -b $(abspath benches/pd_toggle.sp) > run.log
	grep -E '^(idd|if1)_' build/pd_toggle/run.log

# the model's long curves at tt: one model bench run, then image rejection against LO quadrature
# error and thousands of mismatch draws with a fixed seed, recorded in doc/yield.rst
yield: spiceinit extracted
	rm -rf build/signoff/duoband.sim.model
	signoff sim signoff/duoband.toml model --corner tt --samples 0
	$(PYTHON) -m duoband.yield_curves --doc

# datasheet plots in doc/plots, from runs kept under build/plots
plots: install spiceinit extracted
	$(PYTHON) -m duoband.plots

signoff:
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

clean:
	rm -rf build
