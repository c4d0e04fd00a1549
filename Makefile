PYTHON ?= python3
CONFIG := signoff/halow_lna.toml
RTL := rtl/cal_search.sv rtl/cal_search_cosim.sv
VLNGGEN := ngspice -b vlnggen -- --top-module cal_search_cosim

.PHONY: all cosim test signoff cal case-cal78 clean

all: cosim

# vlnggen names its library after a .v source, so the .sv build comes out as .so
build/cosim/cal_search.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(VLNGGEN) $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	mv build/cosim/.so $@

build/cosim78/cal_search.so: $(RTL)
	rm -rf build/cosim78 && mkdir -p build/cosim78
	cd build/cosim78 && $(VLNGGEN) -GSTART_WAIT=13 $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	mv build/cosim78/.so $@

cosim: build/cosim/cal_search.so

test: cosim
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: cosim
	signoff run $(CONFIG)

cal: cosim
	signoff sim $(CONFIG) cal --corner tt

# search lengthened to 78 cycles: the cal bench must count 78 and pass
case-cal78: build/cosim78/cal_search.so
	HALOW_COSIM=$(CURDIR)/build/cosim78/cal_search.so signoff sim $(CONFIG) cal --corner tt

clean:
	rm -rf build
