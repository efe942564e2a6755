# HEISS

PYTHON ?= python3
CONFIG := signoff/heiss.toml

.PHONY: setup test unit layout extracted layout-plots signoff lane lane-emph-off train logic rtl model-cases ceiling plots clean

# Python packages into the interpreter that python3 names
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# the README's test command: unit tests, then the whole sign-off
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# drawn blocks into build/gds, from their scripts and schematics, and their schematics less the wire estimates for LVS
layout:
	mkdir -p build/gds
	$(PYTHON) layout/heiss_predrv.py build/gds/heiss_predrv.gds
	$(PYTHON) layout/heiss_drv.py build/gds/heiss_drv.gds
	$(PYTHON) layout/lvs_netlist.py ip/heiss_predrv.sp build/lvs/heiss_predrv.sp
	$(PYTHON) layout/lvs_netlist.py ip/heiss_drv.sp build/lvs/heiss_drv.sp

# Magic's netlists of the drawn blocks, with parallel devices merged, into build/extracted/merged
# for simulating the drawn blocks in the lane, which the sign-off does not do yet
extracted: layout
	signoff extract signoff/drv.toml heiss_drv heiss_predrv
	$(PYTHON) layout/merge_parallel.py build/extracted/heiss_drv.spice build/extracted/merged/heiss_drv.spice
	$(PYTHON) layout/merge_parallel.py build/extracted/heiss_predrv.spice build/extracted/merged/heiss_predrv.spice

# layout pictures for the datasheet, from the built GDS
layout-plots: layout
	$(PYTHON) layout/plot.py build/gds/heiss_predrv.gds doc/layout_predrv.png
	$(PYTHON) layout/plot.py build/gds/heiss_drv.gds doc/layout_drv.png

signoff: layout
	signoff run signoff/drv.toml
	signoff run $(CONFIG)

# the lane at the typical corner, while designing
lane:
	signoff sim signoff/heiss.toml lane --corner typical

# the lane at the slow corner with a second write and slice record, de-emphasis off
lane-emph-off:
	HEISS_LANE_EMPH_OFF=1 signoff sim signoff/heiss.toml lane --corner slow

# blocks, model and logic training at the typical corner, without mismatch samples
train:
	signoff sim signoff/heiss.toml train --corner typical --samples 0

# the logic's cocotb cases against the committed corner models, and its reset test
logic:
	$(PYTHON) bench/logic.py build/logic

# lint, synthesis and reset test of the SystemVerilog
rtl:
	bash rtl/check.sh

# the committed corner models, regenerated from the three corners' block decks, with each drawn block
# from its merged extraction where signoff/heiss.toml names one
model-cases: extracted
	$(PYTHON) model/cases.py

# the channel's ceiling: an ideal 50 ohm driver at the slow corner's VDDQ
ceiling:
	$(PYTHON) bench/ceiling.py

plots:
	$(PYTHON) model/plot_channel.py
	$(PYTHON) model/plot_eyes.py build/signoff/heiss.sim.lane/spec/lane/typical

clean:
	rm -rf build
