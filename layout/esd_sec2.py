"""esd_sec2: the second section of the ESD line (at the TIA input).

Counts and the drain stripe follow the schematic (cells/esd_sec2.sch);
change them together when the line is resized.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import esd_section  # noqa: E402

N_PAIRS = 50     # NMOS finger pairs (schematic MN: m=50, w=10u ng=2, l=0.45u)
P_PAIRS = 15     # PMOS finger pairs (schematic MP: m=15, w=10u ng=2, l=0.4u)
DRAIN_W = 0.38    # drain stripe width, um: 0.38 (one contact column) or >= 0.72

esd_section.draw("esd_sec2", N_PAIRS, P_PAIRS, DRAIN_W)
