# CutOffset TIA

A 10 Gb/s NRZ optical receiver front end on IHP SG13G2, for a co-packaged
optical I/O chiplet: a photodiode pad behind distributed ESD protection, an
npn13G2 shunt-feedback transimpedance amplifier, a switchable continuous-time
equalizer, a post-amplifier into 100 ohm differential, and a 6-bit offset DAC
that a successive-approximation loop trims at power-up (cal_fsm, a
SystemVerilog state machine at the 1.2 V logic supply, co-simulated with the
transistors). Its headline figure is the input-referred noise current, at
most 0.9 uA rms over 5 GHz, behind a fully ESD-protected pad. A RATE pin
selects a 25 Gb/s mode, in which the equalizer (ctle) boosts the top of the
band.

The pad, the photodiode (100 fF) and two protection sections split by two
off-core inductors (0.7 and 1.6 nH, Q = 10 at 5 GHz) form an artificial line
into the TIA instead of one lumped capacitance: the pad's capacitance is
counted in the network.

```
 PD: anode on the pad,   off-core          off-core
 cathode on VPD          L1 (0.7 nH, Q10)  L2 (1.6 nH, Q10)
 I_pd || 100 fF --[pad 35 fF]--+---LLLL---+---LLLL---+--R_IN--> TIA_IN (Q1 base)
                               PAD     esd_sec1    esd_sec2 (N2)
 rail_clamp VDD-VSS (RC-triggered sg13_hv NMOS, 6.6 mm)

 N2 -> tia_core -> TIA_OUT -> ref_lpf: SIG (R_M || C_M) -> ctle INN
                                       REF (R_LPF, C_LPF, 2.3 MHz) -> ctle INP
 ctle (boost closed by PK) CTP/CTN -> postamp INP/INN
 postamp OUTP/OUTN -> 100 ohm differential; offset_dac sinks into them
 comparator (npn13G2 preamp, RC, hysteresis) senses OUTP-OUTN -> CMP (0/VDDL)
 cal_fsm (SystemVerilog, VDDL): CLK 100 MHz, RST_N, CMP -> CODE[5:0], DONE at 33 cycles
 6 x lvl_shift VDDL -> VDD: CODE -> D[5:0] -> DAC switch gates (100000 = mid-scale)
 7th lvl_shift VDDL -> VDD: RATE -> PK, PKB (the ctle's boost switch)
 bias_tree (sg13_hv mirrors) from IREF (100 uA): VBN, VBP, VBCAS, VBCAS2
```

Light makes OUTP-OUTN positive; a higher DAC code makes it more positive.

## Pins

| pin | kind | function |
|---|---|---|
| PAD | analog in | photodiode anode; the cathode goes to VPD, a clean bias at or above VDD |
| OUTP, OUTN | analog out | differential output into a 100 ohm differential load |
| RATE | logic in (VDDL) | low for 10 Gb/s, high for 25 Gb/s (closes the ctle's boost) |
| IREF | analog in | reference current, 100 uA into the pin |
| CLK | logic in (VDDL) | calibration clock, 100 MHz |
| RST_N | logic in (VDDL) | active low; the calibration runs once after its release |
| DONE | logic out (VDDL) | high when the calibration has ended |
| VDD | supply | 2.5 V analog |
| VDDL | supply | 1.2 V logic |
| VSS | ground | |

## Results

Spec tables of `signoff run signoff/cutoffset_tia.toml` as `.ci/run` ran it
on a clean clone of commit 9e8438e on 2026-12-28 (the five corners of
`signoff/corners.toml`; that run ended SIGNOFF OPEN, the spec check 23 of
26 items in 1030 s and the faults 4 of 5 caught, every failure in
`signoff/pending`; the three drawn cells' configurations and
`signoff/crossings.toml` SIGNOFF PASS; "CI took 1344 s" on eight
cores). **esd_sec1, esd_sec2 and tia_core are
simulated from their extracted layouts** (drawn by `make layout`,
extracted by `signoff extract` with capacitance only, and each device's
parallel fingers merged into one instance with their capacitance kept by
`make merged`, scripts/merge_fingers.py); the other cells, the ctle
included, from their schematics; cal_fsm as RTL in Icarus, co-simulated
with the transistors through ngspice's d_cosim. signoff's own status
column says "on the schematic" for every receiver row because not every
cell is drawn. "tt" is the typical corner, "Worst" the worst of the five
(and of six mismatch samples a corner where the row has samples), "Where"
names it.

### 10 Gb/s (RATE low, the locked rows)

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| zt: transimpedance into 100 ohm differential, 100 MHz | >= 66 dBohm | 72.41 | 70.46 | fast_hot | met |
| bw: -3 dB bandwidth with photodiode, pad and ESD line | >= 5 GHz | 10.29 | 9.96 | slow_cold | met |
| noise: input-referred noise, rms, 10 MHz-5 GHz | <= 0.9 uA | 0.683 | 0.822 | slow_hot | met |
| eye: vertical opening, PRBS7 10 Gb/s, 50 uApp, 25 uA mean | >= 60 mV | 197.19 | 155.56 | fast_hot | met |
| offset: residual after calibration, at the temperature and supply of the calibration, every sample | <= 5 mV | 0.47-2.41 | 3.20 | slow_hot sample 5 | met |
| cal_time: 100 MHz cycles to done, every sample | <= 40 | 33 | 33 | every sample | met |
| power: both supplies, PRBS7 run | <= 90 mW | 67.68 | 67.68 | tt | met |
| vce: largest HBT collector-emitter voltage, PRBS7 run | <= 1.5 V | 1.326 | 1.413 | slow_cold | met |
| function_tt, function: bit errors at the best phase | 0 | 0 | 0 | all | met |
| stability: TIA loop phase margin with its input network and the receiver's loads, every unity crossing | >= 45 deg | 52.0 | 46.8 | slow_hot | met |
| stability_crossings (signoff/crossings.toml): the same at the six crossings of the ranges | >= 45 deg | | 45.6 | slow_rcbcs_hot | met |
| startup: settling after a 10 us supply ramp, dark | <= 2 us | 0.208 | 0.253 | slow_cold | met |
| model_zt: real-number model against the transistors, Zt at 100 MHz | <= 1 dB | 0.128 | 0.182 | slow_hot | met |
| logic_bench, logic_reset: failed checks, unknown outputs (Icarus) | 0, 0 | 0, 0 | | no corner | met |
| flow_drc, flow_setup, flow_hold: stock OpenROAD flow of cal_fsm, slow and fast, 5% derate | 0, >= 0 ns, >= 0 ns | 0, 7.065, 0.099 | | the flow's corners | met |
| bw_stretch: -3 dB bandwidth | >= 7 GHz | 10.29 | 9.96 | slow_cold | met (stretch) |
| hbm: peak TIA input voltage, unpowered, 1 kV HBM, both polarities | <= 2.5 V | 2.16 | 2.40 | slow_hot | met (stretch) |

The offset row's tt column gives the six tt samples (0.08-3.20 mV over
all 30). The trimmed offset holds at the temperature and supply of the
calibration. It moves with temperature afterwards, past 5 mV on some
samples over 0-85 C, and a new calibration (RST_N low, then high, with
the laser dark) restores it.

The loop bench opens the TIA's loop inside rx_top, so the loop carries
every load of the receiver (the offset DAC on VBN among them). The loop
gain crosses unity three times at every corner and crossing. It falls
through unity at 2.9-4.6 GHz (90-109 deg of margin), the line's
resonance lifts it above unity again at 7.2-7.8 GHz, and it falls a last
time at 10.1-13.4 GHz, where the margin is smallest (scripts/loop_pm.py
judges every crossing): 46.8 deg at slow_hot and 45.6 deg at the
crossing slow_rcbcs_hot (ss, HBT wcs, res and cap bcs, 2.375 V, 85 C),
the row stability_crossings of `signoff/crossings.toml`, which CI runs.

### 25 Gb/s (RATE high, the project's own rows)

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| zt25: transimpedance at 100 MHz | >= 66 dBohm | 72.36 | 70.41 | fast_hot | met |
| hf25: Zt at 12.5 GHz less Zt at 100 MHz | >= -3 dB | -2.92 | -8.35 | slow_hot | missed at slow_hot and slow_cold (-5.62), pending |
| eye25: vertical opening, PRBS7 25 Gb/s, 10 ps edges | >= 60 mV | 109.26 | 40.38 | slow_hot | missed at slow_hot, pending |
| function25: bit errors at the best phase | 0 | 0 | 0 | all | met |
| noise25: input-referred noise, rms, 10 MHz-12.5 GHz | <= 2.5 uA | 1.320 | 1.679 | slow_hot | met |
| power25: both supplies, 25 Gb/s PRBS7 run | <= 90 mW | 67.77 | 67.77 | tt | met |
| vce25: largest HBT collector-emitter voltage, 25 Gb/s run | <= 1.5 V | 1.284 | 1.378 | fast_cold | met |
| rate_shift: trimmed OUTP-OUTN change when RATE goes high, dark, every sample | <= 0.5 mV | 0.01-0.57 | 3.79 | slow_hot sample 4 | missed, pending: each RATE edge swings the boost switch's bias through C_S; a fix (its bias resistors to VSS) met the row but stalled noise25's operating point before the bleed's resistor, design notes |

The rate_shift row's tt column gives the six tt samples (0.01-3.79 mV
over all 30).

The ESD line is free of the 14-15 GHz mode that it had: the largest group
delay of Zt over 1-20 GHz is 92-147 ps near 7.9-9.7 GHz with RATE low
(398 ps at 14.3 GHz before), and Zt's peaking above its 100 MHz value is
0.03-1.96 dB (fast_cold the largest). With RATE high the boost peaks the
response by 4.0-7.2 dB at 7.2-9.0 GHz. The hf25 and eye25 misses come
from the line's cut-off at slow_hot, which the ctle's single boost zero
cannot lift to 12.5 GHz without peaking the band below; the attempts are
in the design notes.

The untrimmed offset is -46.1 to +38.9 mV over the 30 samples, and on
every sample the DAC's end codes take OUTP-OUTN at least 17.5 mV and a
step past zero on either side (dac_spare_mv, fast_cold sample 3 the
least); the ctle's own offset is -8.4 to +6.6 mV at its output.
Planted faults, each a patch applied by signoff to a copy, and their
verdicts in the same run: postamp_tail_width_slip (zt 54.77-60.70 dBohm
at the five corners), cf_decimal_slip (bw 0.19-0.22 GHz), rf_w_l_swapped
(zt 51.71-54.82 dBohm) and cal_keep_on_wrong_level (335 failed checks)
were caught; ctle_switch_gate_on_pkb took hf25 to -6.94 to -13.36 dB at
the five corners (-8.85 at tt) but cannot be counted while hf25 fails
unfaulted (listed in `signoff/pending`); esd_nmos_drain_via_missing was
caught in esd_sec1's own configuration.

The datasheet, `docs/datasheet.md`, gives the same run's figures with
the operating conditions, the curves and the optical sensitivity.

![PRBS7 eye at tt](docs/eye_tt.png)

![calibration at tt](docs/cal_trace_tt.png)

![tia_core layout](docs/tia_core_layout.png)

Open items are in `signoff/pending`, which CI prints: the 25 Gb/s rows
hf25, eye25 and rate_shift and the fault that hf25 hides; the post-amp
pair's VCB over the 25 Gb/s run; the ctle's flatness in the 10 Gb/s
mode; the cells not drawn yet and the model's missing boost; the
comparator's hysteresis snap (the cal deck still needs XSPICE's trtol of
1) and its resolve time on one sample; the kit's chip-level density
items on the routed cal_fsm; and the core-seconds of the last clean-clone
CI run, over the bound.

CI time: `.ci/run` prints, after the signoff runs, the core-seconds of
every bench, fault and drawn cell's check from their run folders
(scripts/ci_ledger.py), then its own time. In the run above every
configuration together took 9,060 core-seconds (cal 4,161 for 30 runs,
139 s a run on average, eye 1,106, eye25 870, the faults 902, model 499,
the loop 234 at the five corners and 124 at the six crossings), against
the 10,000 allowed. The clean-clone runs of c362304 and 66bf546, with
only comments and documents changed and every figure the same, took
11,037 and 11,097 core-seconds ("CI took" 1639 and 1665 s): over the
bound, and listed in `signoff/pending` (ci-time). The host slowed that
day: the eye25 deck at tt took 118 s alone at 1e8645d, 139 s (two copies
side by side) before the run of c362304 and 233 s alone after it, and the
stock flow of cal_fsm, which shares nothing with the receiver, took 123
and 128 core-seconds against 56-71 in earlier runs (design notes,
Layout). About 80 to 100 minutes estimated for the whole `.ci/run` on
two cores at those speeds.

## Known issues

- The kit's KLayout deck, which `signoff run` applies to the drawn cells,
  does not report Mn.e or Mn.f (the larger spaces beside wide metal
  lines) where both lines are wide: its two-layer check is shielded by
  the wide line's own edge. The layout scripts keep those spaces
  themselves; tia_core's Metal5 capacitor plates stand at least 0.6 um apart
  (design notes, Layout).

## Set-up and use

Two commands on a fresh machine of the project's kind (`chip`: ngspice,
xschem, KLayout, Icarus, Yosys, OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME or /opt/orfs/flow, the IHP SG13G2 kit under PDK_ROOT, and
`signoff`):

    make eye      # the main job: builds the netlists, the stimulus and the
                  # drawn cells' GDS, runs the receiver at tt (drawn cells
                  # extracted), prints eye_mv, bit_errors, power_mw and
                  # vce_max_v, and draws build/eye/eye_tt.png
    make test     # the measurement code's tests (pytest; some run Icarus)

Both first install the Python packages the measurement code imports
(numpy, matplotlib, pillow, pytest, scikit-rf: `requirements.txt`, through
`make deps`).
`bash .ci/run` is what CI runs: it installs what it uses, builds everything
from source (netlists, stimulus, the drawn cells' GDS, cal_fsm's
co-simulation model), runs `make test`,
then `signoff run` on each configuration in `signoff/`, prints the
ledger of core-seconds (scripts/ci_ledger.py), `signoff/pending` and its
own time. Other targets: `make layout` (GDS of
the drawn cells into build/gds), `make layout-plot` (docs/tia_core_layout.png),
`make crossings` (the crossings of the specification's ranges, outside CI),
`make logic` and `make flow` (cal_fsm's bench and flow, as CI runs them),
`make cal-plot` (docs/cal_trace_tt.png), `make model-eye`, `make
model-sweep`, `make model-cal` (the model's long records), `make
esd-sparam` (the ESD line's S-parameters) and `make datasheet-plots` (the
datasheet's curves from the last signoff run).

## Sign-off

The project needs the tool `signoff` (on the `chip` machine's PATH): it runs
the benches at the five corners of `signoff/corners.toml` and holds each
figure to the locked rows of `signoff/cutoffset_tia.limits.toml`. The last
line of `signoff run` is its verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
the one list of what is not met or not built yet; CI prints it.

## Where things are

| path | what |
|---|---|
| `cells/*.sch` | leaf cells, xschem schematics; `make netlists` writes `build/netlists/CELL.spice` |
| `spice/rx_top.spice` | the receiver: leaf cells, pad and the off-core inductors (hand-written) |
| `layout/*.py` | KLayout scripts of the drawn cells esd_sec1, esd_sec2 (one section script, `esd_section.py`) and tia_core; `plot.py` draws the PNG |
| `benches/*.sp` | ngspice decks: ac, noise, eye, loop, startup, hbm, cmp, cal (co-simulated with cal_fsm), esd_sparam; with RATE high ac25, noise25, eye25; ctle (the equalizer's gain and boost in both modes, a design bench with no row); esd_sec1_cap, esd_sec2_cap and tia_core_zt for the drawn cells' own rows |
| `benches/common_rx.inc`, `benches/guess_xrx.inc` | the receiver decks' shared surroundings and the starting guesses of their operating point |
| `benches/hbt_vce.inc` | the list of every HBT's collector and emitter for vce_max_v, used by both eye decks |
| `benches/crossings.toml` | the crossings of the specification's ranges, run once outside CI by `make crossings` |
| `scripts/prbs7.py`, `scripts/eye.py`, `scripts/eye_plot.py` | PRBS7 stimulus at 10 and 25 Gb/s, eye measurement, eye plot |
| `scripts/loop_pm.py` | the loop deck's phase margin, the smallest over every unity crossing of the loop gain |
| `scripts/merge_fingers.py`, `layout/extract.toml` | the drawn cells' extracted netlists with each device's fingers merged (`make merged`), which every configuration simulates |
| `scripts/ci_ledger.py` | the ledger of core-seconds that `.ci/run` prints from the signoff run folders |
| `rtl/cal_fsm.sv` | the calibration state machine (synthesisable, sg13g2_stdcell at VDDL) |
| `rtl/rx_model.sv` | the real-number model of the receiver (SystemVerilog, Icarus) |
| `benches/cosim/`, `mk/cosim.mk` | the co-simulated cal bench's Verilog top, compiled by `make cosim` for ngspice's d_cosim |
| `scripts/model_bench.py`, `scripts/model_fit.py`, `benches/model/` | the model bench: block decks, parameter fits, the model against the receiver; `scripts/model_records.py` the model's long records |
| `tests/logic/` | the logic bench and reset test of cal_fsm around the model |
| `flow/` | the stock OpenROAD flow of cal_fsm (`flow/flow.py`, its config.mk, SDC and hooks) |
| `benches/esd_sparam.sp`, `scripts/esd_sparam.py` | the ESD line as a two-port (S-parameters, Touchstone), `make esd-sparam` |
| `scripts/datasheet_plots.py` | the datasheet's curves from a signoff run, `make datasheet-plots` |
| `docs/datasheet.md` | the datasheet |
| `tests/` | tests of the measurement code; `tests/faults/` planted faults (patches) |
| `signoff/` | locked rows and corners, the receiver's configuration, the drawn cells' analog configurations, the loop at the crossings of the ranges (crossings.toml), the cell list that both receiver configurations include (include/), the pending list |
| `docs/design-notes.md` | design failures met, with cause and fix; attempts at missed limits; the CI time ledger |
| `docs/design-review.md` | the review findings DR1-DR38 and the runs that show them fixed |
