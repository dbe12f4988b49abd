# The ESD line as a two-port (a datasheet view, no row, outside CI): the
# esd_sparam deck at the five corners with the drawn cells extracted, its
# Touchstone files in build/esd/spec/esd_sparam/CORNER/esd_line.s2p, the
# table of losses on stdout and docs/esd_sparam.png (tt and the corner with
# the largest insertion loss at 5 GHz).
.PHONY: esd-sparam
esd-sparam: deps netlists layout merged
	signoff sim signoff/cutoffset_tia.toml esd_sparam -j 5 \
	  --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --out build/esd
	$(PYTHON) scripts/esd_sparam.py report docs/esd_sparam.png build/esd/spec/esd_sparam
