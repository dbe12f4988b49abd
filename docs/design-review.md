# Design review table

The plan's review (the design review of the plan, one round, by hand
calculation) found nine faults, DR1-DR9. This table names, for each, the
test or run that shows it fixed in this project, and its status. Figures are
from `signoff run signoff/cutoffset_tia.toml` on the schematics (kind models,
five corners), the run recorded in the README's results table, unless a line
says otherwise.

| id | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| DR1 | TIA bias and loop gain follow VDD - X | no source on X; hv PMOS bleed MB into the cascode emitter carries about half of Ic1; RC = 270 ohm; C_F = 10 fF across R_F | `loop.pm_deg` at fast_cold, `ac.bw_ghz` at slow_hot | fixed: pm 96.8 deg at fast_cold (82.4 worst, slow_hot); bw 8.77 GHz at slow_hot (worst) |
| DR2 | post-amp gain and tail headroom short | 4 separate Nx=4 a side, no degeneration; tail MT, an hv NMOS mirror of VBN (2500/1 um, 11 mA, in its knee at 0.28-0.30 V), in place of the rppd tail R_T since DR17 (design notes, Mismatch and offset); R_M matches R_LPF | `ac.zt_dbohm` at fast_hot and slow_hot | fixed: 70.21 dBohm at fast_hot, 70.08 at slow_hot (worst), limit 66 |
| DR3 | output polarity undefined | PD anode on the pad; TIA_OUT on the inverting input (SIG on INN); light makes OUTP-OUTN positive; DAC code up makes it more positive | `eye.bit_errors` (a "1" must be positive); tests/test_eye.py swapped-polarity case | fixed: 0 bit errors at all five corners; the swapped-polarity test passes in `make test` |
| DR4 | comparator offset from the HBT mismatch model | 128 separate Nx=1 inputs a side behind an RC filter (500 ohm, 3 pF) | comparator offset over six samples (cmp bench, outside CI); the cal residual once cal_fsm exists | open: six samples give sigma 0.40 mV at tt and 0.47 mV at slow_hot, \|mean\| + 3 sigma 1.43 and 1.61 mV against 1.5 (`signoff sim ... cmp --samples 6`, schematic; design notes, Mismatch and offset); the residual needs cal_fsm |
| DR5 | untrimmed offset can exceed the DAC range | 4 devices a side in the post-amp; DAC step 2 mV, range +-63 mV | `cal.offset_pre_mv` against `cal.dac_low_mv` and `cal.dac_high_mv` (`cal.dac_spare_mv` >= 0), every corner | shown on the samples that converge: 49.7 mV or more to spare beyond one step on 20 samples at five corners, offsets -0.69 to +13.71 mV (`signoff sim ... cal --samples 6`, schematic; design notes, Mismatch and offset); 9 runs lost the operating point |
| DR6 | Q2 over 1.5 V VCE at fast_hot | 180 ohm collector resistor RC2, decoupled by 1.35 pF | `eye.vce_max_v` at fast_hot | fixed: 1.274 V at fast_hot (the largest of any HBT; worst corner slow_cold, 1.408 V), limit 1.5 |
| DR7 | post-amp cascode over 1.5 V at fast_cold | VBCAS2 = VDD - 0.45 V from 100 uA in 4.5 kohm | `eye.vce_max_v` at fast_cold | fixed: 1.392 V at fast_cold (largest of any HBT), limit 1.5 |
| DR8 | comparator decisions near zero become unknown in co-simulation | hysteresis in the comparator; synchroniser and if/else in cal_fsm | needs cal_fsm and the cal bench | open: the logic is not built |
| DR9 | HBM: clamp too small, Q1's base-emitter unprotected | clamp 6.6 mm; R_IN 16 ohm rppd | `hbm.vin_peak_v` both polarities, `hbm.ib_q1_peak_ma` | open, not met: -1 kV gives 8.3-9.2 V on TIA_IN; the +1 kV run stops at every corner with Q1 at about 0.22 A of base current (`signoff sim ... hbm`, schematic; design notes, ESD network); signoff measures no figure of the row (see `signoff/pending`) |
