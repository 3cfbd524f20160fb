# PHOQ build and checks

PYTHON ?= python3
# The kit's PCells need the klayout module, which $(PYTHON_EXE) has
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG = signoff/phoq.toml
SECTION = signoff/section.toml

.PHONY: all macro check test signoff gmid poles opamp opamp-classab gds layout model curves long distortion \
	trim-spread clean

all: macro

# Run the macro at typical and print its suppression and currents
macro:
	$(SIGNOFF) sim $(CONFIG) sideband --corner typical
	$(SIGNOFF) sim $(CONFIG) supply --corner typical
	$(SIGNOFF) sim $(CONFIG) trim --corner typical

# Unit tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: gds model
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(SECTION)

# Regenerate the gm/ID tables from an ngspice sweep
gmid:
	$(PYTHON) -m phoq.gmid

# Place the poles, tune the ten sections at typical and rewrite spice/sections.spice,
# then tune each drawn section on its own extraction
poles:
	$(PYTHON) -m phoq.poles --folder build/poles --corners typical slow_cold fast_hot
	$(PYTHON) -m phoq.poles --folder build/poles_drawn --drawn

# Op-amp open-loop gain, phase margin, offset and current at typical
opamp:
	cd benches && ngspice -b opamp_ac.sp

# The class AB candidate alone, the same figures
opamp-classab:
	cd benches && ngspice -b opamp_classab_ac.sp

# Draw section i1 into build/gds/section_i1.gds
gds:
	$(KLAYOUT_PYTHON) layout/devices.py
	$(PYTHON) layout/section.py

# Draw section i1 and redraw doc/section_layout.png
layout: gds
	$(KLAYOUT_PYTHON) layout/picture.py

# Compile the Verilog-A model into build/model
MODELS = $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# Long-tone spectra and the Monte Carlo yield on the model, with spreads from
# a mismatch run of the sections; writes doc/long_runs.md (outside CI)
long: gds model
	$(SIGNOFF) sim long/long.toml sections --corner typical --samples 60 -j 4 --out build/long/sections
	$(PYTHON) -m phoq.long --sections build/long/sections --folder build/long/model

# Distortion at 300 Hz and 1 kHz and a 1 kHz level sweep to 500 mV peak, at
# typical and slow_cold; writes doc/distortion.md (outside CI)
distortion: gds model
	$(SIGNOFF) sim long/distortion.toml distortion --corner typical,slow_cold -j 2 --out build/distortion
	$(PYTHON) -m phoq.distortion report build/distortion

# Trim of the bias alone on 500 mismatch samples at ff and ss, 27 C, each supply;
# writes doc/trim_spread.md (outside CI)
trim-spread:
	$(PYTHON) -m phoq.spread run --samples 500 -j 2 --folder build/trim_spread

# Redraw the datasheet's curves from the last signoff run of the macro
curves:
	$(PYTHON) -m phoq.curves build/signoff/phoq/spec doc

clean:
	rm -rf build
