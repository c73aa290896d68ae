# Pigmet build and checks

PYTHON ?= python3
COSIM := build/cosim/pigmet_cosim.so
RTL := rtl/pigmet_cosim.sv rtl/pigmet_sequencer.sv
DEMO_INPUTS ?= -0.45,-0.1515,-0.02,0.1515,0.31,0.52
WIDE_STEPS ?= 20

.PHONY: all cosim layout network mutations test pytest signoff sweep-wide lock clean

DEMO_LOG := build/signoff/demo/spec/convert/tt/command.log

# Convert a few DC inputs at typical and print codes and flags
# The bench prints no sign-off figure in this mode, so signoff's verdict is set aside and the
# bench's own log decides.
all: cosim layout
	@echo "converting $(DEMO_INPUTS) V at tt in test mode with R = 0 (a few minutes)"
	@PIGMET_INPUTS=$(DEMO_INPUTS) signoff sim signoff/pigmet.toml convert --corner tt --samples 0 \
	  --out build/signoff/demo > build/signoff-demo.log 2>&1 || true
	@cat $(DEMO_LOG) 2>/dev/null || cat build/signoff-demo.log
	@grep -q "^conversions = " $(DEMO_LOG)

# Build the sequencer for ngspice's d_cosim
# vlnggen names its library after a .v source, so with .sv sources it writes a bare .so.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen --top-module pigmet_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# Draw the sub-ADC with Magic from the kit's device generators
layout: build/layout/pigmet_subadc.gds

build/layout/pigmet_subadc.gds: layout/pigmet_subadc.tcl cells/pigmet_subadc.spice
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pigmet_subadc.tcl \
	  < /dev/null > build/layout/magic.log 2>&1
	@grep "^layout:" build/layout/magic.log
	@grep -q "^layout: wrote" build/layout/magic.log || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }

pytest:
	$(PYTHON) -m pytest -v tests

# Judge the drawn sub-ADC alone, then the whole macro; both verdicts count
signoff: cosim layout
	@echo "pending rows:" && cat signoff/pending
	status=0; signoff run signoff/pigmet_subadc.toml || status=1; \
	  signoff run signoff/pigmet.toml || status=1; exit $$status

# Refit the amplifier's amplify-phase impedance that the sub-ADC's own configuration reads
network: cosim
	$(PYTHON) benches/amplifier_network.py

# Plant mistakes in copies of the measurement code and list any that the tests miss
mutations:
	$(PYTHON) tests/mutations.py

test: cosim pytest mutations signoff

# Sweep WIDE_STEPS LSB either side of each threshold at typical, longer than CI's sweep
sweep-wide: cosim layout
	PIGMET_SWEEP_STEPS=$(WIDE_STEPS) signoff sim signoff/pigmet.toml sweep --corner tt --samples 0 --out build/signoff/sweep-wide
	@cat build/signoff/sweep-wide/spec/sweep/tt/command.log

lock:
	signoff lock

clean:
	rm -rf build
