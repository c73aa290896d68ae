# Pigmet build and checks

PYTHON ?= python3
COSIM := build/cosim/pigmet_cosim.so
RTL := rtl/pigmet_cosim.sv rtl/pigmet_sequencer.sv

.PHONY: all cosim test pytest signoff lock clean

# Convert a few DC inputs at typical and print codes and flags
all: cosim
	signoff sim signoff/pigmet.toml convert --corner tt
	@cat build/signoff/pigmet.sim.convert/spec/convert/tt/command.log

# Build the sequencer for ngspice's d_cosim
# vlnggen names its library after a .v source, so with .sv sources it writes a bare .so.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen --top-module pigmet_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

pytest:
	$(PYTHON) -m pytest -v tests

signoff: cosim
	@echo "pending rows:" && cat signoff/pending
	signoff run signoff/pigmet.toml

test: cosim pytest signoff

lock:
	signoff lock

clean:
	rm -rf build
