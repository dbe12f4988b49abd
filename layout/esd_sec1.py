"""esd_sec1: the first section of the ESD line (nearer the pad).

Counts and the drain stripe follow the schematic (cells/esd_sec1.sch);
change them together when the line is resized.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import esd_section  # noqa: E402

N_PAIRS = 30     # NMOS finger pairs (schematic MN: m=30, w=10u ng=2, l=0.45u)
P_PAIRS = 22     # PMOS finger pairs (schematic MP: m=22, w=10u ng=2, l=0.4u)
DRAIN_W = 0.38    # drain stripe width, um: 0.38 (one contact column) or >= 0.72

esd_section.draw("esd_sec1", N_PAIRS, P_PAIRS, DRAIN_W)
