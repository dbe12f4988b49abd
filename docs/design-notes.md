# Design notes

Each design failure met on the way, with its cause and fix; each attempt at a
missed limit, with what was tried and the figure it gave. Figures name the run
that made them and whether they come from the schematic, an extracted layout
or the model.

## Receiver (tia_core, ref_lpf, postamp, offset_dac, lvl_shift, bias_tree, rx_top)

- **VBN at 0 V in the first bias tree.** Cause: IREF fed a node that no
  device's gate shared: the reference diode was drawn on VBN, not on IREF.
  Fix: the diode MN0 sits on IREF, and VBN is IREF through an RC filter
  (5.2 kohm, 0.6 pF). Scratch operating point, schematic, tt.
- **Ic1 of 6.7 mA and then 76 dBohm of peaking at 17 GHz.** Cause: X is
  pinned by the loop (X = VBE1 + V_LS + VBE2), so RC alone sets the current
  through it: RC = 65 ohm gave 6.3 mA; RC = 400 ohm with the 1.9 mA bleed
  gave a loop gain near 35 and a resonance of the input capacitance with
  the loop. Fix: RC = 270 ohm (loop gain 17 at tt, 12.6-21 over the
  corners) and C_F = 10 fF across R_F. Scratch AC sweeps, schematic, tt:
  peaking gone, bandwidth 11.8 GHz with stand-in 65 fF sections.
- **No place to open the TIA loop for Tian's method.** Cause: the whole loop
  (Q1, Q1C, Q2, R_LS, R_F) lay inside tia_core, and a deck can't insert a
  probe inside a cell. Fix: tia_core has a port FB, the far end of the
  feedback network; rx_top joins OUT and FB on TIA_OUT, and the loop bench
  puts its probe between them.
- **The loop bench's operating point failed.** Cause: CMP left floating in a
  bench without the comparator (singular matrix). Fix: CMP's load is each
  receiver deck's own, not the shared bench surroundings.
- **ngspice read `(vce > m)` as a redirection.** Fix: `gt` in the eye deck.
- **The receiver's operating point failed once the comparator was in.**
  First reading: the comparator's hysteresis pair makes a bistable node
  pair. `rshunt=1e9` in the configuration's [spice] options let ac and
  noise run at tt (71.43 dBohm, 0.408 uA), but the full `signoff run` then
  failed the operating point at slow_cold (ac, noise, eye) and elsewhere.
  Cause, found in scratch operating points of the ac deck (schematic):
  the hysteresis pair shrunk to w = 0.5 um still failed at slow_cold; every
  HBT with self-heating off (selft = 0) converged at tt in 2 s; self-heating
  kept in Q1 alone failed, kept in the comparator, bias tree, post-amp, Q1C
  or Q2 alone converged. So the solver loses Q1's thermal node inside the
  TIA loop when it starts from 0 K; rshunt only moved which corner failed
  (without it slow_cold converged and tt did not). Tried: a 3 ohm emitter
  resistor on Q1 (converged at tt, slow_cold, fast_hot, tt only through
  source stepping; not taken, it costs loop gain); a trickle of 4.5 uA into
  the bias stack (no change). Fix: a `.nodeset` of Q1's temperature rise
  (6 K, its value at tt) in the decks' shared surroundings, which moves no
  solution; rshunt removed. Scratch operating points then converged at all
  five corners.

## Operating point (benches/common_rx.inc)

- **The receiver's operating point came and went with 3 ohm of inductor
  series resistance (design review DR10).** What the scratch runs show
  (ngspice-45, the ac deck with only `op`, schematic unless named):
  - Every run of the receiver prints "The temperature limiting function
    received NaN" once. One npn13G2 alone reproduces it: with no current
    and a collector-emitter voltage (collector at 2.5 V, base and emitter
    at 0 V), the kit's VBIC with self-heating hands ngspice a NaN
    temperature, and the op needs gmin stepping even for that one device;
    a single diode-connected npn13G2 fed from a resistor converges in the
    first iteration with no message. ngspice's temperature limiting
    replaces only the first NaN of a run with 0 (it prints once), so a
    later one reaches the solution and the continuation step that met it
    fails.
  - With the first cut's settings (nodeset of Q1's thermal node, the
    direct Newton iteration first), the direct iteration never converged
    and every dynamic and true gmin stepping failed; the operating point
    then rested on source stepping, which failed with the larger sections
    (esd_sec1 NMOS m=32 / PMOS m=20, esd_sec2 12/10, L1 = L2 = 1.3 nH, tt:
    2 min 38 s, then "Transient op failed ... trouble with
    xrx.xbias.xqb2"), and with the level shifters or the rail clamp left
    out. Self-heating off in QB1 and QB2 alone (diagnosis only) did not
    mend that case; off in Q1 alone, Q1C alone or Q2 alone changed which
    cases failed. A start-up resistor into the VBCAS stack (26 kohm from
    VDD) converged the larger sections but lost tt at 25 uA.
  - The Q1 nodeset itself was part of the trouble: without it, and with
    the direct iteration skipped (`.option noopiter`, so the solve starts
    with dynamic gmin stepping from zero), the matrix below converged
    every case. Tried and not taken: gmin stepping skipped (gminsteps=0:
    7 of 17 cases converged), optran from a supply ramp (2 of 17, and the
    ramp left Zt 3 dB low), rshunt, gmin 1e-11, srcsteps 50, pivrel,
    KLU.

  Matrix (scratch runs of the ac deck, `op` then the AC sweep, schematic
  cells of the first cut, `noopiter`, no nodeset; seconds a run, one
  ngspice thread):

  | corner | first cut, 25 uA | first cut, dark | larger sections, L1 = L2 = 1.3 nH, dark | larger sections, 1.0 nH / 1.3 nH, 25 uA |
  |---|---|---|---|---|
  | tt | 14.7 s | 14.6 s | 13.7 s | 13.9 s / 10.9 s |
  | slow_cold | 12.4 s | 7.7 s | 4.5 s | |
  | slow_hot | 4.5 s | 5.3 s | 4.5 s | |
  | fast_cold | 2.8 s | 3.4 s | 3.4 s | |
  | fast_hot | 11.1 s | 10.5 s | 10.1 s | |

  All 17 converged. The same 17 decks with the first cut's settings (direct
  iteration, Q1 nodeset) converged 12 within a minute; tt dark, tt with
  the larger sections (three cases) and fast_cold with the larger
  sections did not.

  `noopiter` was not enough on mismatch samples (`signoff sim ... ac
  --samples 6` and the same deck dark, a clone with the three drawn cells
  extracted): tt failed on samples 1, 2 and 6 at 25 uA and on sample 2
  dark, slow_cold on sample 5 dark (gmin and source stepping fail, then
  the transient op: about 90 s each); the eye deck lost its operating
  point at slow_hot. Diagnosis on sample 1 at tt: the comparator's
  self-heating off, the comparator left out, or the TIA's self-heating off
  (diagnosis only) converged; resistors across the comparator's stage
  outputs (one of four failing decks), a 50 ohm collector feed for its
  followers and the option variants above did not.
  - **Cause found next: the bench reference.** A deck of the line, the
    TIA, the bias tree and the reference low-pass alone converged in the
    direct iteration; adding only a 1.2 V source with a 100 kohm load (no
    coupling but the matrix) made the direct iteration and both gmin
    steppings fail. The same deck with a nodeset of the top-level net IREF
    at 1 V converged in the direct iteration with no NaN message. IREF is
    fed by 100 uA into 10 Mohm and MN0, whose conductance is nil at zero
    bias: the first Newton step put it near 1 kV, and the kit's MOS
    models (PSP through OSDI) take that step without limiting, so every
    mirror (MB 300 um, MT 400 um, the DAC's sinks) drove the HBTs far from
    any operating point.
  - **Fix:** starting guesses on nets that every deck names in the same
    hierarchy: IREF, OUTP and OUTN at the top of each receiver deck
    (benches/common_rx.inc), the bias lines, the TIA's input and output
    and the reference low-pass inside rx_top (spice/rx_top.spice, so the
    names hold in any deck that instantiates it), the same nets at the
    top of the loop deck and the core's own bench; no nodeset names a
    device's inner node, and `noopiter` is not kept. On the twelve tt
    mismatch decks above (six samples, 25 uA and dark): `noopiter` 8 of
    12, the nodesets 12 of 12, 3-17 s each.
  - **Still open: mismatch samples after the resizing.** With the ESD
    line of the third attempt and the post-amp's MOS tail (Mismatch and
    offset), `signoff sim ... ac --samples 6` converged at tt on 4 of 6
    samples and at slow_cold on 5 of 6, the dark deck on 3 of 6 and 4 of
    6; with the rppd tail put back (scratch), tt converged on 5 of 6. The
    nominal decks converge at every corner (ac: tt 8 s, slow_cold 11 s,
    fast_cold 9 s, fast_hot 43 s, slow_hot 234 s and, with the post-amp's
    tail node guessed too, 69 s). No row runs the solver's operating point
    on samples: the cal deck powers the receiver up instead (Mismatch and
    offset). Listed in `signoff/pending` (op-mismatch).
  - **Third attempt on the mismatch samples: the operating point by
    transient.** At commit 00bbc4f, `signoff sim ... ac --corner tt
    --samples 6` (tia_core and the sections extracted) converged on 4 of 6
    samples (2, 3, 5, 6; samples 1 and 4 failed gmin stepping, source
    stepping and the transient op, "trouble with xrx.xbias.xqb2", 9 min for
    the seven runs on two cores). Scratch copies of those decks with
    `optran 0 0 0 2n 5u 2u` before `op` (no direct iteration, no gmin or
    source stepping: a 5 us transient from zero with the sources ramped over
    2 us, as the cal deck powers up): the nominal tt deck lost its
    operating point too ("Transient op failed, timestep too small", the
    same device), and samples 1 and 4 still failed; stopped after 3 min.
    ngspice's transient op, with its default integration and tolerances,
    stalls where the cal deck's own power-up (trapezoidal, reltol 1e-4,
    its own source ramps, 30 of 30 samples) does not; which of these
    differences matters was not isolated. Three
    attempts (`noopiter`, the starting guesses, the transient op) leave the
    solver's operating point on samples where it was: op-mismatch stays in
    `signoff/pending`; no row depends on it.
  - **The startup deck stopped at its first time point** ("trouble with
    xrx.xbias.xqb2", tt) once the guesses stood inside rx_top's .subckt:
    that deck starts from zero (uic), and the nodesets inside the
    subcircuit reached its initial point. Fix: the guesses stay out of
    rx_top; the decks that solve for their operating point include
    benches/guess_xrx.inc (settle_us 0.114 at tt again, scratch). A
    hierarchical nodeset in a deck without that hierarchy is an ngspice
    syntax error, not a silent drop: the loop deck keeps its own.

- **rf_w_l_swapped is caught now.** With `noopiter` the faulted receiver
  (RF drawn and netlisted with w and l exchanged) has an operating point
  at every corner: zt 55.2 (slow_hot), 56.97 (tt), 57.15 (slow_cold),
  57.81 (fast_cold), 55.98 dBohm (fast_hot), 5-19 s a run (`signoff sim
  ... ac` on a patched clone, tia_core and the sections extracted), all
  under the 66 dBohm row.

- **Where the solver is lost on the samples (op-mismatch, design review
  DR10), found at commit ec59c7c.** Figures from `signoff sim
  signoff/cutoffset_tia.toml ac ...` (esd_sec1, esd_sec2 and tia_core
  extracted, the other cells schematic, KLU) or from op-only scratch copies
  of its run folders, one ngspice thread each. Nothing of this round is
  landed; op-mismatch stays in `signoff/pending`.

  | run | converged | seconds a run |
  |---|---|---|
  | `ac --corner tt --samples 6` | 5 of 6 (sample 3 fails) | 8-30 |
  | `ac --corner fast_cold --samples 6` | 3 of 6 (samples 1-3 fail) | 6-29 |
  | `ac`, five corners, `--samples 6` | 27 of 35 (all nominal runs; 8 samples fail) | 4-39 |
  | the same, `--seed 2` | 32 of 35 | 4-28 |
  | the same decks at 0 uA (scratch), 35 runs | 31 of 35 (tt nominal fails) | |
  | `ac --corner tt --samples 6 --schematic` | 6 of 6 | 5-15 |
  | rf_w_l_swapped, `ac`, five corners (patched clone) | 4 of 5: zt_dbohm 53.03, 50.92, 53.76, 51.30 (slow_cold, slow_hot, fast_cold, fast_hot); tt fails | 6-38 |
  | noise25 at fast_cold with the ctle of e6cd1d8 (scratch clone) | fails (tt converges, irn25_ua 1.3233) | 278 |
  | eye deck to 2 ns, and the same at 25 uA DC (scratch benches) | both at tt (power_mw 67.86, 67.82) | 37, 31 |

  - The device that ngspice names is not the cause. It names the last
    non-converged instance that it loaded, instances load in reverse
    netlist order, and xrx.xbias.xqb2 is the first npn13G2 of rx_top. With
    `set ngdebug` every failed run shows NaN on every node of the receiver
    (only the supplies and the rail clamp keep values) from the first
    Newton iteration on, so every HBT is unconverged and QB2 is named.
  - The NaN comes from the kit's npn13G2 (VBIC, self-heating on) just
    after ngspice's junction initialisation, which starts every HBT at
    VBE = Vcrit (about 0.9 V, some 20 mA for Nx = 1). One npn13G2 whose
    base is held at 0 to 0.1 V returns NaN in the next iteration at 27 and
    85 C (not at 0 C, nor from 0.15 V up). It does not with selft = 0,
    with rci, vo or hrcf of the card zeroed, or with the instance started
    off (scratch copies of the card, diagnosis only), and a DC sweep from
    a converged 0.91 V straight to 0 V gives none. The NaN spreads to
    every node through the linear solve, and the later steps that start
    from the failed state inherit it.
  - So source stepping always fails here: its first point has every
    source at zero and takes every HBT from Vcrit to cutoff. With the
    card's instances started off (diagnosis only) the four failing samples
    of tt and fast_cold all reached their operating point by source
    stepping.
  - Every operating point that the decks reach comes from dynamic gmin
    stepping. It shunts every node to ground, the inner gate node of each
    MOSFET finger too, while the bias lines hang on the bench's 100 uA:
    VBN falls to about 10 mV and VBP to 0.6-0.7 V between gmin 1e-4 and
    2e-5. The extracted tia_core draws MB as 30 fingers, so 32 shunted
    gate nodes hang on VBP. With VBP that low the bleed MB floods Q1
    and MP1 floods the VBCAS stack (fast_cold sample 3 solved at a fixed
    gshunt of 5e-5: VBP 0.73 V, MP0 1.2 mA, MP1 1.16 mA, Q1 19 mA and
    21 K), and Q1, hot with its base held, runs away: at gshunt 7e-5 Q1
    sits at 3.4 K with C1 at 2.58 V, at 5e-5 at 21 K with C1 at 0.77 V.
    The stepping stalls on singular matrices at that fold (gmin 3.9e-5 to
    4.5e-5 in the failed runs read: tt samples 1 dark and 3, slow_hot
    sample 5).
  - Q1's self-heating decides. With selft = 0 on Q1 alone (diagnosis
    only) every failed case of this round converged: the four samples
    above, rf_w_l_swapped at tt (8 s, TIA_OUT 1.150 V), noise25 at
    fast_cold with the ctle of e6cd1d8 (6 s), and 68 of the 70 decks of
    the table (five corners, six samples, 25 uA and dark); with every cell
    net guessed as well, 70 of 70. Off in Q1C alone, Q2 alone or the
    comparator alone: 0, 3 and 0 of those four samples.
  - Correction to the third attempt above: ngspice's `optran` command
    takes noopiter as its first field, so `optran 0 0 0 ...` kept the
    direct iteration, and its NaN went into the transient op.
- **Tried in this round, none kept** (the same decks, scratch unless
  named):
  1. Nodesets of all 355 HBT thermal nodes at 0 K: 0 of the 4 failing
     tt and fast_cold samples.
  2. Every cell net guessed (about 100 nets, corner averages, VDD-referenced
     where the net follows VDD). The level shifters are latches, and
     without their states the three slow-corner failures stayed (0 of 3);
     the comparator's last stage guessed exactly balanced did worse (3 of
     the 8 failing samples) than a little off balance (7 or 8 of 8). Sets
     that differed only in rounding, in the bench reference's guess
     (1 V or 0.92 V) or in the latch's tilt converged 62 to 69 of the 70
     decks. One set in benches/guess_xrx.inc, with the ac deck at five
     corners and six samples: 34 of 35 on the draw it was chosen on, 32 of
     35 with `--seed 2` (32 of 35 without it, other samples failing), and
     the dark deck at five corners 4 of 5 (fast_hot failed, tt did
     before). The guesses move which samples fail; taken back.
  3. gminfactor 3, 100 and 1e4 (the last with itl2 500), gminsteps 6
     with noopiter, itl1 300 and 400: each moved which samples failed.
  4. The transient op alone (`optran 1 0 0 2n 5u 2u`, no junction
     initialisation): tt sample 3 in 50 s (92 s to 10 us), but ending off
     the DC solution (OUTP-OUTN -4.1 mV, where a power-up of the same
     sample, trapezoidal, reltol 1e-4, trtol 1, settles to 14.94 mV by
     5 us and holds it to 20 us); with reltol 1e-4 and trtol 1 it ran past
     400 s on tt. Too slow and not exact for the ac and noise decks.
  5. MP0 and MN1 of the bias tree ten times wider (VBP ten times stiffer
     and MB's mirror ratio a tenth, 2.2 mW more): 7 of the 8 failing
     samples with today's guesses, 33 of 35 and 34 of 35 dark with every
     net guessed.
  6. MB degenerated by 30 or 100 ohm (scratch netlist, MP0 left as it
     is): 1 and 3 of 4.
  7. The merged extracted netlists of branch merged-fingers (2bcf5cc,
     scratch clone): 28 of 30 samples at five corners, 29 of 30 with every
     net guessed, in 178 and 190 s for the 35 runs.
  The mend left is in the circuit: Q1 must not run away thermally when
  the gmin steps pull VBP down, for example a bleed whose current is
  limited whatever VBP does, in tia_core with its mirror in bias_tree.
  The cal deck was not started from its dark operating point, since that
  operating point is not yet found on every sample.

### The bleed's resistor (op-mismatch)

- **The mend in the circuit: R_MBD in MB's drain.** R_MBD (rppd 4 by
  4.5 um, about 300 ohm) lies between MB's drain (MBD) and C1, and C_MBD
  (cmim 18.2 um, 0.5 pF) across it. Whatever VBP does while the solver
  searches, MB can now push at most (VDD - V(C1)) / R_MBD, about 5.5 mA
  at tt, into C1, where the gmin fold above let it flood Q1 with tens of
  mA. At the operating point it drops 0.57-0.60 V at 1.9 mA, and MB stays
  in saturation: VSD 0.86 V against VSG 1.12 V at slow_cold (2.375 V),
  1.06 against 1.05 at tt, 1.30 against 0.97 at fast_hot (op-only copies
  of the ac deck, tia_core and the sections extracted). The mechanism is
  the one the diagnosis above points at; that the resistor works through
  it is an inference from the runs below, not a measurement of the
  stepping.
- **First, an ideal 300 ohm with an ideal 2 pF across it** (a scratch
  copy of the merged tia_core netlist, commit 5fedd74): every deck that
  had failed converged (noise and noise25 at tt, the faulted receivers of
  postamp_tail_width_slip at slow_cold, cf_decimal_slip at fast_cold and
  rf_w_l_swapped at tt, zt 52.63 dBohm), and ac, ac25, noise, noise25 and
  loop at five corners; zt -0.003 dB, bw +0.01 GHz, noise -0.0002 uA,
  hf25 -2.586 dB at tt (-2.577 before) and -9.063 at slow_hot (-8.995),
  phase margin -0.1 deg. Without the capacitor bw fell 0.15 GHz and hf25
  at tt to -3.20 dB: R_MBD in series with MB's drain capacitance is a
  lossy load on C1 in the band, which the capacitor shorts. 150 ohm did
  not mend the failing decks. The ac deck with six samples at five
  corners converged on 31 of 35 with KLU.
- **Drawn with 2 pF** (commit 14e8ed6; R_MBD right of MB, C_MBD above
  it, C1 routed to its upper plate on Metal2 along the cell's left edge;
  DRC 0, LVS match): op-only copies of ac, ac25, noise, noise25, loop,
  eye and eye25 at five corners converged on 34 of 35, and ac at tt
  failed (NaN from the first iteration, then gmin and source stepping and
  the transient op), as did rf_w_l_swapped at tt. Both are decks on KLU;
  the same two decks on Sparse converged (zt 72.35 and 52.63 dBohm at tt,
  20 s and 12 s), and so did the noise deck at tt, which differs from the
  ac deck only in its solver. An ideal 300 ohm in place of the drawn
  R_MBD in the failing KLU deck failed too; an R_MBD of about 600 ohm
  (9 um) converged there, but would leave MB about 0.3 V of VSD at the
  slow corners, below its overdrive (estimate), so it is not taken. So
  the ac deck and the model bench's receiver deck run on Sparse, like
  the noise decks; ac25 keeps KLU, whose decks all converged.
- **The cost at 25 Gb/s, and the smaller drawing.** The clean-clone run
  of 0f17d84 (2 pF) gave eye25 19.32 mV at slow_hot and
  58.73 at slow_cold against 28.41 and 67.59 without R_MBD (`signoff sim
  ... eye25 ac25 --corner slow_hot,slow_cold` on a worktree of 5ec02ac),
  peaking25 4.75 against 4.44 dB and gd25_max 182.6 against 171.3 ps at
  slow_hot. Scratch copies of the ac25 folders located it: with R_MBD
  shorted the response was nearly the same (4.73 dB, 181 ps), and with
  the 22 fF of extracted capacitance that the new wiring and C_MBD's
  lower plate put from C1 and MBD to VSS taken out it was 4.49 dB and
  174 ps. C_MBD of 1 or 0.5 pF does the 2 pF's work at both rates (bw at
  tt 10.59 and 10.56 GHz, hf25 at slow_hot -9.12 and -9.10 dB, same
  scratch copies), so C_MBD is drawn at 0.5 pF and C1 reaches its upper
  plate from R_MBD's lower end on TopMetal1, over MB's ntap bus. C1 and
  MBD now carry 10.0 and 10.5 fF to VSS (6.5 fF on C1 before R_MBD;
  14.4 and 20.5 fF in the 2 pF drawing). `signoff sim ... eye25 --corner
  slow_hot,slow_cold`: 24.82 and 66.47 mV (power 62.60 and 61.36 mW);
  ac25 at slow_hot -9.098 dB, peaking25 4.52 dB, gd25_max 174.8 ps;
  with 1 pF (25.8 um, 14.5 fF on MBD) eye25 was 21.56 and 62.98 mV. The
  remaining 3.6 mV at slow_hot goes with the 25 Gb/s line's redesign
  (eye25 in `signoff/pending`).
- **The operating point with the drawn 0.5 pF** (`signoff sim
  signoff/cutoffset_tia.toml ...`, tia_core and the sections extracted):
  ac, ac25, noise, noise25 and loop at five corners, 25 of 25; `ac
  --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 6`, 35 of
  35 (6-21 s a run, tt sample 3 121 s; zt 70.04-73.58 dBohm); the dark
  operating point (the ac deck at 0 uA, op-only) at five corners,
  OUTP-OUTN -0.78 to +0.58 mV; the three faulted receivers at five
  corners each on patched clones, all caught: postamp_tail_width_slip zt
  54.64-60.62 dBohm, cf_decimal_slip bw 0.186-0.226 GHz, rf_w_l_swapped
  zt 50.92-53.76 dBohm. The ac deck at the six crossings (`signoff sim
  benches/crossings.toml ac`, schematic, the ctle now in that
  configuration's cells) converged at all six, the fast_rcwcs_cold that
  had failed included: zt 75.38, 73.17, 73.31, 70.24, 70.47, 68.24 dBohm
  and bw 9.80, 9.74, 9.52, 10.32, 10.14, 10.16 GHz
  (fast_rcwcs_cold, fast_rcwcs_hot, slow_cold_hv, fast_hot_lv,
  slow_rcbcs_cold, slow_rcbcs_hot). op-mismatch and op-crossings are
  closed; the cal deck still powers the receiver up from zero, as a
  power-up trim does.

## Benches

- **The loop bench's t100_db was the linear loop gain at 25 MHz.** Cause:
  point 40 of a sweep of 100 points a decade from 10 MHz, with no dB.
  Fix: point 100 (100 MHz), in dB: 24.7 dB at tt (`signoff sim ... loop
  --corner tt`, schematic). The loop-gain figures of 12.6-21 quoted above
  came from the old line (linear, 25 MHz); the gain is flat there.

## Planted faults (tests/faults/)

- **rf_w_l_swapped was not caught.** With RF's w and l exchanged zt fell to
  56.0-57.8 dBohm at four corners, but at slow_hot the faulted receiver had
  no operating point in ngspice (gmin, source stepping and transient op
  failed; scratch runs with Q1's thermal nodeset at 3, 6, 10 and 15 K
  failed too; without it gmin and source stepping failed and the scratch
  run was stopped during the transient op), so zt gave no value there and
  signoff found no
  item of spec:zt going from pass to fail (`.ci/run` on a clean clone,
  schematic). It stays in as a listed miss in `signoff/pending`. Added:
  cf_decimal_slip (C_F typed at 26 um for 2.6 um), which leaves the
  operating point alone: bw 0.188 GHz at slow_hot (`signoff sim ... ac` on
  a patched clone, schematic), zt still met.
- **Neither circuit fault was caught in the clean-clone `.ci/run` of commit
  00bbc4f** ("no item of spec:bw went from pass to fail", the same for
  rf_w_l_swapped and spec:zt), although both are caught on the schematic
  and rf_w_l_swapped was caught with tia_core extracted in a scratch clone
  built by hand. Cause: both patches change tia_core's schematic and its
  layout script, but the faults' build command was `make netlists`, so the
  fault runs extracted tia_core from the unpatched GDS that the main build
  had left, and bw and zt stayed met. Fix: the build command of both faults
  is `make netlists layout`, so the patched layout is drawn and extracted.

## Comparator (comparator, the cmp bench)

- **The cmp bench stopped at the trip point** (tt, 4.13 us, "timestep too
  small" in an input HBT, Q1P[127]) with `method=gear reltol=1e-4`. Scratch
  runs of the same deck (schematic, tt): every comparator HBT with
  self-heating off ran through (diagnosis only); trapezoidal integration
  with reltol 1e-4 ran through; gear with the default reltol ran through;
  50 fF more on O3P/O3N ran through (resolve 7.2 ns instead of 6.9). First
  fix: the deck uses trapezoidal integration (`signoff sim ... cmp --corner
  tt`, schematic: resolve_ns 6.91, hyst_mv 0.279, offset_mv 0.0004 with no
  mismatch, idd_ma 0.83).
- **The startup bench stopped at fast_cold** (10.1 us, just after the ramp,
  "timestep too small" in the comparator's Q3N, gear, reltol 1e-4), and
  printed a settle time from the part it had run. Scratch runs of that deck
  (schematic, fast_cold): trapezoidal integration gave settle_us 0.070;
  50 fF ideal capacitors on O3P and O3N with gear gave 0.071. Likely cause:
  the hysteresis snap of
  S3 (5 fF on O3P/O3N) is faster than the solver follows with the HBTs'
  self-heating. Tried: (1) CHP and CHN, 50 fF MIM (cap_cmim) on O3P and
  O3N: the cmp bench ran (resolve_ns 7.24, tt) but startup still stopped
  at fast_cold at 10.1 us; (2) the startup deck integrating trapezoidally:
  fast_cold ran (settle_us 0.070) but slow_cold then stopped at 10.14 us.
  A scratch matrix of the startup deck cut at 10.6 us (schematic, five
  corners, trapezoidal and gear): the comparator as it was stopped at
  slow_cold (trapezoidal) and fast_cold (gear); the MIM pair stopped at
  fast_cold (gear); ideal 50 fF and the hysteresis pair at half width
  ran all ten. Fix: MHP and MHN at w = 20 um (gm x R3 still above 1):
  hysteresis 0.10 mV at the input instead of 0.28, resolve_ns 6.37 (cmp
  deck, trapezoidal, tt, scratch); the startup deck keeps gear and prints
  startup_stop_us instead of figures when a run stops.
- **The startup deck stopped at slow_cold on the schematic cells** (10.20
  us, "timestep too small ... xrx.xcmp.xq3n", gear, reltol 1e-4; `signoff
  sim ... startup --corner slow_cold --schematic` at commit 00bbc4f), while
  the same corner with tia_core and the sections extracted ran (settle_us
  0.128). The same hysteresis snap as above, now at the other end of the
  corners. Fix: the deck integrates trapezoidally with reltol 1e-4, as the
  cmp and cal decks do. All ten runs converge (`signoff sim ... startup
  --corner tt,slow_cold,slow_hot,fast_cold,fast_hot`, on a scratch clone,
  extracted and `--schematic`): settle_us extracted 0.115, 0.127, 0.074,
  0.115, 0.088; schematic 0.113, 0.127, 0.073, 0.115, 0.088 (tt,
  slow_cold, slow_hot, fast_cold, fast_hot), the same as gear gave where
  gear ran.
- **The hysteresis snap (design review DR27): its cause.** S3's latch did
  not switch in an instant. At the balanced operating point (vd = 0) the
  differential half circuit of O3P and O3N holds 113 fF at tt (AC
  admittance driven into both nodes at 10 MHz, scratch deck, schematic):
  5 fF of estimated wire, about 20 fF of S4's gates (93 fF with M4P and M4N
  at a tenth of their width), and the rest the cross pair's own gates, its
  gate-drain overlap (which lies between O3P and O3N and so counts twice),
  MHN's drain junction (2.5 fF), Q3N's collector and R3P. The cross pair's
  gm exceeds the load's conductance by only 66 uS (gm R3 about 1.15), so
  the latch regenerates with a time constant of 113 fF / 66 uS = 1.7 ns
  (1.6 ns from the growth of a 20 ps kick):

  | corner | gm - G | C | tau |
  |---|---|---|---|
  | tt | 66 uS | 113 fF | 1.7 ns |
  | slow_cold | 117 uS | 115 fF | 1.0 ns |
  | slow_hot | 41 uS | 109 fF | 2.6 ns |
  | fast_cold | 60 uS | 116 fF | 1.9 ns |
  | fast_hot | -20 uS | 110 fF | no latch |

  The trouble is the solver's step against that time, not a speed beyond
  the solver. Trapezoidal integration carries a growing mode e^(t/tau)
  over a step h by the factor (1 + h/2tau)/(1 - h/2tau), which turns
  negative once h exceeds 2 tau, so the step puts the latch on the wrong
  side and the run collapses ("timestep too small" at whichever HBT the
  solver names last). Near a trip point the state creeps, so the steps
  reach their maximum just before the flip. Scratch copies of the cmp
  deck (schematic, trapezoidal as the deck, only the maximum step and the
  cell changed) follow that rule, and a faster latch does worse:

  | S3 at tt | tau | 5 ns | 10 ns | 20 ns |
  |---|---|---|---|---|
  | old cell | 1.7 ns | ran | stopped at 502.6 ns (the 1 mV step) | |
  | 50 fF more on O3P and O3N | 2.4 ns | | stopped at the upward trip | |
  | 100 fF more | 3.2 ns | | stopped at the upward trip | |
  | 200 fF more | 4.7 ns | | ran | |
  | 300 fF more | 6.3 ns | | ran | stopped at the upward trip |
  | 500 fF more | 9.3 ns | | ran | ran |
  | 1 pF more | 17 ns | | | ran |
  | MHP and MHN at w = 40 um | 0.8 ns | stopped at the upward trip | | |
  | MHP and MHN at w = 80 um | shorter | stopped at the downward trip | | |
  | no cross pair | none | | ran | |
  | old cell, gear | 1.7 ns | | ran | |

  The rule is not sharp: at 10 ns the old cell ran at slow_cold (tau
  1.0 ns) and at fast_hot (no latch, also at 20 and 40 ns) and stopped at
  fast_cold and slow_hot (KLU). A latch that regenerates in picoseconds
  would need steps of tens of picoseconds at every flip of the cal deck's
  light part. The mend goes the other way, to a regeneration slower than
  half the longest step.
- **The hysteresis snap: the fix.** RGP and RGN (20 kohm, rppd 0.5 by
  38.46 um) feed the cross pair's gates from O3P and O3N. The gate nodes
  (about 30 fF) put a second time constant into the loop, which then grows
  at (gm R3 - 1)/(R3 C_O3 + RG C_G) instead of (gm R3 - 1)/(R3 C_O3). The
  growth of a kick from the balanced point gives tau = 8.3 ns at tt,
  4.8 ns at slow_cold, 12.9 ns at slow_hot and 9.4 ns at fast_cold
  (scratch, schematic). RG carries no DC current, so every DC level, the
  static hysteresis and the offset are those of the old cell: O3P, O3N,
  E3, O2P and O2N agree within 0.1 mV in the cmp deck's operating point at
  fast_hot (2.625 V) and slow_cold (2.375 V), with Q3P's VCE 1.03 V at
  fast_hot and Q3N's VCB -0.072 V at slow_cold. MHP and MHN carry ad, pd,
  as and ps as the PCell draws them (one 0.38 um drain stripe between two
  0.34 um sources), which equal the kit's defaults for ng = 2, so their
  junctions do not change. O3P and O3N carry 8 fF of estimated wire (about
  50 um of Metal2 each, run as a pair) instead of 5 fF, and GP, GN, E3 and
  EH 2 fF each. In the scratch cmp deck the new cell ran at 10 ns steps
  at tt, slow_cold and fast_cold, and at 20 ns at slow_cold, slow_hot
  (KLU), fast_cold and fast_hot, while tt stopped at 20 ns at the upward
  trip. The cmp deck's hysteresis and resolve time grow because the slower
  latch flips later near the trip, and the ramp adds 1 uV for every ns of
  that delay at each trip point. resolve_ns stays under its 15 ns limit.
  `signoff sim signoff/cutoffset_tia.toml cmp --corner C`, schematic, no
  mismatch, old cell (commit ec59c7c) against the new:

  | corner | resolve_ns | hyst_mv | offset_mv | idd_ma | s a run |
  |---|---|---|---|---|---|
  | tt | 6.37 / 7.94 | 0.099 / 0.137 | 0.0006 / 0.0009 | 0.828 / 0.828 | 32 / 32 |
  | slow_cold | 7.31 / 8.68 | 0.132 / 0.164 | 0.0005 / 0.0007 | 0.816 / 0.816 | 29 / 29 |
  | slow_hot | 7.51 / 9.81 | 0.100 / 0.145 | 0.0007 / 0.0012 | 0.818 / 0.818 | 489 / 48 |
  | fast_cold | 5.45 / 6.72 | 0.075 / 0.109 | 0.0006 / 0.0007 | 0.840 / 0.840 | 31 / 30 |
  | fast_hot | 5.77 / 7.83 | 0.026 / 0.054 | 0.0010 / 0.0011 | 0.840 / 0.840 | 32 / 38 |

  With mismatch (`signoff sim ... cmp --corner tt --samples 6 -j 2`) the
  old cell stopped sample 2 at the 1 mV step (502.7 ns, "timestep too
  small") and the new cell ran all six: offset_mv -0.239 to 0.817,
  hyst_mv 0.127 to 0.145, idd_ma 0.816 to 0.839 (old cell -0.250 to 0.802,
  0.089 to 0.109, 0.815 to 0.840 on the five it ran). resolve_ns is
  7.0-10.7 ns on five samples, but 19.5 ns on sample 6 (13.4 ns with the
  old cell), whose 0.82 mV offset leaves the bench's 1 mV step less than
  0.2 mV of overdrive, and near its trip point the slower latch takes
  about 6 ns longer to leave its old state. The cal bench's figures
  (Co-simulated calibration) show no cost of it.
  At fast_hot neither cell has a latch (G exceeds gm by 20 uS at the
  balanced point), so its hyst_mv is decision lag alone. The old cell's
  489 s at slow_hot were 431 s of matrix factoring in the default sparse
  solver (KLU took 19 s for the same run at 5 ns steps, scratch).
- **The hbm deck's stops on the schematic are Q1's heating, not the
  comparator.** The +1 kV run stops at slow_cold and slow_hot with either
  comparator, each time when Q1's temperature rise reaches about 532 K,
  where ngspice's temperature limiting receives a NaN from the kit's VBIC
  card (the log reads "the temperature limiting function received NaN",
  and the HBT named after "trouble with" is only the last one the solver
  tried). With the
  comparator taken out of rx_top the same run at slow_hot stops at
  17.86 ns with Q1 at 532 K, now naming the post-amp's QCN; with Q1's
  self-heating off (diagnosis only) the whole deck runs through there
  (vin_peak_v 2.471, scratch copies of the run). The extracted tia_core
  lets Q1 heat to 417-461 K, which is why the extracted runs complete.
  `signoff sim signoff/cutoffset_tia.toml hbm --corner C --schematic`,
  old cell / new cell:

  | corner | vin_peak_v | ib_q1_peak_ma | q1_dtemp_peak | s a run |
  |---|---|---|---|---|
  | tt | 2.359 / 2.359 | 127.84 / 127.84 | 505.7 / 505.7 | 43 / 39 |
  | slow_cold | stopped at 20.70 / 20.65 ns (+1 kV) | 127.96 / 127.96 | 531.8 / 531.5 at the stop | 21 / 21 |
  | slow_hot | stopped at 17.93 / 17.91 ns (+1 kV) | 129.66 / 129.66 | 532.9 / 532.6 at the stop | 20 / 23 |
  | fast_cold | 2.125 / 2.125 | 128.12 / 128.12 | 457.9 / 457.9 | 47 / 38 |
  | fast_hot | 2.241 / 2.241 | 132.49 / 132.49 | 498.2 / 498.2 | 44 / 40 |

  With tia_core and the sections extracted (`signoff sim ... hbm --corner
  C`) both cells give tt 2.162 V, 114.69 mA, 416.9 K (68 s and 66 s) and
  slow_hot 2.399 V, 114.67 mA, 461.1 K (68 s and 73 s).
- **The startup deck runs through with the new cell**, with the same
  settling. `signoff sim signoff/cutoffset_tia.toml startup --corner C`,
  settle_us, old cell / new cell:

  | corner | schematic | s a run | extracted | s a run |
  |---|---|---|---|---|
  | tt | 0.2114 / 0.2114 | 45 / 48 | 0.2117 / 0.2113 | 79 / 87 |
  | slow_cold | 0.2576 / 0.2576 | 46 / 44 | 0.2576 / 0.2576 | 77 / 78 |
  | slow_hot | 0.2236 / 0.2236 | 47 / 45 | 0.2239 / 0.2236 | 84 / 74 |
  | fast_cold | 0.1761 / 0.1773 | 51 / 46 | 0.1772 / 0.1772 | 86 / 92 |
  | fast_hot | 0.1593 / 0.1593 | 47 / 44 | 0.1593 / 0.1593 | 84 / 89 |

  The same deck at 10 ns steps instead of 2 ns (the earlier comparator
  stopped fast_cold there, CI time with the 25 Gb/s mode) ran at all ten,
  with settle_us 0.2052, 0.2553, 0.2190, 0.1748 and 0.1546 on the schematic
  and 0.2051, 0.2582, 0.2218, 0.1743 and 0.1502 extracted (tt, slow_cold,
  slow_hot, fast_cold, fast_hot), at most 0.0091 us from the 2 ns runs, in
  12-13 s and 22-24 s a run. The deck now steps at most 10 ns. With gear
  (2 ns), which stopped slow_cold before, slow_cold and fast_cold ran on
  the schematic (settle_us 0.2565 and 0.1763).

  The ac deck finds its operating point at all five corners with the new
  cell (`signoff sim signoff/cutoffset_tia.toml ac --corner C`, extracted:
  zt_dbohm 72.35, 73.26, 71.22, 72.76 and 70.39 at tt, slow_cold,
  slow_hot, fast_cold and fast_hot). The eye deck at tt (`signoff sim ...
  eye --corner tt`, extracted) gives eye_mv 197.38 with the old cell and
  197.31 with the new, vce_max_v 1.3252 with both, in 393 s and 389 s.

## PRBS7 and eye measurement (scripts/)

- **Phase printed as 262.99999 ps.** Cause: latency x 1e12 in floating
  point. Fix: the phase is rounded to the 1 ps grid.
- **A swapped-polarity test gave 179 wrong bits, not 254.** Cause: on an
  inverted signal the best phase falls near a crossing. Fix: the test uses a
  flat-top stimulus, whose best phase is the bit's flat top, plus a separate
  test that the eye stays negative.

## ESD network (esd_sec1, esd_sec2, rail_clamp) and the hbm bench

Scratch runs on the schematics; hbm at tt on the whole receiver.

- **Gate-off MOS sections weak under HBM.** Cause: the kit's MOS model puts
  about 400 ohm per 10 um of width in series with each drain junction, with
  no instance parameter to reach it. Tried: pairs of ng=2 copies at minimum
  L (sec1 72.8 fF, sec2 60.8 fF at 0.9 V, tt). Figure: at -1 kV TIA_IN
  follows N2 to about -9 V (8.5-9.4 V over the corners). A scratch copy of
  the model without those resistances gave +1.54 V / -0.99 V, so the cells
  are not the limit; with the kit's model 2.5 V needs about 420 fF per
  section, against the 50-80 fF budget of the bandwidth row. Stretch row
  hbm stays pending.
- **+1 kV zap: Q1 (and the comparator's Q3N) self-heating runs away and the
  solver stops at about 6.2 ns.** Cause: N2 near 6 V drives about 0.2 A
  through R_IN into Q1's base. R_IN at 20 ohm did not stop it. The deck
  withholds vin_peak_v when a run stops early.
- **Clamp at 6.0 mm gave VDD 1.54 V at 0.67 A (tt).** Fix: 6.6 mm gives
  1.49 V at tt; still 1.57 V (slow_cold) and 1.65 V (slow_hot), which would
  need about 9 mm (8.6 mm gave 1.515 V).
- **VDD reached 2.0 V in the first ns of a 0.67 A edge.** Cause: a 200 um
  inverter PMOS is too weak while VDD is still low. Fix: 600 um, 1.72 V.
- **sec1 80.4 fF at slow_hot with 6 PMOS pairs.** Fix: 5 pairs, 76 fF.
- **+1 kV zap over the corners (`signoff sim ... hbm`, schematic, cells as
  they stand, R_IN 10u/0.5u).** The +1 kV run stops at every corner with
  Q1's thermal node 523-531 K above ambient; the solver names the
  comparator's Q3N, but with Q1's self-heating off (diagnosis only) both
  runs complete. A run can also complete while Q1 heats by hundreds of
  kelvin, so the deck now prints q1_dtemp_peak as well.

  | corner | +1 kV stops at | ib_q1_peak_ma | q1_dtemp_peak | vin_peak_neg_v | vdd_peak_v |
  |---|---|---|---|---|---|
  | tt | 6.16 ns | 215 | 523 | 8.78 | 1.26 |
  | slow_cold | 5.77 ns | 215 | 524 | 9.14 | 1.37 |
  | slow_hot | 5.69 ns | 214 | 531 | 9.23 | 1.31 |
  | fast_cold | 6.65 ns | 223 | 529 | 8.32 | 1.18 |
  | fast_hot | 6.38 ns | 223 | 527 | 8.53 | 1.12 |

- **A larger R_IN trades Q1's base current against the bandwidth row.**
  Cause: R_IN adds to the TIA's input resistance, R_IN + RF/(A+1), which
  terminates the input line. Scratch, schematic, tt, sections as they
  stand; hbm +1 kV run alone, ac and noise decks (R_IN with rppd's contact
  resistance, 35 ohm um at each end):

  | R_IN (w/l) | +1 kV run | Ib peak | Q1 rise | bw_ghz | irn_ua |
  |---|---|---|---|---|---|
  | 20 ohm (10u/0.5u) | stops 6.2 ns | 216 mA | 530 K | 11.39 | 0.408 |
  | 40 ohm (10u/1.27u) | stops 9.2 ns | 173 mA | 524 K | 9.80 | 0.449 |
  | 59 ohm (10u/2.0u) | stops 15.6 ns | 141 mA | 530 K | | |
  | 75 ohm (10u/2.6u) | | | | 5.02 | 0.517 |
  | 80 ohm (10u/2.8u) | completes | 114 mA | 415 K | | |
  | 101 ohm (10u/3.6u) | | | | 3.46 | 0.566 |
  | 126 ohm (2u/0.7u) | completes | 78 mA | 228 K | 2.77 | 0.607 |
  | 330 ohm (1u/1u) | completes | 32 mA | 71 K | 1.17 | 0.933 |

  30 mA needs about 330 ohm (N2 then peaks at 12.0 V), where the bandwidth
  is 1.2 GHz. The ac and noise operating points failed in scratch with R_IN
  at 59 ohm and above ("timestep too small" in the bias tree's QB2); the
  figures at 75-126 ohm come from runs started from nodesets taken from the
  tt operating point of the cells as they stand. R_IN stays 10u/0.5u.
- **Sections rebalanced toward the PMOS diode, with narrower drains.**
  Cause of N2 at 6-12 V: the kit's hv MOS model cards set the drain
  junction's series resistance to 5000 l/w ohm (about 200 ohm a 10 um
  pair at l = 0.4 um), so a section's current per fF is fixed by the kit
  and by the drain's capacitance per um alone. Narrowing the drain stripe
  from 0.8 um to the kit's 0.38 um inner diffusion (ad 1.9p, pd 10.76u)
  takes a pair from 6.0 to 4.5 fF (NMOS) and from 4.2 to 3.0 fF (PMOS) at
  0.9 V (scratch, tt). Tried (scratch, schematic):
  - sec2 with 4 NMOS and 12 PMOS pairs (wide drains), R_IN 80 ohm, tt: N2
    9.1 V, Ib 91 mA, Q1 +284 K; -1 kV 9.10 V on TIA_IN.
  - both sections 8 NMOS and 12 PMOS narrow pairs, 77.9 fF each at
    slow_hot (74.4 at fast_cold). R_IN 20 ohm, tt: the +1 kV run stops at
    10.7 ns (163 mA, N2 6.1 V); -1 kV 8.15 V; bw 11.71 GHz, irn 0.418 uA.
    R_IN 40 ohm: the +1 kV run completes at all five corners with 118-123 mA
    and Q1 at +404 to +515 K, which the silicon would not survive (-1 kV:
    7.58-8.46 V on TIA_IN, Ib under 0.7 mA); bw 9.93
    GHz (tt), 6.55 (slow_cold), 6.26 (slow_hot), so the 7 GHz stretch is
    lost; irn 0.463 (tt), 0.470 (slow_cold), 0.547 uA (slow_hot); the
    fast_hot operating point failed in scratch. R_IN 80 ohm, tt: N2 7.5 V,
    73 mA, +203 K; -1 kV 7.77 V.

  Result: within 50-80 fF a section and the bandwidth row, Q1's base
  current stays above about 70 mA. 30 mA through 40 ohm would need N2 at
  about 2.5 V while 0.67 A flows; N2 cannot fall below VDD (1.1-1.5 V) plus
  a diode drop, which leaves under 1 ohm for the whole network: about
  2 mm of PMOS junction with this model (about 2200 ohm um, from the
  80 ohm run), some 650 fF even with narrow drains.
  Cells unchanged; the hbm row stays pending and the +1 kV run stops.

- **The line sized as one ladder: three attempts at the hbm stretch row
  (DR12, DR15).** The pad node (135 fF), L1, esd_sec1, L2, esd_sec2 and the
  TIA's input resistance form one singly terminated low-pass ladder driven
  by the photodiode current. The ac deck now prints rin_ohm (the
  admittance at N2 from L2's current): 70.5 ohm at tt with the first cut,
  and 63.3 (tt), 77.7 (slow_hot) ohm once the R_LS doublet was moved (next
  item); the ladder was sized against those, not the 61-107 ohm of the
  first estimate. Each section is NMOS and PMOS finger pairs (w = 10 um,
  minimum L) round a 0.38 um drain stripe: 4.5 fF an NMOS pair and 3.0 fF
  a PMOS pair at 0.9 V (cap bench, schematic, tt: 247.7 fF for 35 + 30
  pairs, 315.4 fF for 50 + 30). As a ladder the shunt elements grow toward
  the TIA: a larger esd_sec1 than esd_sec2 (450/225 fF, L 2.0/2.5 nH) gave
  5.36 GHz and 1.9 dB of peaking at slow_hot where equal sections
  (375/375 fF) gave 6.97 GHz and none. R_IN stayed 20 ohm (10u/0.5u) in all
  three. Runs: copies of the signoff ac, noise and hbm decks on the
  schematic netlists (`ngspice -b`, one thread), with C_LS at 33 pF; their
  operating point started from the former nodeset of Q1's thermal node
  (230 s a run from noopiter, 20 s from the nodeset, same figures at tt).
  hbm: +1 kV and -1 kV runs of the hbm deck; Ib and rise are Q1's.

  | attempt | sec1 fF (N+P pairs) | sec2 fF (N+P pairs) | L1, L2 nH | R_IN | vin_peak_v +1 kV / -1 kV | Q1 Ib, rise +1 kV | Q1 Ib, rise -1 kV | bw tt / slow_hot GHz | irn tt / slow_hot uA |
  |---|---|---|---|---|---|---|---|---|---|
  | 1 | 375 (50+50) | 375 (50+50) | 2.0, 2.5 | 20 | tt 1.62 / 1.75; slow_hot 1.75 / 1.90 | tt 69 mA, 190 K; slow_hot 70 mA, 207 K | 0.3 mA, 0 K | 7.16 / 6.97 | 0.686 / 0.820 |
  | 2 | 263 (35+35) | 300 (40+40) | 1.5, 2.0 | 20 | slow_hot 1.94 / 2.47 | slow_hot 85 mA, 279 K | 0.4 mA, 0 K | 8.86 / 8.65 | 0.638 / 0.766 |
  | 3 | 248 (35+30) | 315 (50+30) | 1.5, 2.0 | 20 | slow_hot 2.10 / 2.26 | slow_hot 96 mA, 339 K | 0.4 mA, 0 K | 8.93 / 8.70 | 0.636 / 0.764 |

  Trade: attempt 1 has the lowest TIA_IN peak and Q1 current but loses
  the 7 GHz stretch row at slow_hot (6.97 GHz on the schematic) and leaves
  0.08 uA of noise margin at slow_hot. Attempt 2 meets both stretch rows
  on the schematic at slow_hot, but -1 kV (the NMOS side: TIA_IN follows N2
  there) is only 0.03 V under 2.5 V. Attempt 3 takes 5 PMOS pairs from
  esd_sec1 and 10 from esd_sec2 and gives esd_sec2 10 more NMOS pairs, at
  the same total (563 fF): -1 kV 2.26 V, bw and noise as attempt 2. Attempt 3 is kept:
  both stretch rows met at slow_hot on the schematic, every binding row
  with margin there. Left open: at +1 kV Q1's base still carries about
  96 mA and heats by about 340 K, which no row judges and which the
  silicon would hardly survive; a larger R_IN lowers it at the cost of
  bandwidth and noise (the R_IN table above). The noise row is now the
  line's limit: the TIA's input voltage noise drives the line's
  impedance, 0.47 uA at slow_hot with the first cut's sections and C_LS
  at 33 pF, 0.76 uA with attempt 3.
- **Zt doublet (DR13): the cause was R_LS with C_LS, not R_M with C_M.**
  Scratch ac runs, schematic, tt, first-cut line: Zt at TIA_OUT fell
  61.54 -> 60.39 dBohm from 100 MHz to 1 GHz, while SIG-REF over TIA_OUT
  (the R_M, C_M divider against the post-amp's input) moved only -0.39 ->
  -0.31 dB there; its own doublet sits near 10-20 MHz (-2.4 dB at 10 MHz).
  R_LS (155 ohm) bypassed by C_LS (5.4 pF) puts a pole at 190 MHz and a
  zero at 220 MHz in TIA_OUT = -(RF + Z_LS) I. Tried: C_M at 150 fF (the
  divider then loses 3.2 dB at low and 4.4 dB at high frequency, zt1g 66.2
  dBohm: refused); matching R_M C_M to the post-amp input (about 8.7 kohm
  and 100 fF) would flatten that divider at -3.2 dB of Zt. Fix: C_LS 33 pF
  (4 cmim of 74 um, the kit's largest MIM device), so that the doublet
  sits at 36-41 MHz, below PRBS7's lowest line (79 MHz). zt_dbohm drops by
  1.3 dB (R_LS no longer adds at 100 MHz); Zt above 100 MHz is unchanged.

  | ac deck, schematic | zt100 | zt1g | peaking_db | gd_spread_ps |
  |---|---|---|---|---|
  | tt, first cut | 71.43 | 70.32 | 0.38 | 25.3 |
  | slow_hot, first cut | 70.07 | 69.11 | 0 | 11.9 |
  | tt, C_LS 33 pF, first-cut line | 70.12 | 70.02 | 1.65 | 23.2 |
  | tt, C_LS 33 pF, attempt 3 line | 70.11 | 69.95 | 1.18 | 40.9 |
  | slow_hot, C_LS 33 pF, first-cut line | 68.86 | 68.86 | 0.26 | 10.1 |
  | slow_hot, C_LS 33 pF, attempt 3 line | 68.86 | 68.64 | 0 | 52.2 |

  What remains above 1 GHz is the line's and the loop's: peaking near
  7 GHz at tt, and a group delay that spreads as the 1-8 GHz window
  reaches the line's cut-off.
- **Attempt 3 frozen and checked.** Schematics, layout scripts (35/30 and
  50/30 pairs, 0.38 um drains), L1 1.5 nH and L2 2.0 nH in rx_top, R_IN
  10u/0.5u, C_LS 4 x 74 um. `signoff run signoff/esd_sec1.toml`,
  `esd_sec2.toml`, `tia_core.toml`: SIGNOFF PASS each (DRC 0, LVS match);
  extracted capacitance 270.4-282.5 fF (esd_sec1) and 348.5-362.7 fF
  (esd_sec2) over the corners, inside the windows moved with the sections;
  the core's zt 59.6-61.0 dBohm. One 150 um MIM for C_LS failed DRC
  (MIM.g, at most 5625 um2 a device): four devices of 74 um.
  hbm, `signoff sim signoff/cutoffset_tia.toml hbm --corner C --schematic`,
  one corner at a time (vin_peak_v at most 2.5 V: met at every corner):

  | corner | vin_peak_v | +1 kV V | -1 kV V | vdd_peak_v | Q1 Ib +1 kV | Q1 rise +1 kV | Q1 Ib -1 kV |
  |---|---|---|---|---|---|---|---|
  | tt | 2.075 | 1.908 | 2.075 | 1.37 | 95.1 mA | 306 K | 0.32 mA |
  | slow_cold | 2.170 | 2.028 | 2.170 | 1.45 | 94.2 mA | 322 K | 0.39 mA |
  | slow_hot | 2.256 | 2.101 | 2.256 | 1.51 | 96.3 mA | 341 K | 0.36 mA |
  | fast_cold | 1.931 | 1.757 | 1.931 | 1.26 | 94.9 mA | 282 K | 0.26 mA |
  | fast_hot | 2.038 | 1.832 | 2.038 | 1.32 | 99.0 mA | 306 K | 0.24 mA |

  Q1's rise at -1 kV is under 0.1 mK at every corner. With the extracted
  cells at tt (`signoff sim ... hbm --corner tt`): 1.84 V (1.79 / 1.84),
  85 mA, 258 K; other corners not run extracted.
  Scratch copies of the ac and noise decks on the schematic, the other
  corners: slow_cold 70.65 dBohm, 8.65 GHz, 0.659 uA; fast_cold 70.57,
  9.16, 0.558 (peaking 2.7 dB); fast_hot 68.90, 9.21, 0.649. The eye was
  not run on the schematic at those corners.
  Extracted (esd_sec1, esd_sec2, tia_core from the layout; scratch copies
  of the signoff decks with signoff's extracted netlists, the operating
  point from Q1's thermal nodeset, C_LS drawn there as one 150 um MIM of
  the same capacitance): tt zt 70.15 dBohm, bw 9.48 GHz, rin 63.0 ohm,
  zt1g 70.00, peaking 0.97 dB, gd spread 32.5 ps, irn 0.673 uA, eye
  142.3 mV, 0 bit errors; slow_hot zt 68.89 dBohm, bw 9.11 GHz, rin 77.2
  ohm, zt1g 68.69, peaking 0.43 dB, gd spread 70.2 ps, irn 0.809 uA, eye
  127.6 mV, 0 bit errors.

## Layout (esd_sec1, esd_sec2, tia_core; layout/*.py)

Drawn with the kit's PCells by `make layout`; checked with `signoff run
signoff/esd_sec1.toml` (and esd_sec2, tia_core): zero DRC errors in the
kit's deck and an LVS match for all three. Figures below are from those
runs and from `signoff sim`, on the extracted layout unless marked
schematic.

- **Guard rings drawn beside the arrays, not round them (first DRC run of
  esd_sec1: 20 rule groups).** Cause: the array routine returned its box as
  (x1, x2, y1, y2) and the ring routine read (x1, y1, x2, y2). Fix: one box
  order; the rings' four tap PCells overlap at the corners, with lengths
  of 0.32 + 0.34 n um so that their contacts coincide there.
- **Min. area of Metal2-Metal4 (M2.d, M3.d, M4.d) under the stacks to
  TopMetal1, and Via2 off the 5 nm grid.** Cause: one via a level gave
  pads under 0.144 um2; stacks centred in boxes with half-grid centres
  (the npn13G2's emitter strap). Fix: 2 x 2 vias below TopVia1, every
  metal of a stack drawn over its box, placements snapped to 5 nm.
- **NBL.b (nBuLay notch) at MB's ntap bus.** Cause: the N-well drawn over
  MB and its tap stopped 0.07 um short of the PCell's own well, and the
  deck grows an nBuLay from the well (shrunk 1.495, grown 0.495 um), which
  then had a notch against the ntap1's drawn nBuLay. Fix: well and thick
  oxide take the PCell's extent.
- **M1.b and M2.b notches.** Cause: the ptap bus metal 0.07 um narrower
  than the ptap1's own; C_F's TopMetal1 stack pad hanging below the TAP
  trunk between MT's drain straps. Fix: the bus metal matches the tap's;
  the stack moved beside C_F onto its own Metal2 column.
- **TM1.a at C_F.** Cause: the TopMetal1 arm from C_F's upper plate met the
  plate below its top edge, a neck under 1.64 um. Fix: the arm spans the
  plate's top 1.64 um.
- **The rf_w_l_swapped fault's layout shorted OUT to FB.** Cause: R_LS was
  placed at RF's height, so with RF 1 um long its FB stack landed on Q2's
  emitter strap (found with the patched copy's `signoff run ... --only
  drc,lvs`). Fix: R_LS sits on the TAP trunk, C_F at a fixed place, RF and
  R_IN to its left; both circuit faults' layouts are DRC-clean and match
  their patched schematics.
- **Wiring against the old estimates.** The sections' IO carries 23 fF of
  wiring in esd_sec1 (Magic: 7.5 fF to VDD, 15.1 fF to VSS) and 19 fF in
  esd_sec2, against the 4 fF once estimated; the drain metal (0.8 um stripes, Metal2 straps, a
  3 um Metal2/Metal3 bus) is kept for the HBM current. Section capacitance
  at 0.9 V (cap bench, five corners): esd_sec1 74.9-80.8 fF (77.6 at tt),
  esd_sec2 61.5-66.5 fF (63.8 at tt); the schematics without wire loads
  give 66.5-71.7 and 54.9-59.2 fF. The extracted figure is less than
  schematic plus wiring; not resolved here: the extracted devices carry
  pre_layout = 0, which shortens the kit model's gate overlap (lov), a
  likely part of it.
  esd_sec1 at slow_hot is 0.8 fF over the 80 fF figure in its schematic's
  budget text. tia_core (Magic, total to all nets): TIA_IN 6.1 fF
  (estimate 8), X 6.2 fF (10), C1 38.6 fF (5: MB's drain straps beside its
  source straps and gates), TAP 84 fF (5: MT's 20 drain straps; TAP also
  carries CLS, 5.4 pF).
- **Core's transimpedance (zt bench: 50 ohm AC-coupled source, bias_tree,
  OUT loaded by ref_lpf and the post-amp).** 61.0-62.4 dBohm over the five
  corners, schematic and extracted within 0.02 dB.
- **Receiver at tt with the three cells extracted** (`signoff sim
  signoff/cutoffset_tia.toml ac|noise --corner tt`; the other cells
  schematic): zt 71.44 dBohm, bw 11.59 GHz, irn 0.410 uA. All schematic,
  without the removed wire estimates: 71.43 dBohm, 11.61 GHz, 0.400 uA.
  Other corners not run here.
- **Q1's thermal nodeset in the tia_core bench.** With the extracted core,
  signoff writes `.nodeset v(xtia.xq1.t)` as `v(xtia.xq1_t)`, which
  ngspice ignores (a warning); the operating point converged at all five
  corners without it. In the receiver's decks the name
  `xrx.xtia.xq1.t` was kept.

- **`make -j layout` failed in a clean clone** (the first `.ci/run` of
  this stage: tia_core.gds, "FileNotFoundError: /tmp/via_stack_code_pre.py"
  in the kit's PCell library). Cause: the library writes a preprocessed
  module under a fixed name in the temporary folder and removes it after
  loading; three KLayout runs in parallel raced on it. Fix: each run gets a
  TMPDIR of its own under build/tmp (six clean clones, `make -j8 layout`,
  six of six built).
- **`make eye` and `make signoff` did not draw the GDS** that the
  receiver's configuration names for the drawn cells (found by reading the
  Makefile at commit f057655; `.ci/run` names `layout` itself and was not
  affected). Fix: both targets depend on `layout`; `make eye` from a fresh
  clone with an empty HOME then draws the three cells and runs the eye at
  tt (figures under CI time, The main job alone).
- **The configurations simulate merged netlists** since DR35: Magic's
  fingers of each MOSFET as one instance, with the same figures (Merged
  extracted netlists).

- **R_MBD and C_MBD's first drawing failed DRC** (`signoff run
  signoff/tia_core.toml`): pSD.b at R_MBD's lower end, whose pSD came
  within 0.31 um of Q1C's, and TM1.a on a 1 um TopMetal1 strap into
  C_MBD's plate. Fix: R_MBD 0.45 um higher, the strap 1.64 um wide; DRC 0,
  LVS match.

- **Mn.f (0.6 um beside a line wider than 10 um over a run of more than
  10 um) between CC2's and CLS's lower plates.** Cause: CLS was placed
  from Q2's extent, which left the two Metal5 plates (31.2 and 75.2 um
  wide, side by side over 30 um) 0.4 um apart. The kit's KLayout deck,
  which `signoff run` applies, reported no error there in its maximal
  rule set, deep or flat: its Mn.e and Mn.f are a two-layer `sep` of the
  metal against its own wide part, and KLayout's default shielding hides
  a space whose both sides are wide lines (two such boxes 0.4 um apart:
  0 errors, and 2 with `transparent`; Mn.e likewise: two 1 um lines
  0.22 um apart over 3 um, against its 0.24 um, gave 0 errors in the
  maximal deck). Fix: layout/tia_core.py places
  CLS 0.6 um clear of CC2's plate, as C_MBD already is; DRC 0 and LVS
  match (`signoff run signoff/tia_core.toml`), 22,859 um2. Since the deck
  does not judge a space between two wide lines, the layout script has
  to keep it.
- **The receiver decks' operating point at tt after that move.** Magic
  numbers the moved tia_core's devices in another order, with the same
  devices and each wiring capacitance within 1.2 fF of before (VSS to TAP
  1.18 fF less, FB to C2 0.46 fF less). Under pivrel 1e-2 the ac25,
  noise, noise25, loop and model receiver decks then lost the operating
  point at tt (gmin stepping still running after 4 to 24 minutes, when
  the runs were stopped; ac25, noise and noise25 converged at the other
  four corners). Scratch copies at tt: ac25 converged with the
  earlier netlist, and with the new one under 2e-2, 5e-3 or KLU (72.36
  dBohm each); the ctle fault's ac25 deck under 5e-3, 1e-2 or KLU, and
  not under 2e-2 (both gmin steppings failed; stopped after 6 minutes);
  noise, noise25, loop and the model's receiver deck under 5e-3 without a
  failed gmin step, and under 2e-2 too, noise, loop and the model's deck
  after a failed dynamic gmin stepping. The loop deck at the five corners
  and the six crossings (scratch copies): 2e-2 and KLU reached all
  eleven; 5e-3 lost fast_rcwcs_cold and fast_rcwcs_hot, 3e-3
  fast_rcwcs_cold, 1e-2 tt and fast_rcwcs_hot (the operating point
  failed, or gmin stepping was still running after 11 minutes, when the
  run was stopped). Fix: ac25, noise, noise25
  and the model's receiver deck (and the ctle bench) take pivrel 5e-3
  with noopiter, the loop deck the ac deck's 2e-2; under 2e-2 the ac deck
  and its three faulted receivers reached every corner. The ctle bench
  under 5e-3 reached every corner too (`signoff sim`, flatness with RATE
  low 0.44-0.62 dB, as before).
- **CI time with the reordered netlist.** The clean-clone `.ci/run` of
  9e8438e took 9,060 core-seconds ("CI took 1344 s"), against 7,670 at
  1e8645d: cal 4,161 against 3,213, eye 1,106 against 922, eye25 870
  against 782, model 499 against 407, and the stock flow of cal_fsm,
  which shares nothing with the receiver, 123 against 56-71 in earlier
  runs. The eye25 deck at tt from that run's folder, two copies side by
  side with nothing else running: 139 s with the present tia_core netlist,
  151 s with the earlier one (118 s for the earlier one at 1e8645d). So
  the machine was slower that day, and the new device order does not
  slow that deck. The decks whose solver setting changed took ac25 125,
  noise 106, noise25 108, loop 234 and model 499 core-seconds in that
  run; they were not timed against their earlier settings.
  The clean-clone run of c362304, an hour later, with only comments
  changed and every figure the same, took 11,037 core-seconds ("CI took
  1639 s"): over the 10,000 allowed (pending ci-time). Every bench rose
  by about the same share (cal 5,093, eye 1,281, eye25 1,089, flow 128).
  After it, the same eye25 deck at tt alone on the machine took 233 s,
  against 139 s before. The run of 66bf546 (documents changed, every
  figure the same) took 11,097 ("CI took 1665 s"). Not tried: any cut in
  what CI runs.

## Mismatch and offset (the cal bench, offset_dac, lvl_shift, postamp, comparator)

offset_dac, lvl_shift, postamp and the comparator are schematics. Runs
of the whole receiver through signoff/cutoffset_tia.toml take tia_core
and the two ESD sections from their extracted layouts, as that
configuration names them; scratch copies keep what their run had. Mismatch
from the kit's mismatch libraries with signoff's fixed seeds.

- **A code edge kicked VBN and the output took about 100 ns to settle.**
  Seen in the first cal deck (20 ns a code): at tt, code 000000 read
  -76.0 mV and 111111 +49.8 mV around an offset of +16.0 mV, where the
  operating point said about -48 and +78. Cause: the level shifter's latch
  pulls down fast and up slowly (1/1 um PMOS into the 64 um switch gate of
  bit 5), so for 2-5 ns both switches of a bit were off; the bit's sinks
  lost their drain (S5 from 1.30 V to 0.03 V) and pulled the shared VBN
  from 0.93 to 0.88 V through their gate-drain capacitance. VBN also sets
  the TIA's level-shift sink MT: TIA_OUT moved, SIG followed at once, REF
  only through the 2.3 MHz low-pass, and the post-amplifier amplified the
  difference for about 100 ns. The calibration's search gives each bit
  20 ns (two settle cycles), so it would have read that error. Fix: an hv
  inverter pair (8/0.45 and 4/0.45) on each side of lvl_shift drives the
  switch gates, Y from the fast-falling side, YB from the other, so the
  steering pair makes before it breaks. Then (same sample, scratch copy of
  the cal deck, tt) the output settles within 3 ns of an edge; the overlap
  still lifts VBN by 2 mV, which leaves a tail of under 1 mV that decays
  with the reference low-pass, so the deck reads each code over its last
  5 ns and the dark reference before any edge.
- **The light case's own operating point failed on every sample at tt.**
  The first cal deck took the 25 uA case as a second operating point
  (alterparam and reset, then `alter` of the source without a reset): on
  samples 1, 3 and 6 at tt the dark point converged and the 25 uA point
  failed gmin, source stepping and transient op ("trouble with
  xrx.xbias.xqb2", 137 s a failure in a scratch copy). The deck now reaches
  25 uA inside the one transient (at 70 ns, read at 550-600 ns): the
  reference low-pass settles with a 52 ns constant at tt (waveform of the
  deck), within 0.01 mV by 500 ns. One run takes about 20-25 s at tt when
  its operating point converges (scratch copies, one thread). The deck also
  has no `op` of its own before the transient, whose own operating point
  repeated the solve.
- **Runs that lose the operating point.** In the pass with the solver's
  operating point (the table further below) 3 of 6 samples at tt, 2 at
  slow_cold, none at slow_hot and 4 at fast_cold gave no figure: gmin
  stepping, source stepping and transient op failed with "trouble with
  xrx.xbias.xqb2"; one fast_hot sample was still in gmin stepping after
  10 minutes and was stopped. The starting guesses (Operating point)
  still lost 3 of 6 at tt. Fix: the cal deck powers the receiver up
  itself (supplies, the bench reference and the photodiode's cathode
  ramped from 0 in 2 us, uic) and starts the code sequence at T0 = 5 us,
  after the rail clamp's trigger has let go; the deck then integrates
  trapezoidally with reltol 1e-4 (as the cmp deck): with gear, and with
  trapezoidal at the default reltol, one sample each (tt sample 2, then
  slow_hot sample 4) stopped at T0 + 43-44 ns, where code 111111 pushes
  the output across zero and the comparator's hysteresis snaps
  ("timestep too small ... xrx.xcmp.xq3n"). Then all 30 samples and the
  five nominal runs converged, 60-80 s a run on one thread
  (`signoff sim signoff/cutoffset_tia.toml cal --corner C -j 6`, tia_core
  and the sections extracted, the rest schematic):

  | corner | offset_pre_mv | dac_low_mv | dac_high_mv | dac_spare_mv (least) | offset_shift_mv | wall time, 7 runs |
  |---|---|---|---|---|---|---|
  | tt | -0.41 to 12.67 | -67.63 to -53.88 | 64.76 to 77.62 | 51.80 | -0.29 to -0.14 | 109 s |
  | slow_cold | -0.07 to 10.90 | -68.64 to -56.97 | 66.41 to 77.32 | 54.85 | -0.34 to -0.21 | 85 s |
  | slow_hot | 0.31 to 8.95 | -69.09 to -59.91 | 67.74 to 76.32 | 57.76 | -0.26 to -0.13 | 75 s |
  | fast_cold | -0.97 to 15.52 | -66.07 to -48.81 | 62.03 to 78.13 | 46.80 | -0.28 to -0.10 | 89 s |
  | fast_hot | -0.69 to 14.19 | -66.27 to -50.80 | 62.94 to 77.39 | 48.77 | -0.25 to -0.07 | 93 s |

  Ranges over the six samples of each corner. Every sample's untrimmed
  offset lies inside the DAC's range with at least 46.8 mV to spare
  beyond one step (DR5), and a trim made dark moves by at most 0.34 mV in
  25 uA of light (DR17).
- **A trim made dark moved in light (design review DR17).** With the rppd
  tail R_T (20/1.8 um, 27 ohm), 25 uA DC lowered TIA_OUT by 29.5 mV and the
  tail node by 24 mV (0.300 to 0.276 V, tt, one sample), and raised the
  output common mode by 22 mV (fast_hot, sample 4): the tail current fell
  by about 8%. The mid-code offset moved by about 6% of itself, toward
  zero (`signoff sim ... cal --samples 6`, rppd tail, lvl_shift fixed):

  | corner | sample | offset_pre_mv | offset_shift_mv |
  |---|---|---|---|
  | tt | 1, 3, 5, 6 | 1.97, -5.22, -1.31, 5.13 | -0.06, 0.38, 0.12, -0.24 |
  | fast_hot | 1-6 | 1.99, -8.74, -6.21, -13.38, -1.77, 5.70 | -0.06, 0.55, 0.42, 0.79, 0.13, -0.26 |

  No sample of these moved by more than 1 mV, but at 6% the 3-sigma
  offset (about 20 mV plus the mean, fast_hot) moves by about 1.4 mV, past
  the 1 mV that the residual budget can spare. Fix: the tail is MT, an hv
  NMOS 2500/1 um at VBN (125 times the 20/1 um reference diode, 11 mA).
  A scratch sweep of that device alone (VGS from the 100 uA diode) gave
  95% of its 0.5 V current at 0.28 V and 190-220 ohm there at tt,
  slow_cold and fast_hot: 1.3% for the 24 mV. The cal bench's shift then
  stays within -0.29 to +0.09 mV on every sample at every corner (both
  passes, table below), and the output common mode moves 4.6 mV instead of 22. Same
  receiver, rppd tail against MT (scratch ac decks, schematic): zt 70.15
  against 70.62 dBohm at tt and 68.94 against 68.97 at fast_hot; bw 9.48
  against 9.52 GHz (tt), 9.98 against 10.04 GHz (fast_hot).
- **Sample identity.** A mismatch sample is a sequence of draws over the
  netlist, so a sample's offset can change when devices elsewhere change:
  sample 1 at tt read +16.0 mV with the first lvl_shift (and the other cells
  as they were then) and +2.0 mV after; a scratch copy with the cells in
  alphabetical order gave fast_hot sample 4 +5.2 mV instead of -12.6 mV.
  Before-and-after tables compare the spread, and sample by sample only
  where the draws stayed (the MT change moved the tt offsets by at most
  0.04 mV; at fast_hot by up to 0.8 mV, with the tail current).
- **Comparator offset over six samples (design review DR4).** The cmp
  deck alone (comparator, 25 ohm a side, its own reference diode), once
  outside CI: `signoff sim signoff/cutoffset_tia.toml cmp --corner tt
  --samples 6`, then `--corner slow_hot` (schematic):

  | corner | sample | offset_mv | hyst_mv | resolve_ns | idd_ma |
  |---|---|---|---|---|---|
  | tt | 1 | -0.250 | 0.102 | 5.72 | 0.825 |
  | tt | 2 | (run stopped) | | | 0.815 |
  | tt | 3 | 0.002 | 0.107 | 6.44 | 0.838 |
  | tt | 4 | 0.405 | 0.109 | 8.36 | 0.839 |
  | tt | 5 | 0.110 | 0.095 | 6.89 | 0.821 |
  | tt | 6 | 0.802 | 0.089 | 13.41 | 0.840 |
  | slow_hot | 1 | -0.319 | 0.101 | 6.42 | 0.816 |
  | slow_hot | 2 | 0.010 | 0.095 | 7.51 | 0.807 |
  | slow_hot | 3 | -0.011 | 0.108 | 7.54 | 0.827 |
  | slow_hot | 4 | 0.542 | 0.111 | 11.33 | 0.827 |
  | slow_hot | 5 | 0.082 | 0.095 | 7.93 | 0.812 |
  | slow_hot | 6 | 0.980 | 0.089 | (none) | 0.829 |

  Spread: tt (5 samples) mean 0.21 mV, standard deviation 0.40 mV, 3 sigma
  1.21 mV, |mean| + 3 sigma 1.43 mV; slow_hot (6) mean 0.21, sigma 0.47,
  3 sigma 1.40, |mean| + 3 sigma 1.61 mV, against the 1.5 mV budget (the
  plan expected sigma 0.33 and 0.39 mV). Six samples bound sigma only
  loosely (about 0.3 to 1.0 mV at 90% for 0.47), so the budget is not
  shown met at 85 C; what the cal row measures (the residual after the
  search) is the test that counts, once cal_fsm exists. Resolve times: the
  deck's 1 mV step meets an offset of 0.80-0.98 mV on sample 6, so it
  resolves late (13.4 ns) or not within 200 ns; that is the deck's step
  against the sample's offset, not a slow comparator. The tt sample 2 run
  stopped at 502.7 ns, 2.7 ns after the step to +1 mV, with "timestep too
  small" in the input HBT Q1P[127] (trapezoidal, reltol 1e-4): the
  hysteresis snap of the earlier note, met again under mismatch. Not
  mended here; the snap needs the same treatment as in the startup deck
  before the cal bench co-simulates decisions near zero.
- **The cal bench over the corners (DR5, DR17).** `signoff sim
  signoff/cutoffset_tia.toml cal --corner C --samples 6`, one corner at a
  time, C = tt, slow_cold, slow_hot, fast_cold, fast_hot (MT tail,
  lvl_shift with output inverters). Figures in mV; "run s" is the wall time of the
  run (three runs at once on a shared machine); "op" marks a run whose
  operating point failed (QB2, above):

  | corner | sample | offset_pre | dac_low | dac_high | dac_step | dac_spare | offset_light | offset_shift | run s |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | 1 | 4.15 | -62.13 | 68.18 | 2.07 | 60.06 | 3.95 | -0.20 | 27 |
  | tt | 2 | 3.17 | -64.34 | 68.21 | 2.10 | 62.24 | 2.98 | -0.19 | 27 |
  | tt | 3 | op | | | | | | | 33 |
  | tt | 4 | op | | | | | | | 33 |
  | tt | 5 | 12.66 | -53.88 | 77.12 | 2.08 | 51.80 | 12.38 | -0.29 | 51 |
  | tt | 6 | op | | | | | | | 33 |
  | slow_cold | 1 | 4.06 | -63.51 | 69.37 | 2.11 | 61.40 | 3.79 | -0.27 | 28 |
  | slow_cold | 2 | 3.07 | -65.79 | 69.43 | 2.15 | 63.64 | 2.81 | -0.26 | 42 |
  | slow_cold | 3 | -0.07 | -68.64 | 66.41 | 2.14 | 64.26 | -0.28 | -0.21 | 31 |
  | slow_cold | 4 | 2.51 | -65.21 | 67.78 | 2.11 | 63.10 | 2.26 | -0.25 | 24 |
  | slow_cold | 5 | op | | | | | | | 29 |
  | slow_cold | 6 | op | | | | | | | 26 |
  | slow_hot | 1 | 3.87 | -64.71 | 70.31 | 2.14 | 62.57 | 3.68 | -0.19 | 26 |
  | slow_hot | 2 | 2.88 | -66.84 | 70.22 | 2.18 | 64.66 | 2.72 | -0.17 | 27 |
  | slow_hot | 3 | 0.31 | -69.10 | 67.74 | 2.17 | 65.57 | 0.18 | -0.13 | 26 |
  | slow_hot | 4 | 2.07 | -66.55 | 68.40 | 2.14 | 64.41 | 1.92 | -0.15 | 54 |
  | slow_hot | 5 | 8.95 | -59.91 | 75.64 | 2.15 | 57.76 | 8.70 | -0.25 | 48 |
  | slow_hot | 6 | 8.89 | -60.31 | 76.31 | 2.17 | 58.14 | 8.63 | -0.26 | 28 |
  | fast_cold | 1 | 4.30 | -59.80 | 66.06 | 2.00 | 57.80 | 4.13 | -0.17 | 29 |
  | fast_cold | 2 | op | | | | | | | 43 |
  | fast_cold | 3 | op | | | | | | | 39 |
  | fast_cold | 4 | 3.64 | -60.77 | 65.50 | 2.00 | 58.76 | 3.48 | -0.15 | 35 |
  | fast_cold | 5 | op | | | | | | | 40 |
  | fast_cold | 6 | op | | | | | | | 33 |
  | fast_hot | 1 | 4.19 | -60.57 | 66.79 | 2.02 | 58.55 | 4.05 | -0.14 | 52 |
  | fast_hot | 2 | 3.23 | -62.64 | 66.74 | 2.05 | 60.58 | 3.11 | -0.12 | 31 |
  | fast_hot | 3 | -0.69 | -66.27 | 62.94 | 2.05 | 60.89 | -0.76 | -0.07 | 41 |
  | fast_hot | 4 | 3.33 | -61.58 | 65.92 | 2.02 | 59.56 | 3.23 | -0.11 | 53 |
  | fast_hot | 5 | op (stopped after 10 min in gmin stepping) | | | | | | | 618 |
  | fast_hot | 6 | 13.71 | -51.70 | 77.39 | 2.05 | 49.65 | 13.46 | -0.25 | 50 |

  On the 20 samples with figures: offset_pre_mv -0.69 to +13.71; the DAC
  reaches 51.7 mV or more below and 62.9 mV or more above zero with the
  offset in, so the cancelling code lies inside the range with 49.7 mV to
  spare beyond one step (dac_spare_mv >= 0 is the DR5 test; step 2.00-2.18
  mV); the light shift is -0.29 to -0.07 mV, under the 1 mV allowance on
  every sample. An earlier pass with the same cells but another tia_core
  netlist and the separate `op` (22 samples with figures, other draws:
  offsets -13.76 to +5.80 mV) gave shifts of -0.25 to +0.09 mV and at least
  47.4 mV to spare (fast_cold, sample 4, offset -13.76 mV). A run takes
  24-54 s when its operating point converges and 26-43 s to fail; one
  fast_hot sample (5) was still in gmin stepping after 10 minutes and was
  stopped (CI time, DR16: the operating point, not the deck).
- **Rows after the MT tail** (the other cells as they stood,
  `signoff sim signoff/cutoffset_tia.toml BENCH --corner ...`): ac zt
  70.62 dBohm and bw 9.52 GHz at tt, 71.47 and 9.16 at slow_cold, 70.75
  and 9.60 at fast_cold, 68.97 and 10.04 at fast_hot; eye 149.05 mV at tt
  (power 51.73 mW, vce_max 1.319 V), 167.43 mV at slow_cold (vce_max
  1.4085 V), 147.29 mV at fast_cold (1.3904 V), 122.19 mV at fast_hot
  (1.2899 V), 0 bit errors at each; noise 0.672 uA at tt (0.673 with the
  rppd tail, same scratch copy otherwise). At slow_hot the ac and eye runs
  lost the operating point (QB2), so zt, bw and the eye there are not
  shown for this change. Not run, argued: the rppd tail's current is at
  its lowest at slow_hot (wcs resistors, 10% above typical), while MT's
  follows IREF, so MT should not lower the gain there.

## CI time (design review DR16)

- **The eye's maximum step stays at 1 ps.** The architecture allows 2 ps
  where eye_mv moves by less than 1 mV at tt and slow_hot. Scratch runs of
  the eye deck (tia_core and the sections extracted, one ngspice thread, on
  a machine busy with other runs): tt 147.51 mV at 2 ps against 149.05 at
  1 ps (1.54 mV, over the allowance), slow_hot 142.07 against 141.22
  (0.85 mV); 318 s against 562 s at tt, 333 s against 578 s at slow_hot.
  So the deck keeps 1 ps; the whole CI run stays under 30 minutes with it
  (below).
- **Ledger of the last clean-clone run** (`.ci/run` on a clean clone of commit
  f057655 with an empty HOME, eight cores; "CI took 969 s"). Seconds of
  one ngspice thread a run, from each run folder's deck and log times;
  runs share the eight cores, so a run is slower than alone:

  | part | runs | core-seconds | seconds a run |
  |---|---|---|---|
  | eye (1 ps, 39 ns of PRBS7) | 5 | 2972 | 553-664 |
  | cal (power-up, codes, 25 uA; 6 samples a corner) | 30 | 2625 | 78-98 |
  | startup | 5 | 547 | 107-112 |
  | hbm (both polarities) | 5 | 337 | 61-75 |
  | ac | 5 | 137 | 6-78 |
  | noise | 5 | 135 | 5-79 |
  | loop | 5 | 54 | 3-16 |
  | receiver rows in all (signoff's spec check, 885 s of wall time) | 60 | 6807 | |
  | fault rf_w_l_swapped (ac, 5 corners, layout redrawn and extracted) | 5 | 85 | |
  | fault cf_decimal_slip (the same) | 5 | 89 | |
  | esd_sec1, esd_sec2, tia_core: DRC, LVS, extraction, own row, layout fault | 15 | 16 (decks) | DRC about 6 s a cell |

  The faults check took 43 s of wall time, each drawn cell's configuration
  about 10-16 s; the build (netlists, stimulus, three GDS) and `make test`
  the rest. The eye and the cal bench are 84% of the core-seconds; with
  eight cores the receiver's rows end when the last eye run does.
- **Ledger of the clean-clone run with the co-simulated calibration**
  (`.ci/run` on a clean clone of commit c047e5c with an empty HOME, eight
  cores; "CI took 1504 s", SIGNOFF PASS on all four configurations). Seconds
  a run from each run folder's deck (or header) and log times; runs share
  the eight cores, so a run is slower than alone:

  | part | runs | core-seconds | seconds a run |
  |---|---|---|---|
  | cal (co-simulated, power-up, search, 25 uA; 6 samples a corner) | 30 | 5146 | 155-191 |
  | eye (1 ps, 39 ns of PRBS7) | 5 | 3838 | 712-871 |
  | startup | 5 | 706 | 131-147 |
  | hbm (both polarities) | 5 | 434 | 83-91 |
  | model (blocks, model in Icarus, whole receiver's ac) | 5 | 333 | 27-122 |
  | ac | 5 | 133 | 6-72 |
  | noise | 5 | 131 | 7-70 |
  | flow (stock OpenROAD flow of cal_fsm, two cores) | 1 | 55 (wall) | 55 |
  | loop | 5 | 48 | 2-15 |
  | logic (Icarus) | 1 | 9 | 9 |
  | receiver rows in all (signoff's spec check, 1376 s of wall time) | 67 | 10833 | |
  | faults: four in the receiver's configuration (2 x zt, bw, logic_bench) | | 66 s of wall time | |

  The cal bench is now the largest part (48%), then the eye (35%); the
  spec check ends when the last cal run does. The whole run stays under
  the 30 minutes aimed at.
- **The main job alone.** `make eye` on a fresh clone with an empty HOME
  (the Makefile with `layout` as a prerequisite, while the CI run above
  shared the machine): 9 min 41 s in all, eye_mv 149.05, bit_errors 0,
  power_mw 51.73, vce_max_v 1.319 at tt, tia_core and the sections
  extracted.

## Crossings (benches/crossings.toml, `make crossings`, outside CI)

Since DR37 the loop runs at the six crossings in CI, with a row, from
signoff/crossings.toml, which benches/crossings.toml includes (TIA loop
with the receiver's loads). The figures below are older: schematic cells
and the loop deck of that time.

- **The crossings' receiver decks stopped at "unknown subckt ... ctle".**
  Cause: benches/crossings.toml listed the receiver's cells without the
  ctle, which rx_top instantiates since the 25 Gb/s mode. Fix: the ctle
  in its cells; `signoff sim benches/crossings.toml ac` at the six
  crossings then ran (Operating point: The bleed's resistor).

Each block's shortest bench once, no mismatch, at the crossings of the
specification's ranges: slow_cold_hv (ss, wcs passives and HBT, 0 C,
2.625 V, VDDL 1.14 V), fast_hot_lv (ff, bcs, 85 C, 2.375 V, VDDL 1.26 V),
and the passives against the transistors at both temperature ends:
fast_rcwcs (MOS ff, HBT bcs, res and cap wcs, 2.625 V) and slow_rcbcs (MOS
ss, HBT wcs, res and cap bcs, 2.375 V). `signoff sim benches/crossings.toml
ac loop startup cmp cal --corner ...` (every cell from its schematic,
including tia_core):

| corner | zt_dbohm | bw_ghz | pm_deg | t100_db | startup | cmp offset / hyst mV, resolve ns | cal offset_pre, dac_low, dac_high, shift mV |
|---|---|---|---|---|---|---|---|
| slow_cold_hv | 71.49 | 8.69 | 105.1 | 23.62 | op, then 0.126 | 0.0005 / 0.134, 7.39 | 1.08, -68.12, 67.88, -0.23 |
| fast_hot_lv | 68.88 | 9.15 | 104.0 | 23.18 | op, then 0.089 | 0.0011 / 0.026, 5.70 | 1.01, -63.58, 63.43, -0.10 |
| fast_rcwcs_cold | op, op | op, op | 118.0 | 25.53 | op, then 0.220 | 0.0003 / 0.151, 6.75 | 1.10, -69.40, 68.81, -0.53 |
| fast_rcwcs_hot | op, then 71.44 | op, then 8.66 | 111.2 | 24.75 | op, then 0.189 | 0.0005 / 0.143, 6.98 | 1.11, -69.99, 69.71, -0.36 |
| slow_rcbcs_cold | 68.93 | 9.19 | 99.3 | 22.01 | op, then 0.051 | 0.0008 / 0.049, 5.94 | 0.98, -61.83, 61.70, -0.05 |
| slow_rcbcs_hot | 67.18 | 9.30 | 97.0 | 21.18 | op, then 0.017 | 0.0065 / 0.029, 6.33 | 0.99, -62.55, 62.56, -0.03 |

"op": the run lost its operating point ("trouble with xrx.xbias.xqb2");
every startup run of the first pass stopped at its first time point that
way. Cause: the starting guesses then stood inside rx_top's .subckt and
reached the startup deck's initial point (Operating point). "op, then X":
the rerun (commit 00bbc4f with the startup deck of f057655) with the guesses in benches/guess_xrx.inc and
the startup deck integrating trapezoidally (Comparator), on a scratch
clone, every cell from its schematic (`signoff sim benches/crossings.toml
startup --corner` all six, then `ac --corner fast_rcwcs_cold,fast_rcwcs_hot`):
every startup run settles (0.017-0.220 us, limit 2), the ac deck converges
at fast_rcwcs_hot (zt 71.44 dBohm, bw 8.66 GHz) and still finds no
operating point at fast_rcwcs_cold (gmin and source stepping failed, the
transient op was still running after 15 minutes). The receiver powers up
at that crossing (startup 0.220 us; the cal deck, which reaches its
operating point by a power-up, gave figures there), so this is the
solver's operating point, as on the mismatch samples: listed as
op-crossings in `signoff/pending`. Nothing that ran misses a row: the lowest Zt is 67.18 dBohm
(slow_rcbcs_hot, limit 66), the lowest bandwidth 8.69 GHz, the lowest
phase margin 97.0 deg. The light shift with no mismatch is largest with
wcs passives under fast MOS (-0.53 mV cold, -0.36 mV hot), a systematic
part that the tail change does not remove; still under 1 mV. The
comparator's hysteresis runs from 0.026 mV (fast_hot_lv) to 0.151 mV.

The eye at the two supply crossings (`signoff sim benches/crossings.toml
eye --corner slow_cold_hv,fast_hot_lv`, schematic): slow_cold_hv eye
172.32 mV, vce_max 1.4071 V (limit 1.5), power 53.81 mW, 0 bit errors;
fast_hot_lv eye 124.20 mV, vce_max 1.1399 V, power 50.03 mW, 0 bit
errors. Not run at the crossings: noise, and the eye with the passives
crossed.

## Model (rtl/rx_model.sv, the model bench, scripts/model_bench.py)

Figures from `signoff sim signoff/cutoffset_tia.toml model --corner C`
(tia_core, esd_sec1 and esd_sec2 extracted, the other blocks schematic),
one corner at a time, unless a line says otherwise.

- **A two-pole loop-gain TIA model was too slow.** Tian's loop gain fitted
  with two poles (tt, dark, scratch run) gave A0 23.4, a pole at 134 MHz
  and the second pole at infinity; the closed loop was then one pole at
  3.1 GHz against the block's 9.6 GHz, because the input ladder lifts the
  closed loop. Fix: the TIA with its line is one second-order section, set
  by the block's own -3 dB point and peaking; RF and A0 set the
  low-frequency gain.
- **The (f0, Q) fit had no answer at slow_hot.** A linear least-squares fit
  of 1/|H|^2 gave a negative f^4 term and the bench exited 1: the block's
  response there dips to 0.845 at 4 GHz and resonates near 7 GHz. A grid
  least-squares fit of the dB error landed on its edge (Q 0.3, f0 44 GHz).
  Fix: f0 and Q computed from the block's bandwidth and peaking.
- **Block decks with benches/common_rx.inc hit a singular matrix at PAD**:
  the photodiode's parts were left without the line. The operating point
  fell back to a transient op, and at tt the pa_dac deck's DC sweep stopped
  with "trouble with xbias.xqb2". Fix: benches/model/supplies.inc, without
  the photodiode's parts.
- **Dark operating point.** At fast_cold the whole receiver's dark
  operating point failed gmin and source stepping and was still in the
  transient op after 85 s (stopped). Fix: every block deck and the model's
  sine run at the ac deck's 25 uA mean, which converged at all five
  corners (the same solver fragility as op-mismatch).
- **Known limits of the model** (written in its header): LPF_KSIG is held
  at its 100 MHz value, so the model leaks about -2 mV at the output for a
  25 uA mean at tt (zero dark); the gain rise below about 35 MHz, where
  C_LS stops bypassing R_LS (22% at 10 MHz at tt), is left out.
- **Agreement (row model_zt, max 1 dB)**: zt_err_db 0.0147 at tt
  (model 70.614, receiver 70.628 dBohm), 0.0012 slow_cold, 0.0095
  slow_hot, 0.0326 fast_cold, 0.0187 fast_hot; 23-101 s a corner, about
  274 core-seconds for the five.
- **The second circuit fault** (tests/faults/postamp_tail_width_slip.patch,
  MT of the post-amp at w=250u for 2500u): on a patched scratch clone the ac
  deck gave zt 56.55 (tt), 58.78, 54.98, 57.02 and 53.15 dBohm, all under
  66, so the row zt catches it; the model bench on that clone at tt showed
  PA_GAIN falling from 3.43 to 0.671 and the model's Zt at 56.60 against
  the receiver's 56.55, so the model follows the slip and model_zt stays
  met: the fault moves the model's figure, and the row zt, which the same
  block's gain feeds, catches it.

## ESD line as a two-port (benches/esd_sparam.sp, `make esd-sparam`)

- **Method.** The two-port from the pad to Q1's base is measured in the
  biased receiver (25 uA mean): 1 A AC into the pad, then into TIA_IN, with
  the voltages of PAD, N2 and TIA_IN; the TIA_IN row of the reduced nodal
  matrix gives R_IN's conductance and the TIA's admittance, which is taken
  out of port 2 (scripts/esd_sparam.py). R_IN comes back as 19.98 ohm at
  tt (a check of the method; 18.4-21.4 ohm over the corners, rppd's
  spread). The first run (tt) and the five-corner run of `make
  esd-sparam` (esd_sec1, esd_sec2 and tia_core extracted) gave, with a
  50 ohm source and the TIA's input impedance as the load:

  | corner | IL 5 GHz (dB) | RL 5 GHz (dB) | IL 10 GHz (dB) | RL 10 GHz (dB) | group delay 5 GHz (ps) |
  |---|---|---|---|---|---|
  | tt | 2.97 | 8.97 | 3.11 | 13.75 | 54.8 |
  | slow_cold | 2.60 | 10.72 | 3.41 | 10.57 | 59.5 |
  | slow_hot | 2.37 | 12.02 | 3.95 | 8.49 | 63.5 |
  | fast_cold | 3.63 | 7.17 | 3.31 | 17.56 | 49.3 |
  | fast_hot | 3.25 | 7.86 | 3.03 | 16.30 | 51.9 |

  About 1.6 dB of the loss at 5 GHz is R_IN's own (20 ohm in series with
  the TIA's 35-59 ohm real part), which the line keeps because it limits
  Q1's base current under a zap (ESD network, above). The line cuts off
  near 11 GHz at every corner.

## Logic (rtl/cal_fsm.sv, tests/logic/, flow/)

Figures from `signoff sim signoff/cutoffset_tia.toml logic|flow --corner
tt` (command benches with no_corners; the logic bench runs cal_fsm around
the model at its typical parameters, in Icarus 13.0).

- **The logic bench was too slow at the model's own step.** rx_model steps
  at a fixed 1 ps: all 335 cases took 566 s on one core. Fix: the bench
  sets the model's DT_NS to 0.1 ns (dark, 10 ns clock; the model's
  trapezoidal steps are stable at any step): all 335 cases pass at both
  steps, 6 s a run.
- **The logic bench gave no figure to signoff**: a command bench's
  figures are read as `name = number` without the bench's prefix, and
  `logic.failures = 0` was not read. Fix: it prints `failures = N` and
  `x_outputs = N`.
- **What the bench does not catch.** Slips tried on scratch copies of
  cal_fsm: the keep rule on the wrong CMP level, DONE one edge early or
  late, an unknown CMP reaching CODE, CODE or DONE left out of reset, CODE
  moving after DONE, an unknown in the state are each caught; a missing
  synchroniser flop is not (the model's comparator settles well within
  the two settling edges, so no result changes). The planted logic fault
  (tests/faults/cal_keep_on_wrong_level.patch) gives failures = 335.
- **Flow: detailed routing took 145 s for one Metal3 spacing violation**
  (CLK against VDD): the pin placer put CLK on the right edge, beside the
  core ring's via stacks down to every row's Metal1 rail. Fix: pins on the
  top and bottom edges only (PLACE_PINS_ARGS). Routing then took 9 s and
  the whole flow about 45 s; setup 7.065 ns and hold 0.099 ns before and
  after.
- **Flow: the kit's KLayout deck reports 15 items on the clean route**, all
  of them rules of the kit's density deck (global density and 800 um
  window coverage of Activ, GatPoly, Metal1-5 and the top metals), which
  the kit's own DRC runner keeps as a deck apart (its --no_density) and
  which the chip's fill meets; the block is 104 um wide. Tried: the flow's
  metal fill (USE_FILL=1), which left 13. So flow/flow.py counts the
  router's violations and every other rule of the deck in drc_violations
  (0), and prints the density items apart as drc_density_chip_level (15):
  they are not met by the block alone and are written down here and in
  the datasheet.
- **Flow: no slack per corner in the stock reports**
  (`report_worst_slack -corner` is not a keyword, STA-0562; the metrics
  give the worst of both corners). Fix: a hook after the final report
  (flow/final_slack.tcl) writes the worst slack of each corner, and
  flow/flow.py checks the worst of them against the flow's own metrics
  within 2 ps. Figures: setup 7.065 ns (slow) and 7.558 (fast), hold
  0.099 ns (fast) and 0.384 (slow), with the 5% derate of the SDC
  (set_timing_derate -early 0.95 -late 1.05), after routing and the
  flow's extraction; about 55 core-seconds a run.

## Co-simulated calibration (benches/cal.sp, benches/cosim/cal_cosim.sv)

cal_fsm runs in Icarus through d_cosim (ivlng); dac bridges with 50 ps
edges into sg13g2_buf_1 at VDDL drive D5..D0 of rx_top; CMP returns
through sg13g2_buf_1 and an adc bridge with both thresholds at VDDL/2
(DR8); the 100 MHz clock is a 100 ps-edge pulse behind 50 ohm into
sg13g2_buf_2 (the kit has no clock-buffer cell), RST_N a 300 ohm source
into sg13g2_buf_1, released at T0 + 20 ns. signoff supplies the kit
cells' netlists in each run folder's cells.spice.
Figures from `signoff sim signoff/cutoffset_tia.toml cal --corner C
--samples 6 -j 4` at each corner (tia_core and the sections extracted,
the other cells schematic), unless a line says otherwise.

- **cal_fsm was not reset through the power-up.** offset_pre_mv equalled
  dac_low_mv on every tt sample (-62.18 mV on sample 1): RST_N is low from
  time 0, so Icarus sees no falling edge and the `negedge RST_N` reset
  waited for a clock edge; with the clock started at T0 - 25 ns, CODE
  stayed unknown (000000 at the bridges) through the power-up. Fix: the
  bench top holds cal_fsm's RST_N high for 1 ns and then follows the
  bridged RST_N (a flip-flop in silicon is held by the level; the RTL is
  unchanged). A scratch deck gave CODE 000000 at 50 ns before the fix and
  100000 after.
- **"time reversal in Icarus Shim VPI" voided all six tt runs**: the
  d_cosim output delay was set to 10 ps, and ngspice rejected steps after
  the logic had advanced. Fix: the 1 ns default (it stands for the
  clock-to-output delay); no run has printed it since.
- **Run time, three attempts recorded** (the architecture's aim is about
  90 s a run; CI time). The first co-simulated runs took 270-470 s (tt
  sample 1 scratch runs, one thread). XSPICE lowers trtol to 1: 347 s
  against 270 s with `set xtrtol=7`, the same figures within 0.01 uV; a
  clock period costs about 90 steps at trtol 1 (60 at trtol 7): the clock
  source, buffer and bridge alone took 1956 points for 20 periods, and
  300 ps edges or a sine source did not lower it. Attempt 1: the clock
  runs only 41 periods from T0 - 25 ns, and points are kept from
  T0 - 120 ns. Attempt 2: KLU, 143 s against 189 s (the same residual_mv,
  2.18867 on tt sample 6). Attempt 3: a 2 ns maximum step over the
  power-up (the 1 ns steps through the 5 us power-up took 107 s alone).
  Result: 152-190 s a run with four at once: not met, listed as
  cal-run-time in signoff/pending.
- **The comparator's hysteresis snap stopped runs in the light**
  ("timestep too small" at xrx.xcmp.xq3n) as OUTP-OUTN decayed through
  the threshold after the 25 uA step: tt sample 6 at T0 + 564 ns (trtol 7,
  3 ns steps), slow_hot sample 5 at T0 + 629 ns (trtol 1, 5 ns steps), tt
  sample 1 in an earlier form of the deck (trtol 7, 2 ns steps). The same
  samples ran through with trtol 1 at 3 and 6 ns (tt 6) and 2 ns
  (slow_hot 5). Kept: trtol 1 and 2 ns steps; all 30 samples run through.
  The cause is the cell's snap, which the cmp deck also met on tt sample
  2; not mended, listed as cmp-snap in signoff/pending.
- **The snap's settings freed: 10 ns steps and no gmin.** With the
  comparator's slower latch (Comparator) the deck was run in scratch forms
  (`rusage all` added, the maximum step and gmin changed) by `signoff sim
  signoff/cutoffset_tia.toml cal --corner C --samples 6 -j 2`, tia_core
  and the sections extracted; the old cell ran in a scratch clone of
  commit ec59c7c. The 2 ns form keeps gmin 1e-11, the 5 and 10 ns forms
  have none. Ranges over the six samples, with ngspice's mean time points
  and iterations a run:

  | corner, cell, step | complete | residual_mv | rate_shift_mv | offset_shift_mv | done_cycles | time points | iterations | s a run |
  |---|---|---|---|---|---|---|---|---|
  | tt, old, 2 ns | 6 of 6 | 0.018 to 2.541 | 0.021 to 0.604 | -1.179 to -0.107 | 33 | 11317 | 35958 | 155-217 |
  | tt, new, 2 ns | 6 of 6 | 0.035 to 2.539 | 0.003 to 0.594 | -1.199 to -0.107 | 33 | 11242 | 35854 | 167-173 |
  | tt, new, 5 ns | 6 of 6 | 0.035 to 2.538 | 0.003 to 0.593 | -1.190 to -0.102 | 33 | 9756 | 31945 | 142-151 |
  | tt, new, 10 ns | 6 of 6 | 0.035 to 2.541 | 0.003 to 0.594 | -1.181 to -0.090 | 33 | 9352 | 30798 | 171-205 |
  | tt, old, 5 ns | 5 of 6 (sample 1 stopped at T0 + 743 ns) | 0.018 to 2.540 | 0.021 to 0.602 | -1.177 to -0.106 | 33 | 9788 | 31921 | 180-218 |
  | slow_hot, old, 2 ns | 6 of 6 | 0.030 to 1.344 | 3.086 to 3.855 | -0.999 to -0.164 | 33 | 10953 | 33710 | 148-181 |
  | slow_hot, new, 2 ns | 6 of 6 | 0.032 to 1.343 | 3.092 to 3.842 | -1.002 to -0.170 | 33 | 10943 | 33859 | 157-175 |
  | slow_hot, new, 5 ns | 6 of 6 | 0.032 to 1.343 | 3.113 to 3.874 | -1.000 to -0.171 | 33 | 9462 | 30409 | 137-147 |
  | slow_hot, new, 10 ns | 6 of 6 | 0.032 to 1.343 | 3.114 to 3.874 | -0.996 to -0.163 | 33 | 9075 | 29336 | 158-172 |
  | slow_hot, old, 5 ns | 6 of 6 | 0.030 to 1.343 | 3.114 to 3.830 | -0.997 to -0.166 | 33 | 9531 | 30460 | 134-225 |
  | fast_cold, old, 2 ns | 6 of 6 | 0.719 to 1.906 | 1.120 to 1.667 | -1.107 to 0.316 | 33 | 11733 | 38309 | 183-205 |
  | fast_cold, new, 2 ns | 6 of 6 | 0.713 to 1.912 | 1.107 to 1.637 | -1.111 to 0.312 | 33 | 11677 | 38214 | 184-189 |
  | fast_cold, new, 5 ns | 6 of 6 | 0.713 to 1.912 | 1.102 to 1.645 | -1.108 to 0.316 | 33 | 10204 | 33871 | 159-190 |
  | fast_cold, new, 10 ns | 6 of 6 | 0.713 to 1.912 | 1.102 to 1.645 | -1.097 to 0.312 | 33 | 9764 | 32650 | 159-200 |
  | fast_cold, old, 5 ns | 6 of 6 | 0.719 to 1.906 | 1.119 to 1.687 | -1.106 to 0.316 | 33 | 10253 | 33980 | 131-218 |
  | slow_cold, new, 10 ns | 6 of 6 | 0.337 to 2.007 | 1.663 to 2.526 | -1.339 to -0.612 | 33 | 9517 | 31106 | 125-142 |
  | fast_hot, new, 10 ns | 6 of 6 | 0.405 to 2.808 | 0.524 to 1.033 | -0.833 to 0.207 | 33 | 9384 | 30816 | 109-125 |

  Sample by sample against the new cell's 2 ns form, the 10 ns form moved
  residual_mv by at most 0.002 mV, rate_shift_mv by 0.032 mV and
  offset_shift_mv by 0.019 mV (the 5 ns form 0.0006, 0.032 and 0.008 mV),
  with the same cal_code on every sample. The new cell against the old, both
  at 2 ns, moved them by at most 0.019, 0.056 and 0.020 mV. The old cell at
  5 ns stopped tt sample 1 in the light ("timestep too small" at
  xrx.xcmp.xq3n). The deck now steps at most 10 ns with no gmin, 13-15%
  fewer iterations than at 2 ns. Seconds follow the machine's load more
  than the deck: the 10 ns runs shared the machine with other work and took
  about as long as the 2 ns runs.
- **A mean over a window with too few points failed**: `meas avg` of VDDL
  over 10 ns at 6 ns steps. Fix: `find ... at=`.
- **Figures of the five six-sample runs:**

  | corner | offset_pre_mv | residual_mv | residual_light_mv | offset_shift_mv | done_cycles | s a run (4 at once) |
  |---|---|---|---|---|---|---|
  | tt | -0.41 to 12.66 | 0.060 to 2.189 | 0.249 to 2.393 | -0.260 to -0.123 | 33 | 152-162 |
  | slow_hot | 0.31 to 8.95 | 0.146 to 2.364 | 0.130 to 2.491 | -0.276 to -0.127 | 33 | 164-177 |
  | fast_cold | -0.97 to 15.52 | 0.934 to 2.630 | 1.068 to 2.701 | -0.279 to -0.054 | 33 | 171-182 |
  | slow_cold | -0.07 to 10.90 | 0.050 to 1.871 | 0.280 to 2.133 | -0.330 to -0.193 | 33 | 168-190 |
  | fast_hot | -0.69 to 14.19 | 0.081 to 2.945 | 0.058 to 3.007 | -0.191 to -0.062 | 33 | 175-184 |

  dac_spare_mv is at least 46.86 mV (fast_cold sample 5), dac_step_mv
  2.00-2.18. The largest residuals (2.95 mV, fast_hot sample 4; 2.19 mV,
  tt sample 6) are one step plus the comparator's offset: tt sample 6's
  0.8 mV comparator offset (cmp deck) flipped its bit-1 decision (DR4),
  within the 5 mV row. 5184 core-seconds for the 30 runs.

## Datasheet curves (scripts/datasheet_plots.py, `make datasheet-plots`)

- **The eye's figure was looked for in the wrong log.** The first run on
  the CI run's folders stopped with "no 'eye_mv = ' line" in eye/tt/run.log:
  the eye bench's figures come from its post script, whose output signoff
  keeps in post.log. Fix: the script reads post.log (its tests too).
- **The make rule went on after that error**: `datasheet_plots.py ... | tee`
  hid the script's exit status, and the eye plot at tt was drawn anyway.
  Fix: `set -o pipefail` in the rule.

## ESD line for both rates (rx_line, esd_sec1, esd_sec2; design review DR18, DR22)

The line was resized so that one set of off-core inductors serves both
rates: no mode up to 20 GHz, Zt at 12.5 GHz as high as the 10 Gb/s rows
allow, noise at slow_hot held near today's figure. R_IN (20 ohm, 10u/0.5u)
and the loop gain (24.7 dB at 100 MHz, tt) are unchanged in every attempt
below. Unless marked, figures come from `signoff sim
signoff/cutoffset_tia.toml ac|noise|hbm|eye --corner C --out DIR` on the
branch as it stood for that attempt, so esd_sec1, esd_sec2 and tia_core are
their extracted layouts. "Zt 12.5" is Zt at 12.5 GHz less Zt at 100 MHz,
read from the ac deck's zt.dat; the mode is the largest group delay of
V(OUTP)-V(OUTN) over 1-20 GHz and its frequency, from the same file.

- **Nodal model of the line, calibrated on the extracted receiver.** A
  scratch copy of the ac deck with a 0 V source in place of the line gave
  the TIA's input impedance and its output per input current (slow_hot, tt,
  fast_hot); three .noise runs of the same deck with 0, 100 and 300 fF on
  the TIA's input gave its input noise current, voltage and their
  correlation against frequency. The line (N0 135 fF, L1 and L2 with Q = 10
  at 5 GHz, each section a capacitor in series with its junction
  resistance, 0.4 ps, fitted to today's peaking) closed around them
  reproduces today's runs: Zt 12.5 -12.30 against -12.06 dB and the mode
  at 14.36 against 14.34 GHz (slow_hot), noise 0.800 against 0.809 uA
  (slow_hot) and 0.670 against 0.672 uA (tt).
  The TIA's input is not a resistor at the top of the band: its real part
  rises from 76 ohm at 100 MHz to 290 ohm at 12.5 GHz at slow_hot (94 ohm
  at tt), and the TIA's own output per input current rises 5 dB there.
- **What the model showed.** A line counted as free of the mode had its
  largest group delay over 1-20 GHz under 200-250 ps at slow_hot, tt and
  fast_hot, peaking under 1 dB at slow_hot (1.5 dB elsewhere) and at most
  2.2 dB of dip at 5 GHz. With today's total (about 630 fF extracted), the
  best line that meets 0.81 uA at slow_hot and those conditions has Zt 12.5
  near -21 dB at slow_hot. With the larger section on N1 (the two cells
  swapped in rx_line, no layout change) no L1 (0.3-2.5 nH) and L2
  (0.5-2.8 nH) met 0.81 uA and those conditions together, so the swap was
  not tried on the circuit. The total section capacitance is the lever:
  at the same noise and with no mode, Zt 12.5 at slow_hot moves about 1 dB
  for every 10 fF taken off.
  L1 is set by the mode between N0 and esd_sec1 (near 21 GHz at 0.7 nH),
  L2 by the noise at slow_hot, which rises as L2 shrinks because the line's
  rise below 5 GHz lowers the input-referred density.
- **First noise model 2.5 times too high (2.0 uA at slow_hot).** Cause: the
  TIA's input noise was referred to the photocurrent through the current
  into the loaded TIA, not through the line's short-circuit current at N2.
  Fix: the short-circuit transfer; 0.800 against 0.809 uA.
- **Attempt A lost the operating point at fast_cold.** The ac deck failed
  dynamic and true gmin stepping and source stepping, then the transient
  op ("timestep too small ... trouble with xrx.xbias.xqb2"); its noise deck
  was still in the transient op after 8 minutes and was stopped. Only L1
  and L2 differ from today's line there (series R 9.4 against 11.0 ohm in
  all), which is the sensitivity already described under Operating point.
  Not mended here: attempts B and C converged at all five corners, and so
  does the kept line. The scratch decks of the model stalled in the
  transient op at fast_cold as well and were stopped after 5 minutes.
- **Three attempts.** ac and noise at five corners, hbm at slow_hot.
  Sections are the schematic's figures at 0.9 V, tt (4.5 fF an NMOS pair,
  3.0 fF a PMOS pair); bw and peaking are the worst of five corners.

  | | L1, L2 nH | N1, N2 fF (pairs N+P) | bw GHz | peaking dB | gd spread 1-8 GHz, slow_hot | mode, slow_hot; tt | irn slow_hot uA | Zt 12.5 slow_hot / tt dB | vin_peak_v +1 / -1 kV | Q1 Ib, rise +1 kV |
  |---|---|---|---|---|---|---|---|---|---|---|
  | today | 1.5, 2.0 | 248 (35+30), 315 (50+30) | 9.18 slow_cold | 3.63 fast_cold | 70 ps | 14.34 GHz 398 ps; 14.34 GHz 388 ps | 0.809 | -12.06 / -6.94 | not run here (1.96 worst, CI run of c047e5c) | not run here |
  | A | 0.6, 2.4 | 248 (35+30), 315 (50+30) | 7.67 slow_cold (fast_cold lost) | 1.40 fast_hot | 57 ps | none, 143 ps at 7.9 GHz; none, 106 ps at 6.4 GHz | 0.815 | -22.47 / -16.75 | 1.91 / 1.89 | 83 mA, 266 K |
  | B (kept) | 0.7, 1.6 | 201 (30+22), 270 (50+15) | 10.55 slow_hot | 1.35 fast_cold | 13 ps | 175 ps at 9.9 GHz (0.03 dB); 102 ps at 10.4 GHz | 0.807 | -13.46 / -7.72 | 2.40 / 2.14 | 115 mA, 461 K |
  | C | 0.7, 1.5 | 180 (20+30), 270 (40+30) | 11.02 slow_hot | 1.48 fast_cold | 13 ps | 188 ps at 10.1 GHz (0.77 dB); 106 ps at 10.9 GHz | 0.789 | -11.51 / -5.78 | 2.00 / 2.71 | 89 mA, 300 K |

  The model had predicted, at slow_hot: A -22.37 dB, 0.804 uA, 7.96 GHz;
  B -13.42 dB, 0.798 uA, 10.55 GHz; C -11.81 dB, 0.788 uA, 10.96 GHz.
  A removes the mode with today's sections but costs about 10 dB at
  12.5 GHz and the fast_cold operating point. B and C leave a milder
  feature at 9.5-10 GHz at slow_hot only, where the TIA's input impedance
  is rising (175-188 ps against 398 ps today; at most 144 ps at the other
  corners). In the hbm runs, PMOS pairs set the +1 kV side (37 pairs in B,
  60 in C) and the NMOS pairs on N2 the -1 kV side (50 in B, 40 in C).
  C fails the hbm stretch row at -1 kV; B meets it, at the price of Q1's
  base current at +1 kV (115 mA against 83 mA with today's sections).
  The inductors' series R (Q = 10 at 5 GHz, 2.2 and 5.0 ohm in B) also
  carries the zap's current in the hbm deck, so smaller inductors take
  part of that ballast away.
- **Kept: attempt B.** Every binding row holds at every corner with
  margin on the 10 Gb/s side: noise 0.584-0.807 uA, bw 10.55-11.28 GHz,
  zt unchanged (68.99-71.48 dBohm), the 7 GHz stretch met. Zt 12.5 is
  -13.46 (slow_hot), -11.00 (slow_cold), -7.72 (tt), -6.19 (fast_cold) and
  -5.80 dB (fast_hot): at slow_hot the ctle needs about 13.5 dB, more than
  the 10-12 dB it is expected to bring. Extracted section capacitance over
  the five corners (`signoff run signoff/esd_sec1.toml`, esd_sec2): 221.1-
  230.5 fF and 304.8-315.3 fF, inside the windows moved with them (151-251
  and 203-338 fF, the schematic's 201 and 271 fF at tt +-25%); DRC 0, LVS
  match, the layout fault caught.
- **Kept line, the other benches.** Eye at slow_hot: 133.9 mV, 0 bit
  errors, 47.3 mW, largest VCE 1.242 V (today 127.6 mV). Loop phase margin
  89.5 (slow_hot) to 101.1 deg (fast_cold). Startup at slow_cold 0.127 us.
  hbm at every corner (the row's figure, then Q1 at +1 kV):

  | corner | vin_peak_v | +1 kV V | -1 kV V | vdd_peak_v | Q1 Ib | Q1 rise |
  |---|---|---|---|---|---|---|
  | slow_hot | 2.399 | 2.399 | 2.143 | 1.49 | 114.7 mA | 461 K |
  | tt | 2.162 | 2.162 | 2.012 | 1.36 | 114.7 mA | 417 K |
  | slow_cold | 2.314 | 2.314 | 2.090 | 1.45 | 113.3 mA | 440 K |
  | fast_cold | 1.977 | 1.977 | 1.900 | 1.25 | 115.8 mA | 386 K |
  | fast_hot | 2.068 | 2.068 | 1.974 | 1.30 | 119.4 mA | 415 K |

  Today's line at tt, extracted: 1.84 V, 85 mA, 258 K.
- **Left open.** Q1's base current at +1 kV is higher than today's (no
  row judges it). The model puts a split between B and C (esd_sec1 25 NMOS
  and 25 PMOS pairs, esd_sec2 50 and 20, L1 0.7 nH, L2 1.6 nH) at B's ac
  and noise figures (-13.77 dB, 0.799 uA at slow_hot) with 45 PMOS pairs
  on the +1 kV side; it was not run, the three attempts being spent.

## 25 Gb/s benches, eye records and CI time (design review DR19, DR20, DR25)

Both eye decks now run one warm-up period and one measured period of PRBS7
(254 bits, every 7-bit pattern once in the measured period) from one
generator, `scripts/prbs7.py --rate 10|25`; `scripts/eye.py --rate 10|25`
measures bits 127-253 and refuses a waveform that does not end where the
rate's record ends. Figures below come from `signoff sim
signoff/cutoffset_tia.toml BENCH --corner C --out build/runs/NAME` (tia_core
and the sections extracted, the other cells schematic; RATE as stated) or
from plain `ngspice -b` on a copy of such a run's run.sp with only the
`tran` line's maximum step changed (the same netlist, extracted). The ctle
does not exist in this branch, so RATE high switches only the seventh
lvl_shift. Seconds are one ngspice thread's, from a run folder's run.sp
to its waveform file, with two of these runs and other users' runs on the
eight cores.

- **Old and new 10 Gb/s records agree.** The old deck (3 periods, 39 ns,
  last 2 measured; commit 5ef6a6b's deck and stimulus, measured with that
  commit's eye.py) against the new one, both at 1 ps, extracted:

  | corner | record | eye_mv | bit_errors | power_mw | vce_max_v | seconds |
  |---|---|---|---|---|---|---|
  | tt | old, 3 periods | 149.046 | 0 | 51.732 | 1.31902 | 649 |
  | tt | new, 1 + 1 periods | 149.046 | 0 | 51.733 | 1.31877 | 459 |
  | slow_hot | old, 3 periods | 141.224 | 0 | 47.330 | 1.24188 | 730 |
  | slow_hot | new, 1 + 1 periods | 141.224 | 0 | 47.332 | 1.24188 | 569 |

  The eye is the same to 0.001 mV: the old record's first period had
  already done all the settling that matters. vce_max_v moves by 0.25 mV at
  tt, from the shorter run.
- **Maximum step of the 10 Gb/s eye stays at 1 ps.** New record, tt:
  147.512 mV at 2 ps against 149.046 at 1 ps (1.53 mV, over the 1 mV
  allowance), 238 s against 459 s; slow_hot: 142.073 against 141.224
  (0.85 mV), 274 s against 569 s. The same split as the old record gave.
- **Maximum step of the 25 Gb/s eye: 1 ps.** eye25 deck (RATE high, 10 ps
  edges, no ctle in this branch), extracted:

  | corner | step | eye_mv | bit_errors | seconds |
  |---|---|---|---|---|
  | tt | 0.5 ps | 67.083 | 0 | 406 |
  | tt | 1 ps | 66.200 | 0 | 186 |
  | tt | 2 ps | 65.309 | 0 | 129 |
  | slow_hot | 0.5 ps | 17.935 | 0 | 431 |
  | slow_hot | 1 ps | 17.691 | 0 | 213 |
  | slow_hot | 2 ps | 18.897 | 0 | 160 |

  1 ps is within 1 mV of 0.5 ps at both corners (0.88 and 0.24 mV); 2 ps
  is 1.21 mV from 1 ps at slow_hot (and 1.77 mV from 0.5 ps at tt), so the
  deck keeps 1 ps. The 1 ps runs are `signoff sim ... eye25`, the others
  copies of their run.sp.
- **The 25 Gb/s ac run lost the operating point when RATE was altered
  inside the 10 Gb/s deck.** The first form of ac.sp drove RATE
  from a source, ran the RATE-low sweep, then `alter` to VDDL, `op` and
  `ac` again. At tt it ran (12 s, the same figures as the separate deck
  gives now), but at slow_hot the second operating point went through
  failed dynamic gmin stepping and true gmin stepping for over 14 minutes
  (`signoff sim ... ac --corner slow_hot`, stopped). A `reset` before the
  alter did not help (scratch copy of that run.sp, stopped after 10
  minutes in the same loop), while eye25's operating point with RATE tied
  to VDDL converged at slow_hot at once. Such a run would also have voided
  the locked zt and bw figures it had already printed. Fix: RATE-high
  decks of their own, benches/ac25.sp and benches/noise25.sp, with RATE
  tied to VDDL as in eye25; ac.sp and noise.sp stay RATE-low (noise.sp
  had the same alter form, which ran at tt with irn25_ua 1.5232, the
  separate deck's figure, and was not tried at slow_hot; ac.sp gains
  gd_max_ps and gd_max_ghz). The rows zt25, hf25 and noise25 read
  ac25.zt25_dbohm, ac25.zt25_rel_db and noise25.irn25_ua.
- **The HBT list for vce_max_v is one file** (DR21), benches/hbt_vce.inc,
  control lines that each eye deck includes twice inside .control: with
  hbt_pass = 0 before the transient (the save lines) and with hbt_pass = 1
  after it (the largest VCE). ngspice expands an .include inside .control,
  and signoff inlines it into run.sp there as well (checked in the eye
  and eye25 run.sp). The ctle's collector and emitter nodes go into this
  file when the cell lands; they cannot be added before, since a save of a
  node that does not exist is an error.
- **DR19, the cal deck by hand.** The kit's standard-cell netlist is now
  included as `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`
  (ngspice-45 expands the variable in .include; signoff still drops the
  line, as the cal run.sp shows). Hand run: build/dr19/cal_hand.sp holds
  the tt header of a signoff run (the kit's corner libraries through
  $PDK_ROOT, seed 1, 27 C, vdd 2.5, vddl 1.2), the ten cells' schematic
  netlists and a copy of benches/cal.sp in which `$ROOT` is replaced by
  the project's path (signoff substitutes $ROOT in d_cosim's sim_args; a
  hand run must do the same, since ngspice does not). The .spiceinit of
  its HOME loads the kit's OSDI models through $PDK_ROOT and adds the
  project to sourcepath. Command, from build/dr19 with PDK_ROOT a link to
  the kit elsewhere:
  `PDK_ROOT=/work/wt-bench/build/dr19/kit HOME=/work/wt-bench/build/dr19/home ngspice -b cal_hand.sp`.
  It printed offset_pre_mv 1.04276, dac_low_mv -65.9676, dac_high_mv
  65.6981, dac_step_mv 2.08993, dac_spare_mv 63.6081, done_cycles 33,
  cal_code 31, residual_mv 1.03545, residual_light_mv 1.19015,
  offset_shift_mv -0.154691, rate_shift_mv 0.034843 (schematic, no
  mismatch), exit 0 in 104 s. With PDK_ROOT unset the same command
  stops with "Cannot read environmental variable PDK_ROOT".
- **rate_shift in the cal runs.** After DONE + 30 ns the deck raises RATE
  through a kit buffer at VDDL (a 300 ohm source, 100 ps edges) at
  T0 + 380 ns, reads OUTP-OUTN from T0 + 395 to T0 + 415 ns, returns RATE
  low at T0 + 415 ns and starts the 25 uA light at T0 + 420 ns (was
  + 380), so the light part is still measured at 10 Gb/s; the run ends at
  T0 + 950 ns (was + 910). rate_shift_mv is |mean with RATE high - the
  residual's mean|, so it also holds whatever OUTP-OUTN drifts between the
  two windows; with no ctle it is that drift alone. tt, six samples
  (`signoff sim ... cal --corner tt --samples 6 -j 1`, extracted): 0.0043
  to 0.0858 mV; residual_mv 0.254 to 2.309, residual_light_mv 0.498 to
  2.500, offset_shift_mv -0.243 to -0.052, done_cycles 33. These samples'
  residuals differ from the c047e5c table above (0.060 to 2.189 at tt);
  the netlist has gained devices since (the seventh lvl_shift, the RATE
  buffer), and the figures were not traced further. signoff ran two
  samples at once with -j 1.
- **25 Gb/s figures at five corners, before the ctle** (`signoff sim ...
  BENCH --corner C`, extracted; RATE high switches only the seventh
  lvl_shift, so zt25, bw25 and the group delay equal the RATE-low ones):

  | corner | zt25_dbohm | zt25_rel_db | peaking25_db | gd25_max_ps at GHz | irn25_ua | eye25 eye_mv | bit_errors | vce_max_v | power_mw |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | 70.63 | -6.94 | 0.96 | 388 at 14.3 | 1.523 | 66.20 | 0 | 1.268 | 51.75 |
  | slow_cold | 71.48 | -9.91 | 0.12 | 404 at 14.3 | 1.634 | 50.36 | 0 | 1.356 | 46.42 |
  | slow_hot | 69.83 | -12.06 | 0.52 | 398 at 14.3 | 1.941 | 17.69 | 0 | 1.236 | 47.35 |
  | fast_cold | 70.76 | -4.56 | 3.63 | 371 at 14.7 | 1.286 | 48.80 | 0 | 1.358 | 56.52 |
  | fast_hot | 68.99 | -5.04 | 2.50 | 388 at 14.7 | 1.517 | 48.78 | 0 | 1.296 | 58.29 |

  zt25, noise25, function25, power25 (tt) and vce25 are met; hf25 and
  eye25 are not, and stand in signoff/pending until the ctle lands. The
  RATE-low ac at slow_hot gave zt_dbohm 69.83, bw_ghz 9.19, gd_max_ps 398
  at 14.3 GHz, and noise irn_ua 0.809, as in the c047e5c run.
- **What the cal bench's RATE window costs.** The old and new cal decks by
  hand, side by side (the DR19 set-up above, tt, schematic, no mismatch,
  PDK_ROOT=/opt/pdk): 98 s and 100 s. The same residual_mv (1.03545);
  residual_light_mv 1.19115 and 1.19015, the light now starting 40 ns
  later.
- **Ledger after these changes (DR20).** An estimate, not a clean-clone
  run: the c047e5c ledger above, with each new or changed bench scaled by
  the runs of this section (the eye by the new record's time over the
  old one's, 0.707 at tt and 0.779 at slow_hot, 0.74 taken; eye25, ac25
  and noise25 as the sums of their five runs here, made with other runs
  on the machine much as in CI; cal by 100/98).

  | part | runs | c047e5c | now (estimate) |
  |---|---|---|---|
  | eye (1 + 1 periods, 1 ps) | 5 | 3838 | 2840 |
  | eye25 (1 + 1 periods at 25 Gb/s, 1 ps; 178-256 s a run) | 5 | | 1130 |
  | cal (RATE window, light 40 ns later) | 30 | 5146 | 5250 |
  | ac (gd_max_ps added) | 5 | 133 | 133 |
  | ac25 (6-57 s a run) | 5 | | 120 |
  | noise | 5 | 131 | 131 |
  | noise25 (8-68 s a run) | 5 | | 125 |
  | startup, hbm, model, flow, loop, logic (unchanged) | 21 | 1585 | 1585 |
  | receiver rows in all | | 10833 | 11314 |

  The one-period eye pays back about 1000 core-seconds; eye25, ac25,
  noise25 and the cal bench's RATE window add about 1480, so the ledger
  grows by about 480 to about 11,300, under the 12,000 of DR20, with about
  700 to spare for the ctle and the cells still to be drawn. Keeping
  eye25 at 2 ps would have saved about 330 more, but it failed the 1 mV
  test at slow_hot. Figures to be replaced by the next clean-clone run's.

## ctle (25 Gb/s equalizer, the ctle bench)

The ctle's output common mode is held at its input's by a loop: R_L from a
node TOP that an hv PMOS (MPS) drives, the output common mode sensed by
two 50 kohm resistors across OUTP and OUTN, the input's by two more across
INP and INN, and an npn13G2 error pair with a PMOS mirror on MPS's gate.
The post-amp therefore sits where it sat on REF and SIG, less the
difference in base current (the ctle draws about half the post-amp's).
The pair's VCE is about 0.85 V, so the cell has no cascode and VBCAS2 is
not used. Figures below come from `signoff sim signoff/cutoffset_tia.toml
BENCH --corner C` on commit 66deaeb, or a2ac433 for fast_hot and the ac,
noise and eye runs (the same circuit, with the guess of CTP and CTN moved
into rx_top), with esd_sec1, esd_sec2 and tia_core extracted and the ctle
and the other cells from their schematics, unless a scratch run is named. Scratch "ctle alone" runs drive the ctle from ideal
sources at REF's level into the post-amp and bias_tree.

- **The flat mode rose 1.9 dB from 1 GHz to 5 GHz in the first cut.**
  Cause: the split tails sit at the 0.27 V emitter node, near the knee. An
  hv NMOS of L = 1 um at 3 mA there is 535 ohm in parallel with 0.8 pF at
  100 MHz and about 120 ohm with 0.2 pF at 10 GHz (scratch admittance of
  one 600/1 device at tt), so the tails bypassed R_S from about 1 GHz and
  C_F across R_S only added to it. Fix: tails of L = 0.5 um, mirrored by
  W from a diode of the same L (MDT), whose 100 uA comes from VBN through
  a PMOS mirror; C_F dropped, because the tails' and the open switch's
  capacitance already cancel the output pole. Scratch ctle alone at tt:
  flat within 0.06 dB to 5 GHz with C_S and the switch at their minimum.
- **The local tail bias first sank into a sink.** MBT (VBN) and MDT (the
  diode) were both NMOS on VBT, so VBT sat at 0 V and the pair was off
  (scratch ctle alone, tt). Fix: MPB and MPT turn MBT's current round.
- **A false operating point at slow_hot.** The error pair's PMOS loads were
  4/1 and MPS 200/0.5. At slow_hot the diode could not carry the error
  tail, PD fell to 0.36 V, QE2 saturated, and the loop settled with the
  outputs at 1.60 V against 1.09 V at the input and the post-amp's tail
  node at 0.75 V (scratch receiver, slow_hot). An hv PMOS of L = 0.5 um
  gives 4.0-7.3 uA/um at VSG = 1 V over the corners. Fix: MPD and MPO
  10/1 (VSG about 1.15 V at 50 uA), MPS 1000/0.5; the loop then holds the
  output common mode within 0.5 mV of the input's at all five corners
  (scratch ctle alone).
- **RATE stayed low in the bench's second half.** `alter` took `$&` of a
  vector made after the first op, which is gone once the ac plot is the
  current one, so it set 0 V without a message. Fix: the level is kept in
  a variable (`set`) right after the first op.
- **The operating point at slow_hot took about 2 minutes with the ctle,
  26 s with a guess of CTP and CTN** (scratch receiver op). A `.nodeset`
  of CTP and CTN at 1.1 V beside the ctle's instance in rx_top (commit
  a2ac433) reached every deck, but the cal deck, which starts from zero
  (uic), then stopped at 12.5 fs with "timestep too small" at the
  post-amp's pair on all six samples at tt (`signoff sim ... cal
  --corner tt --samples 6`): ngspice starts a uic transient from the
  guess. Without the line the same sample ran on past the start (its
  first 90 s checked). Fix: the guess is the ctle bench's own
  (`v(xrx.ctp)`, `v(xrx.ctn)`); the solver's decks (ac, noise, eye) want
  it in benches/guess_xrx.inc.
- **No operating point at fast_cold with the ctle (open).** The ctle bench
  at fast_cold and a scratch op of the receiver fail gmin and source
  stepping and run the transient op for minutes; the same deck without the
  ctle converges in 5.5 s without stepping, and the ctle alone converges at
  fast_cold. Tried on scratch copies, each still failing: every ctle net
  guessed at its value from the ctle alone; `.option itl1=1000`; the
  loop opened (MPS's gate held by a source); the switch's bias resistors
  to VSS; the tails on VBN directly (600/1); the four sense resistors
  removed. The ac bench at fast_cold (`signoff sim ... ac --corner
  fast_cold`, commit 1d8bad1) was still in true gmin stepping after 9
  minutes and was stopped. The ac, noise and eye benches at fast_cold are
  therefore expected to lose their operating point with this ctle, and
  the cause is not found.

- **The common-mode loop rang.** With CC at 0.6 pF a 20 mV step of the
  input common mode (100 ps edges, ctle alone with the post-amp) gave an
  output common-mode error of -43, +17, -6, +3 mV at 10.1, 12.3, 14 and
  16 ns, about 30 degrees of phase margin by its decay (scratch transient,
  tt; +19 mV at fast_cold). Fix: CC 1.8 pF (35 um square): -38 mV at the
  edge, then at most +3.7 mV (tt), +5.0 mV (fast_cold) and +1.7 mV
  (slow_hot), within 0.5 mV of the final value 7 ns after the edge; 3.8 pF
  gave no overshoot and settled in about 10 ns. The ctle's own gain
  figures are the same with 1.8 pF (ctle bench, tt, commit 1d8bad1), but
  the receiver's Zt at 100 MHz fell by 0.21 dB (zt10_dbohm 72.21,
  zt25_rel_db -1.51 against 72.42 and -1.72). The path is not checked:
  the signal drives SIG alone, so half of it is common mode, which the
  loop follows on TOP. At slow_hot the same run gives zt10_dbohm 71.05
  and zt25_rel_db -7.63 (against 71.24 and -7.80). The other figures
  below were taken with 0.6 pF.

### Response and the hf25 attempts

The receiver without the ctle's boost is 7.1 dB (tt), 9.7 dB
(slow_cold), 11.5 dB (slow_hot) and 5.3 dB (fast_hot) down at 12.5 GHz
(zt10_rel_db less ctle_lo_12g5_db), so the boost must reach about 8.5 dB
at slow_hot. The stage's ceiling there is set by its gain-bandwidth into
the post-amp's input (146 fF a side, scratch admittance of the post-amp at
tt, about 190 fF a side in all) and by the switch: a wider switch lowers
its on-resistance against C_S but its off-state capacitance lifts the flat
mode.

| attempt | hf25 figure | flat mode | run |
|---|---|---|---|
| R_S 102 ohm, R_L 89 ohm, C_F 150 fF, C_S 0.47 pF, switch 100/0.45, L = 1 um tails | -2.39 dB at tt | +1.9 dB at 5 GHz (tt) | scratch receiver, tt |
| switch 300-800/0.45, C_S 1.9-3.7 pF, R_S 121-160 ohm, R_L 70-76 ohm | boost 6.2-8.1 dB at 12.5 GHz, slow_hot | 1.2-3.0 dB (slow_hot) | scratch ctle alone, slow_hot |
| tails 420/0.5 (7.5 mA, 19.6 mW at 2.625 V) | boost +0.4 dB on the above | 1.3-2.2 dB | scratch ctle alone, four corners |
| chosen: R_S 70 ohm, R_L 57 ohm, C_S 0.92 pF, switch 200/0.45, tails 350/0.5 | -7.80 dB slow_hot, -4.78 slow_cold, -1.72 tt, -0.16 fast_hot | 0.44-0.74 dB | ctle bench, five corners |

hf25 is missed at slow_hot and slow_cold with today's line: a larger
boost from this stage costs the flat mode more than the 0.5 dB budget,
and more current is bounded by the 20 mW budget. The knobs are C_S (CSP,
CSN, the boost's zero), R_S (the boost's height and the DC gain) and the
switch's width.

The ctle bench (RATE low: ctle_gain_db, ctle_flat_db and the curve
relative to 100 MHz; RATE high: ctle_gain25_db and the curve, whose
12.5 GHz point is ctle_boost_db; zt25_rel_db is the receiver's Zt at
12.5 GHz less its 100 MHz value with RATE high):

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| ctle_gain_db | 1.66 | 1.67 | 1.15 | 1.40 |
| ctle_flat_db | 0.44 | 0.51 | 0.74 | 0.48 |
| RATE low at 1, 5, 10, 12.5, 20 GHz (dB) | 0.08, 0.44, -0.11, -0.61, -2.20 | 0.08, 0.33, -0.54, -1.18, -3.05 | 0.07, 0.20, -0.77, -1.44, -3.36 | 0.07, 0.47, 0.16, -0.20, -1.48 |
| ctle_gain25_db | 1.66 | 1.67 | 1.15 | 1.40 |
| RATE high at 1, 5, 10, 12.5, 20 GHz (dB) | 0.82, 5.24, 5.83, 5.43, 3.64 | 1.06, 5.73, 5.76, 5.14, 2.93 | 1.01, 5.04, 4.63, 3.91, 1.57 | 0.60, 4.45, 5.36, 5.15, 3.78 |
| zt10_dbohm, zt25_dbohm | 72.42, 72.42 | 73.33, 73.33 | 71.24, 71.24 | 70.45, 70.45 |
| zt25_rel_db | -1.72 | -4.78 | -7.80 | -0.16 |
| ctle_ocm_v, ctle_icm_v | 1.1141, 1.1139 | 1.1502, 1.1501 | 1.0807, 1.0805 | 1.0508, 1.0504 |
| pa_tail_v | 0.284 | 0.286 | 0.289 | 0.283 |
| ctle_power_mw | 15.9 | 14.7 | 14.7 | 17.0 |

fast_cold gives no figure (no operating point, above). The post-amp's
tail node is 10-30 mV higher than on the first cut (0.255-0.274 V), since
the ctle's base current through R_LPF and R_M is about half the
post-amp's. For the same reason the post-amp pair's VCB at slow_cold moves
from -0.27 V (collectors 0.863 V, REF 1.130 V on the first cut, scratch op)
to about -0.29 V; both are below the plan's -0.2 V.

### Planted fault ctle_switch_gate_on_pkb

MSW's gate on PKB: RBA and RBB hold the switch's source and drain at PKB,
so the switch never turns on. The ctle bench on a patched copy of commit
66deaeb (cells/ctle.sch patched, `make netlists`) gave zt25_rel_db
-7.53 dB at tt and -5.34 dB at fast_hot (against -1.72 and -0.16 dB
unpatched), ctle_boost_db -0.47 and -0.07 dB. In the clean-clone run of
6f85417 hf25 fell to -6.28 to -13.98 dB at the five corners (-8.49 at
tt); hf25 also fails unfaulted at slow_hot and slow_cold, so signoff
cannot count the fault as caught until hf25 is met (`signoff/pending`).

### The switch's bias and rate_shift (a fix found, not landed)

- **Cause.** RBA and RBB hold the switch's source and drain at PKB: at
  VDD with RATE low (junctions reverse biased, less off-state
  capacitance) and at 0 V with RATE high. So each RATE edge swings SA and
  SB by the full supply through C_S (1.8 pF a side) into the pair's
  emitters. The fast part of that kick (about 10 ns) is the pair's
  collector current; the slow part is the pair's base charge into REF,
  whose impedance is R_LPF and C_LPF (a 70-90 ns constant), while SIG
  recovers at once, so the trimmed output moves for some 300 ns. The
  trace of slow_hot sample 2 (the cal run folder of the clean-clone run
  of 6f85417 with the RATE window stretched to 200 ns, scratch): +7.5 mV
  0-10 ns after the rise, -1.23 mV at 80-90 ns, -0.35 mV at 190-200 ns,
  decaying with about 88 ns, and the mirror image after the fall.
- **Attempt 3: a longer window** (the same scratch copies, RATE high
  read 150-200 ns after the rise and the RATE-low window 150-200 ns after
  the fall): rate_shift_mv 0.731 at slow_hot sample 2, 0.592 at slow_cold
  sample 2, 0.274 at tt sample 2 and 0.001 at fast_cold sample 4 (3.855,
  2.534, 0.604 and 1.411 with the 15-35 ns window), for 340 ns more of
  every cal run. Not kept.
- **Attempt 4: RBA and RBB to VSS**, so SA and SB sit at 0 V in both
  modes and only MSW's own channel charge moves at an edge; the ctle then
  has no use for PKB, which leaves the cell. With it (`signoff sim ... cal
  --corner` all five `--samples 6`, the deck unchanged) rate_shift_mv was
  0.0036 to 0.103 mV on all 30 samples (slow_cold sample 4 the largest;
  3.85 at slow_hot sample 2 before): the row met. residual_mv 0.018 to
  2.541, done_cycles 33, dac_spare_mv at least 33.35 and offset_shift_mv
  -1.34 to +0.32, as before. With RATE high the switch is in the state it
  was (SA and SB at 0 V): ac25 gave zt25_rel_db -2.5908 at tt against
  -2.5917. With RATE low the off switch's junctions at 0 V add a little
  capacitance: ac at five corners bw_ghz 10.623, 10.246, 10.305, 10.794,
  11.134 (tt, slow_cold, slow_hot, fast_cold, fast_hot; 10.570, 10.204,
  10.275, 10.740, 11.080 before), peaking_db 0.05-2.13 (0.05-2.07),
  zt_dbohm within 0.006 dB; the ctle bench's ctle_flat_db 0.489, 0.408,
  0.654, 0.526 at tt, slow_cold, fast_cold, fast_hot (0.44-0.60 before).
  The planted fault became ctle_cs_decimal_slip (C_S 3.5 um instead of
  35 um; scratch ac25: zt25_rel_db -8.86 at tt, -14.36 at slow_hot,
  -6.81 at fast_cold). **Not landed**: in the clean-clone run of that
  change (commit e6cd1d8) the noise25 deck at fast_cold found no
  operating point (dynamic and true gmin stepping and source stepping
  failed, then the transient op ran for over 10 minutes); rate_shift
  was met there on all 30 samples. The same run also showed a miss of
  the change itself: benches/tia_core_zt.sp still passed PKB to the ctle,
  so tia_core's own configuration failed ("Too many parameters for
  subcircuit type ctle"). With RATE high the circuit's state is the
  one that converged before, so this is the solver's fragility (op-mismatch
  in `signoff/pending`), not the circuit. Scratch copies of that run
  folder: the RATE-high guesses of eye25 made slow_hot fail as well; KLU
  converged the operating point, but ngspice's noise analysis refuses KLU
  and, after `option sparse`, solves its own operating point again and
  failed the same way. The change was taken back (the ctle as in 6f85417)
  and rate_shift stays in `signoff/pending` with this fix named.

### The 10 Gb/s rows with the ctle (RATE low)

| row | tt | slow_hot | without the ctle (tt, slow_hot) |
|---|---|---|---|
| zt (dBohm) | 72.42 | 71.24 | 70.63, 69.83 |
| bw (GHz) | 9.35 | 8.92 | 9.56, 9.19 |
| peaking_db | 1.38 | 0.12 | 0.96, 0.52 |
| noise irn_ua | 0.686 | 0.824 | 0.672, 0.809 |
| eye_mv, bit_errors | 180.4, 0 | 166.19, 0 | 149.05, 0 at tt (the README's results; 122.19 at fast_hot, the worst) |
| power_mw (eye run) | 67.85 | 62.69 | 51.73 at tt |
| vce_max_v (ctle not listed) | 1.329 | 1.241 | 1.319 at tt |

The figures without the ctle are the same benches on commit 5ef6a6b (zt,
bw, peaking) and the README's results (noise, eye, power, vce). The
ctle's HBTs are at VCE 0.77-0.83 V (pair), 1.12-1.33 V (QE1) and
0.97-1.16 V (QE2) at the operating point from tt to fast_hot (scratch
ctle alone); the eye deck's vce_max_v does not list them yet. The ac,
noise and eye runs at tt reached the solver's operating point after gmin
stepping (the ac deck without the ctle does so at slow_hot too).

### Calibration with the ctle (DR24)

The cal bench at tt on six samples (`signoff sim signoff/cutoffset_tia.toml
cal --corner tt --samples 6 -j 2`, commit 67f06f8, ctle and the other
cells from their schematics, drawn cells extracted): residual_mv
0.61-2.55 (row offset, at most 5), done at 33 cycles, offset_pre_mv -15.5
to -1.3, dac_spare_mv 46.6-61.7, residual in light 0.69-2.43 mV. The
other corners, fast_hot above all (DR24), are not run yet.

### Negative capacitance at the outputs (hf25 and flatness attempts)

The three attempts below add a negative-capacitance pair at the ctle's
outputs to cancel part of the post-amp's input capacitance on R_L, so that
the output pole rises and the boost keeps rising towards 12.5 GHz. QXP
(collector OUTP, base OUTN, emitter XP) and QXN (collector OUTN, base OUTP,
emitter XN) are one npn13G2 of Nx = 1 each, fed by hv NMOS tails of
60/0.5 um on VBT (about 0.55 mA each), with CX between XP and XN. Each
output then sees about -2 CX. The emitters have no DC path between them,
so the pair has no negative resistance at DC, and the ctle's DC path and
offset are unchanged. The pair's current flows through R_L, and the
common-mode loop moves TOP up by about 30 mV to keep the outputs at the
input's level (ctle_ocm_v within 0.3 mV of ctle_icm_v in every run
below).

Scratch runs: the run.sp and cells.spice of a `signoff sim
signoff/cutoffset_tia.toml ctle|ac25|noise --corner slow_hot` run on
commit 55d0b07 (esd_sec1, esd_sec2 and tia_core extracted), with the
ctle's subcircuit in cells.spice edited and, for the other corners, the
model, temperature and supply lines of run.sp set to the corner's, run by
`ngspice -b run.sp` in the same folder. zt25_rel_db from the ctle deck and
from the ac25 deck agree within 0.02 dB.

The receiver's response with RATE high is not a slow roll-off at the
slow corners. In the ac25 run of the committed design at slow_hot (Zt
relative to 100 MHz) it is +4.4 dB at 9.5 GHz, +1.4 dB at 10.5 GHz,
-4.1 dB at 11.5 GHz and -9.1 dB at 12.5 GHz, about 5 dB per GHz, which is
the line's cut-off at Rin = 77 ohm. A boost that lifts 12.5 GHz by 6 dB
more lifts 9-10 GHz nearly as much, so the gain at 12.5 GHz is bought
with peaking25_db. Figures at five corners are given in the order
slow_hot, slow_cold, tt, fast_hot, fast_cold.

| attempt | what changed | ctle_flat_db | zt25_rel_db | peaking25_db | irn_ua (slow_hot) | ctle_power_mw |
|---|---|---|---|---|---|---|
| committed design | none (ctle, ac25, noise by `signoff sim`) | no figure, 0.51, 0.44, 0.48, 0.60 | -9.09, -5.82, -2.52, -0.89, -0.16 | 4.46, 4.92, 5.66, 6.13, 7.36 | 0.823 | 14.7-17.0 |
| 1 | CX 96 fF (8 um square) fixed between XP and XN | 3.26 slow_hot (+2.82 dB at 5 GHz) | -6.90 slow_hot | 7.61 slow_hot | 0.819 | 17.06 slow_hot |
| 2 | CX switched like C_S: CXP and CXN (11.3 um square, about 190 fF each) into a 50/0.45 hv NMOS (MSX) on PK, XA and XB held at PKB by 21 kohm | 0.66 slow_hot | -7.28 slow_hot | 7.16 slow_hot | 0.823 | 17.06 slow_hot |
| 3 | as 2, MSX 30/0.45 | 0.60 slow_hot, 0.75 slow_cold, 0.91 tt, 1.01 fast_hot, 1.16 fast_cold | -7.46, -3.52, +0.28, +1.98, +3.65 | 6.91, 8.24, 9.00, 8.90, 10.45 | 0.823 | 17.06, 17.13, 18.48, 19.73, 19.82 |

Two variants of attempt 3 moved little: MSX 20/0.45 gave ctle_flat_db
0.57 and zt25_rel_db -7.62 at slow_hot, and MSX 20/0.45 with MSW
narrowed to 120/0.45 gave 0.91 and +1.11 at fast_hot.

- **A fixed negative capacitance lifted the flat mode by 3 dB.** It acts
  in both modes, and in the flat mode it also raises the output pole that
  held the emitter node's zero (the tails' and the open switch's
  capacitance) in check, so attempt 1 peaked by 2.8 dB at 5 GHz with RATE
  low. Fix: CX through a switch closed by PK (attempts 2 and 3).
- **The switched pair still acts with RATE low.** XP and XN keep the
  tails' drain capacitance (60 um each) and, through CXP and CXN, the
  open switch's junctions, so each output still sees a few tens of fF of
  negative capacitance. At slow_hot attempt 3 is +0.09 dB at 10 GHz, so
  the droop there is gone, but +0.59 dB at 5 GHz. At the fast corners,
  where R_L is lower and the output pole was already high, it rises to
  +0.99 dB (fast_hot) and +1.15 dB (fast_cold) at 10 GHz, against +0.16
  and +0.32 dB for the committed design. A narrower MSX or MSW
  trims this by about 0.1 dB. Not fixed: the flat mode's corner spread
  (droop at slow_hot, bump at the fast corners) is larger than the
  0.5 dB budget allows once the output pole moves up.
- **The pair's current takes the power to the budget's edge.** With the
  two 0.55 mA tails the ctle draws 19.73 mW at fast_hot and 19.82 mW at
  fast_cold against 20 mW, so more current in the main pair (the other
  way to raise the output pole at the same DC gain) is not available
  beside it.
- **Operating point.** A first try with 40/0.5 tails and CX 54 fF, and
  attempt 3 with MSW 120/0.45, sat in gmin stepping at slow_hot for over
  2 minutes and were stopped. The ctle bench of the committed design at
  slow_hot (`signoff sim signoff/cutoffset_tia.toml ctle --corner
  slow_hot`) was still in dynamic gmin stepping at its first operating
  point after 6 minutes and was stopped. A second run failed dynamic gmin
  stepping after about 14 minutes and was still in true gmin stepping at
  22 minutes when it was stopped, and a scratch copy of the same deck
  went into true gmin stepping, while the scratch copies with the
  pair added reached it in about a minute. The same bench at the other
  four corners ran in 24 s (slow_cold, tt) to 114 s (fast_hot), and at
  fast_cold it now reaches its operating point (the guesses of
  benches/guess_xrx.inc). Not investigated further.

Kept: the committed ctle, unchanged. No attempt meets hf25 at slow_hot
(best -6.90 dB with a flat mode of 3.26 dB), and every attempt that
brings slow_hot and slow_cold closer to -3 dB breaks the flat mode at
more corners than the committed design does (1.16 dB worst against
0.60 dB) and peaks by 7-10 dB near 8-9 GHz, which the 25 Gb/s eye would
pay for. hf25 (slow_hot, slow_cold) and the flat mode stay open. A
line with less cut-off at slow_hot (design notes, ESD line for both
rates) or a second, higher equalizing zero is needed before this stage's
boost can close hf25.

The kept design's figures, from `signoff sim signoff/cutoffset_tia.toml
BENCH --corner C` on commit 95f1867 (the ctle of 55d0b07, esd_sec1,
esd_sec2 and tia_core extracted):

| figure | slow_hot | slow_cold | tt | fast_hot | fast_cold |
|---|---|---|---|---|---|
| ac: zt (dBohm) | 71.05 | 73.12 | 72.21 | 70.23 | 72.63 |
| ac: bw (GHz) | 10.28 | 10.23 | 10.63 | 11.15 | 10.80 |
| ac: peaking_db | 0.20 | 0.14 | 0.28 | 1.52 | 2.16 |
| noise: irn_ua | 0.823 | 0.710 | 0.684 | 0.696 | 0.599 |
| ac25: zt25_dbohm | 71.05 | 73.12 | 72.21 | 70.23 | 72.63 |
| ac25: zt25_rel_db | -9.09 | -5.82 | -2.52 | -0.89 | -0.16 |
| ac25: peaking25_db | 4.46 | 4.92 | 5.66 | 6.13 | 7.36 |
| ctle: ctle_flat_db | no figure | 0.51 | 0.44 | 0.48 | 0.60 |
| ctle: ctle_lo_5g_db, ctle_lo_10g_db | no figure | 0.33, -0.54 | 0.44, -0.11 | 0.47, 0.16 | 0.58, 0.32 |
| ctle: ctle_gain_db, ctle_gain25_db | no figure | 1.67, 1.67 | 1.66, 1.66 | 1.40, 1.40 | 1.99, 1.99 |
| ctle: ctle_power_mw | no figure | 14.75 | 15.90 | 16.99 | 17.05 |
| ctle: ctle_ocm_v less ctle_icm_v (mV) | no figure | 0.13 | 0.16 | 0.44 | 0.22 |
| ctle: pa_tail_v | no figure | 0.286 | 0.284 | 0.283 | 0.270 |

At slow_hot the eye bench gives eye_mv 159.2 with 0 bit errors, power_mw
62.70 and vce_max_v 1.241, and noise25 gives irn25_ua 1.700. The flat
mode misses its 0.5 dB at fast_cold (0.60 dB, +0.58 dB at 5 GHz) as well
as at slow_cold, and the ctle bench at slow_hot gives no figure (above).

## The 25 Gb/s mode joined (rx_top, guess_xrx.inc, hbt_vce.inc, bias_tree, the model bench)

Figures from `signoff sim signoff/cutoffset_tia.toml BENCH --corner C` on
the joined branch (esd_sec1, esd_sec2 and tia_core extracted, the other
cells schematic), or from scratch copies of a run folder's run.sp and
cells.spice run with `ngspice -b`, as each item says.

- **The ac deck lost its operating point at fast_cold once the ctle was
  in** (dynamic and true gmin stepping and source stepping failed, then
  the transient op ran on). The same deck without the ctle converged in
  5.9 s (scratch, op only). Cause, found by bisection on scratch copies:
  a power-up of the receiver at fast_cold (the startup deck, settle_us
  0.165) gave every cell net's value, and starting guesses of all 104 of
  them converged in 2.4 s; guesses of the comparator's nets alone
  converged in 16.8 s, of its last stage alone (O3P, O3N, E3) in 16.4 s,
  and of the ctle's and the bias tree's nets, or of the top-level nets,
  did not. The comparator's hysteresis latch is the old trap (Operating
  point) and the ctle's added nodes were enough to tip the solver at that
  corner. Tried and failing: guesses of every ctle net, noopiter,
  gminsteps 100, srcsteps 100, rshunt 1e10, the TIA's guesses moved to
  fast_cold's levels. Fix: the latch is guessed in one state in
  benches/guess_xrx.inc (O3P at VDD - 0.01 V, O3N at VDD - 0.33 V, E3 at
  VDD - 1.22 V), with the ctle's outputs at 1.1 V. The ac deck then
  converged at all five corners: zt 72.21, 73.12, 71.05, 72.63, 70.23
  dBohm and bw 10.63, 10.23, 10.28, 10.80, 11.15 GHz (tt, slow_cold,
  slow_hot, fast_cold, fast_hot).
- **A guess of CTP and CTN inside rx_top** stopped the decks that start
  from zero (the cal deck at 12.5 fs on six samples), as the earlier
  guesses inside rx_top did. It stays in benches/guess_xrx.inc.
- **The TIA's loop gain at 100 MHz fell from 23.47 to 20.62 dB with the
  ctle in** (loop deck, tt; pm 98.4 to 99.4 degrees), while Q1's
  collector current stayed at 3.87 mA (scratch op) and Rin at 100 MHz moved
  only from 62.0 to 63.5 ohm (ac deck, tt). Not traced to a path; Rin,
  the line's termination, is what the line was sized against, and it
  did not move.
- **The ctle's HBTs are in the VCE list (DR21).** benches/hbt_vce.inc
  lists the pair (QP from CTN to EP, QN from CTP to EN) and the
  common-mode loop's pair (QE1 from PG to EE, QE2 from PD to EE). A
  scratch copy of the ac deck's tt run folder with the list's two passes
  around a 100 ps transient printed vce_max_v = 1.231 V; the same deck
  with CTN held at 2.0 V by a bench source (so QP sees about 1.7 V)
  printed 1.706 V, so a ctle device over 1.5 V is reported.
- **The post-amp pair's collector-base voltage was -0.29 V at slow_cold
  (DR23)**, under the plan's -0.2 V, with or without the ctle: VBCAS2 sat
  0.62 V under VDD there (4.5 kohm of rppd at wcs and the mirrored
  current), not the 0.45 V planned, and the pair's collectors followed it
  down. Fix: R2 of bias_tree 1u/12u (3.2 kohm) for 1u/17u. Scratch
  operating points of the ac deck with 17, 14 and 12 um (five corners):

  | R2 length | VBCAS2 slow_cold / tt / fast_hot | pair VCB slow_cold | slow_hot | pair VCE fast_hot | cascode VCE slow_cold |
  |---|---|---|---|---|---|
  | 17 um | 1.752 / 1.955 / 2.140 V | -0.289 V | -0.246 V | 1.061 V | 1.118 V |
  | 14 um | 1.858 / 2.048 / 2.223 V | -0.183 V | -0.123 V | 1.142 V | 1.013 V |
  | 12 um (kept) | 1.930 / 2.111 / 2.279 V | -0.112 V | -0.041 V | 1.197 V | 0.942 V |

  The post-amp's tail node is unchanged (0.270-0.290 V). The eye decks
  now print the post-amp's lowest tail node and pair VCB over the run
  (pa_tail_min_v, pa_vcb_min_v), so the signal is included.
- **The model follows the ctle.** rx_model has CTLE_GAIN, the ctle's gain
  at 100 MHz with RATE low from a block deck of its own (the ctle driven
  at REF's and SIG's levels, loaded by the post-amp); the tia and lpf
  decks load ref_lpf with the ctle. `signoff sim ... model --corner tt`
  (first ctle, first line): CTLE_GAIN 1.211, zt_err_db 0.016.
- **rate_shift_mv read 0.36-1.13 mV at tt (4 of 6 samples over 0.5 mV)
  with the ctle in** (`signoff sim ... cal --corner tt -j 2`, schematic
  ctle and R2 of 17 um). The trace of sample 2 shows a settling, not a
  shift: OUTP-OUTN jumps from -1.41 to +0.91 mV when RATE rises at
  T0 + 380 ns and decays back toward -1.41 mV with about 35 ns, still at
  -0.64 mV at +415 ns. Cause: RBA and RBB (21 kohm) hold the switch's
  source and drain at PKB, so when RATE rises SA and SB fall by VDD
  through 1.84 pF each with a 39 ns constant, and the mismatch of the two
  halves turns the common kick into a differential one. The same runs:
  offset 0.48-2.58 mV, offset_pre_mv -13.75 to 20.93 mV, dac_spare_mv at
  least 43.4 mV, ctle_offset_mv -2.18 to 8.40 mV, offset_shift_mv -0.86 to
  +0.13 mV (it was -0.33 to -0.05 mV without the ctle).
- **rate_shift_mv over the corners** (`signoff sim ... cal --corner
  tt,slow_cold,slow_hot,fast_cold,fast_hot -j 5`, the switch's bias
  resistors at 3.3 kohm, RATE high read 15-35 ns after it rises against
  the RATE-low windows on both sides; stopped after 26 of 30 runs): tt
  0.02-0.60 mV, slow_cold 1.63-2.53, slow_hot 3.09-3.85, fast_cold 1.12
  and 1.41 (two samples); residual_mv 0.02-2.54 mV on every sample that
  ran. The trace of slow_hot sample 2 shows the kick of RATE's edges
  (+11.9 mV at the rise, -7.0 mV at the fall) decaying with about 20 ns,
  still 1.2 mV 30 ns after the rise: the window shows the settling, not
  the trimmed shift. Not mended here (listed in signoff/pending).
- **eye25 at tt lost its operating point** ("trouble with
  xrx.xbias.xqb2"), while ac25, the same circuit with the default
  reltol, converged. Scratch op-only copies of ac25's run folder with
  eye25's `method=gear reltol=1e-4`: tt failed with itl1 500 and with
  itl1 1000 and 20 gmin steps, and converged in 50 s with guesses of the
  RATE-high states (the seventh level shifter's L and LB, the ctle's
  switch nodes SA and SB at 0 V); with them the other four corners
  converged in 13-55 s. A guess of the ctle's other inner nets, added to
  every deck, made ac25 at tt fail instead, so only eye25 has the
  RATE-high guesses. The same op-only check of the RATE-low decks with
  eye's options converged at all five corners (8-58 s).

## CI time with the 25 Gb/s mode (design review DR20)

Ledger of the clean-clone `.ci/run` of commit 832e66d (eight cores, empty
HOME, `env -i`): seconds from each run folder's deck to its last file,
runs sharing the eight cores, so a run is slower than alone.

| part | runs | core-seconds | seconds a run |
|---|---|---|---|
| cal | 30 | 6739 | 197-258 |
| eye | 5 | 3497 | 659-789 |
| eye25 | 5 | 1838 | 327-443 |
| startup | 5 | 924 | 175-204 |
| hbm | 5 | 667 | 125-144 |
| model | 5 | 547 | 38-208 |
| ac25 | 5 | 330 | 16-114 |
| noise25 | 5 | 326 | 18-112 |
| noise | 5 | 301 | 15-135 |
| ac | 5 | 299 | 16-130 |
| loop | 5 | 71 | 4-26 |
| flow | 1 | 67 | 67-67 |
| logic | 1 | 8 | 8-8 |
| receiver rows in all | 82 | 15615 | |

The total is over the 12,000 core-seconds allowed (ci-ledger in
`signoff/pending`), about 130 minutes on two cores for the receiver's
rows alone. The clean-clone run of 3619e80 an hour earlier (the same
decks but the cal deck's gmin) gave 14,170 with the same split, so the
spread between two runs is about 10%. Paybacks: the one-period eye
(warm-up and one measured period) took the 10 Gb/s eye from 3,838 to
3,497 core-seconds although every run now carries the ctle, and eye25
(1,838) is the addition it was meant to pay for; ac25 and noise25 (656)
and the cal deck's longer RATE window (about 5%) have no payback yet.
The ctle adds about 15% to every receiver deck (startup 706 to 924,
hbm 434 to 667, cal 5,146 to 6,739). Candidates not yet tried: the
startup deck to 13 us of the 16 (settle_us is 0.26 us at most), and a
RATE window inside the cal runs' existing dark time instead of after it.
- **The circuit faults rf_w_l_swapped and cf_decimal_slip stalled in the
  solver's operating point** in the clean-clone run of 832e66d (the ac
  deck at tt and slow_cold, over 9 minutes each), while the nominal
  receiver converged at every corner. Scratch op-only copies of the
  stalled run folders: cf_decimal_slip at tt converged in 10 s with the
  comparator's latch guessed symmetrically (O3P and O3N both at
  VDD - 0.17 V) and in 18 s with no latch guess; rf_w_l_swapped at
  slow_cold did not converge in 200 s with the symmetric guess. The
  nominal ac deck converged with the symmetric guess at all five corners
  (10-49 s), and the RATE-high deck with eye25's options at tt, slow_hot
  and fast_cold (37-70 s). Kept: the symmetric guess. Not run: a whole
  clean-clone CI run with it, and the faulted decks at the other corners;
  rf_w_l_swapped at slow_cold stays open.

### Paybacks after the run of 832e66d (DR20)

Figures from `signoff sim signoff/cutoffset_tia.toml BENCH --corner C
--out build/runs/NAME` (esd_sec1, esd_sec2 and tia_core extracted, the
other cells schematic) or from `ngspice -b` on scratch copies of such run
folders, with six to nine runs on the eight cores, so seconds are one
thread's under about the load of CI.

- **KLU as the linear solver** in eye, eye25, hbm, startup, ac, ac25 and
  the model bench's receiver deck (the cal deck had it already). Scratch
  copies of the eye deck's tt and slow_hot run folders: eye_mv 197.376
  and 164.747, bit_errors 0, power_mw and vce_max_v the same to the
  printed digit with either solver; 496 s against 1145 s at tt and 456 s
  against 1265 s at slow_hot (Sparse, ngspice's default). With KLU at five
  corners: eye 493-525 s a run (eye_mv 217.72, 199.93, 155.71 at
  slow_cold, fast_cold, fast_hot), eye25 199-239 s (eye_mv 102.24, 67.56,
  28.40, 125.41, 103.88 at tt, slow_cold, slow_hot, fast_cold, fast_hot,
  as in the run of 832e66d), hbm 90-104 s (vin_peak_v 1.98-2.40 V), ac
  33-54 s and ac25 35-54 s (zt_dbohm 72.369 at tt and 70.39 at fast_hot,
  zt25_rel_db -2.59 at tt and -8.99 at slow_hot, as before). noise and
  noise25 keep Sparse: ngspice stops a noise analysis under KLU ("Noise
  simulation is not (yet) supported with 'option KLU'").
- **The startup run is 13 us** (16 before): settle_us 0.212, 0.258,
  0.224, 0.177, 0.159 us (tt, slow_cold, slow_hot, fast_cold, fast_hot),
  the figures of the 16 us run, with KLU.
- **The faulted ac decks with KLU** (scratch copies of the faulted run
  folders of an earlier clean-clone run, same cells, with this ac deck):
  cf_decimal_slip converged at all five corners in 12-42 s (bw_ghz
  0.19-0.23, caught), postamp_tail_width_slip in 9-34 s (zt_dbohm
  54.6-60.6, caught), rf_w_l_swapped at four corners in 10-33 s (zt_dbohm
  50.9-53.8) while at tt the operating point failed in 59 s (NaN in every
  node; with Sparse the same deck stalled for over 9 minutes). Op-only
  copies of that tt deck converged (TIA_OUT 1.148 V) with the receiver's
  guesses of TIA_OUT, REF and SIG at 0.9 V instead of 1.13 V, or with no
  guesses inside the receiver, and failed with noopiter. Not adopted here:
  benches/guess_xrx.inc is shared by every deck that solves an operating
  point, and a change needs them all re-run at five corners; the fault
  stays listed in `signoff/pending`.
- **Tried and not kept:**
  1. The cal deck's T0 from 5 us to 3 us (the same 2 us ramps): at tt,
     no mismatch, 31,521 iterations against 34,540 (9% fewer), the same
     figures within 0.012 mV (offset_pre_mv 0.0355 against 0.0475,
     residual_mv 1.97724 against 1.97873, rate_shift_mv 0.2335 against
     0.2331); ramps of 1 us and T0 at 2.5 us took 32,101. Over five
     corners and six samples, tt sample 5 stopped at the comparator's
     snap ("timestep too small" at xrx.xcmp.xq3n, T0 - 11 ns, the code's
     step back to 100000), the other 29 ran (residual_mv 0.02-2.54,
     done_cycles 33). Reverted: T0 stays at 5 us.
  2. The startup deck at a 10 ns maximum step: fast_cold stopped at the
     comparator's snap at 10.28 us; the other corners gave settle_us
     within 0.007 us of the 2 ns runs. Reverted.
  3. The cal deck's clock with no breakpoints (a tanh of a sine, the same
     100 ps edges) or with 300 ps edges, to T0 + 100 ns: 15,728 and 15,190
     iterations against 14,401. About 40 time points a clock edge come from
     the kit buffer's own edge at XSPICE's trtol of 1, not from the
     source's breakpoints.
  4. XSPICE's trtol at 2 and 3 (`set xtrtol` in .spiceinit; an `option
     trtol` in the deck is overridden): 12,848 and 12,044 iterations to
     T0 + 100 ns against 14,401. Not adopted: it is a setting of every
     simulation (signoff's [spice] init) and moves the steps at the
     comparator's snap, where trtol 7 stopped runs before (Co-simulated
     calibration).
- **Where the time goes.** A cal run at tt (T0 3 us form, iterations):
  power-up 20%, the bench's code sequence 14%, the search 52%, the RATE
  window 6%, the light 8%; device loading is 80% of a run. Scratch decks of
  200 devices: 5.8 us an iteration for an hv NMOS (PSP103) and 2.4 us for
  an npn13G2. The receiver holds 532 MOSFETs, 234 of them in the
  extracted ESD sections (one a drawn finger) and 70 in extracted
  tia_core, and 355 HBTs, 322 of them in the comparator: the line's
  clamp devices cost about a third of every receiver deck's time.
- **Ledger of the clean-clone `.ci/run` of commit 6f85417** (eight cores,
  empty HOME, `env -i`; "CI took 1761 s", exit 0; the spec check 1544 s,
  the faults check 116 s): seconds from each run folder's deck to its last
  file, runs sharing the eight cores.

  | part | runs | core-seconds | seconds a run | run of 832e66d |
  |---|---|---|---|---|
  | cal | 30 | 6447 | 186-263 | 6739 |
  | eye (KLU) | 5 | 2700 | 496-574 | 3497 |
  | eye25 (KLU) | 5 | 828 | 142-183 | 1838 |
  | startup (KLU, 13 us) | 5 | 470 | 86-98 | 924 |
  | noise | 5 | 354 | 21-115 | 301 |
  | hbm (KLU) | 5 | 334 | 62-71 | 667 |
  | model (receiver deck with KLU) | 5 | 242 | 26-64 | 547 |
  | noise25 | 5 | 207 | 11-64 | 326 |
  | ac (KLU) | 5 | 128 | 11-42 | 299 |
  | ac25 (KLU) | 5 | 75 | 6-23 | 330 |
  | flow | 1 | 56 | 56 | 67 |
  | loop | 5 | 55 | 3-20 | 71 |
  | logic | 1 | 8 | 8 | 8 |
  | receiver rows in all | 82 | 11903 | | 15615 |

  The total is under the 12,000 of DR20, by 97 core-seconds: two clean-clone
  runs of the same decks have differed by about 10% (3619e80 and 832e66d
  above), so the margin is inside that spread. **The next clean-clone run
  of the same decks** (commit decfa67, which changed only documents and
  `signoff/pending`; "CI took 1985 s", exit 0, the spec check 1743 s)
  gave 13,368: cal 7130, eye 2595, eye25 1174, startup 600, hbm 477,
  noise 368, model 330, noise25 289, ac 148, ac25 112, flow 70, loop 67,
  logic 9. The machine is a virtual one whose host load is not seen from
  inside (load average 0.9 after the run, nothing else of this project
  running), so 11,903 and 13,368 bracket the ledger of these decks; it is
  not under 12,000 with a margin, and ci-ledger stays in
  `signoff/pending`. A third run (commit f86768f, documents only since
  decfa67; "CI took 2297 s") gave 15,567: cal 8403, eye 2934, eye25 1415,
  startup 681, hbm 592, model 375, noise25 363, noise 349, ac25 140, ac
  125, loop 96, flow 81, logic 13. The paybacks are KLU (about
  3,700 core-seconds over eye, eye25, hbm, startup, ac, ac25 and the model)
  and the shorter startup run; the cal deck, unchanged, is now 54% of the
  total. On two cores the receiver's rows would take about 100 minutes
  (11,903 / 2 s), and the build, `make test` (163 tests in about 55 s),
  the faults and the three drawn cells' configurations add about 10, so the
  whole `.ci/run` is estimated at 110 minutes of the 120, and at about 122
  with the 13,368 of the run of decfa67: estimates from these runs, not a
  two-core run. The faults check fell from 1757 s to 116-143 s of wall
  time, since no faulted deck stalls in the solver any more.

## Merged extracted netlists (scripts/merge_fingers.py, `make merged`; design review DR32, DR35)

Magic extracts one MOSFET a finger. `make merged` takes each drawn cell's
netlist from `signoff extract` and writes build/merged/CELL.spice, in which
the parallel fingers of each device are one instance. Fingers merge when
they share the model, w, l, the gate and bulk nets and the pair of drain
and source nets in either order. The instance keeps the finger's w, sets
m to the number of fingers, and gives each junction the fingers' area and
perimeter summed on that net and divided by m, since the kit's wrapper
multiplies every instance quantity by m. Capacitors, resistors, HBTs and
MIMs are copied unchanged, so all of Magic's wiring capacitance stays.
Every configuration that uses the drawn cells names these netlists
(`extracted = "build/merged/{cell}.spice"`), and signoff's lvs check
passes with them (2 devices in each section, 13 in the core).

| cell | MOSFETs from Magic | merged instances |
|---|---|---|
| esd_sec1 | 104 | NMOS m = 60, PMOS m = 44 |
| esd_sec2 | 130 | NMOS m = 100, PMOS m = 30 |
| tia_core | 70 | MT m = 40, MB m = 30 |

The receiver's decks drop from 6,858 to 4,772 circuit equations.

### Why m, not a summed width

The trial merge in the kit notes summed the widths into one instance and
moved the receiver's bw at tt from 10.57 GHz to 9.94 GHz with ng set to the
finger count, and to 10.44 GHz without ng. Both forms were rebuilt from
the extracted sections and compared with Magic's fingers in a scratch ac
deck of the section alone (Y of IO held at 0.9 V, 0.1 to 30 GHz, mos_tt,
2.5 V, 27 C).

| esd_sec1 netlist | C at 1 GHz (fF) | C at 10 GHz (fF) | G at 10 GHz (mS) |
|---|---|---|---|
| Magic's 104 fingers | 225.32 | 225.16 | 0.167 |
| w summed, ng = 1 | 214.55 | 210.93 | 0.347 |
| w summed, ng = finger count | 223.17 | 207.25 | 1.110 |
| w of a finger, m = finger count | 225.32 | 225.16 | 0.167 |

esd_sec2 behaves the same way (309.23 fF at 10 GHz with Magic's fingers,
286.48 with ng = 1, 275.69 with ng set, 309.23 with m). The last form
equals the fingers at every frequency to the printed digit, at tt and at
mos_ss, 2.375 V, 85 C. The causes, each confirmed with a scratch copy of
the kit's card:

- **One wide finger (ng = 1)** gets the gate resistance of its whole
  width, RSHG (W/3/NGCON)/(NGCON L), about 1 kohm for 300 um against about
  1 ohm for sixty 5 um fingers in parallel. It cuts the gate-off devices'
  overlap capacitance off above 1 GHz. With rshg = 0 in the copy the
  loss fell to 2.7 fF at 10 GHz. The rest is rgo (35 ohm once instead of
  in 60 parallel fingers) and the gate-edge length (one effective width
  instead of 60, about 1% of it moved to the STI edge).
- **ng set to the finger count** makes the bulk and well resistances ng
  times the fingers'. The card already writes rbulko and rwello as
  0.002 ng/w, and PSP multiplies them by nf again for each finger, so
  esd_sec1's NMOS sees 400 ohm of bulk resistance instead of 6.7 ohm, in
  series with every junction. rgo is multiplied by nf the same way. With
  rbulko and rwello without the ng and rgo divided by ng in the copy, this
  form equalled the fingers. Mending the bulk alone left 3.0 fF at 10 GHz,
  and mending rgo alone left 13.4 fF.
- **The junction series resistance** (rjunso, rjundo at 5000 l/w of the
  instance's w, times nf for each finger, over m nf fingers) comes out the
  same in all three forms. PSP's junction (swjuncap = 3) takes AS/nf as
  the bottom area, PS/nf less the effective width as the STI edge and the
  effective width as the gate edge of each finger. That is linear in the
  areas and perimeters, so per-finger means with m reproduce the sum of
  fingers of unequal ends.

Because each merged device has one mismatch draw, like the schematic's
m x ng devices, its threshold spread follows the kit's 1/sqrt(m l w),
while its l and w draws are shared by all fingers. Sample-by-sample figures
with `--samples` therefore differ from those of Magic's fingers, as they
differ from the schematic's. No mismatch run was made here.

### Receiver and cells, merged against Magic's fingers

`signoff sim signoff/cutoffset_tia.toml BENCH --corner C` with the merged
netlists, and the same with a copy of the configuration without the
extracted keys (signoff's own Magic extraction), no mismatch. esd_sec1,
esd_sec2 and tia_core are extracted, the other cells simulated from their
schematics. The figures agree to the last printed digit, far below what a
tighter-tolerance run would move them (about 0.02 dB of zt, 0.05 GHz of bw
and 0.002 uA of irn), so no tighter run was made.

| bench | figure | tt | slow_hot | merged less fingers |
|---|---|---|---|---|
| ac | zt_dbohm | 72.3686 | 71.2146 | 0 |
| ac | bw_ghz | 10.5704 | 10.2748 | 0 (1e-6 GHz at slow_hot) |
| ac | peaking_db | 0.16337 | 0.08812 | 0 |
| ac | rin_ohm | 65.564 | 81.3998 | 0 (1e-5 ohm at slow_hot) |
| ac | zt1g_dbohm | 72.4413 | 71.2616 | 0 |
| ac | gd_spread_ps | 20.2403 | 14.2618 | 0 |
| ac | gd_max_ps | 103.537 | 163.323 | 0 |
| ac25 | zt25_rel_db | -2.59168 | -8.99387 | -1e-5 dB |
| ac25 | bw25_ghz | 12.6248 | 11.3114 | 0 |
| ac25 | peaking25_db | 5.57245 | 4.44482 | 0 |
| noise | irn_ua | 0.683623 | 0.822805 | 0 |
| noise | onoise_mv | 2.87436 | 2.68325 | 0 |
| eye | eye_mv | 197.376 | not run | 0 |
| eye | power_mw | 67.8564 | not run | 0 |
| hbm | vin_peak_v | 2.16171 | not run | -1e-5 V |
| hbm | ib_q1_peak_ma | 114.692 | not run | 0 |

The eye run at tt had 0 bit errors either way. hbm's q1_dtemp_peak
differed by 0.001 K and ib_q1_peak_neg_ma by 0.0005 mA (0.333946 against
0.333437).

The drawn cells' own rows (`signoff sim signoff/CELL.toml BENCH --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2`) are equal at all five
corners: esd_sec1 cap 221.07 to 230.52 fF, esd_sec2 cap 304.78 to
315.30 fF, tia_core zt 59.301 to 60.713 dBohm. The whole runs `signoff run
signoff/esd_sec1.toml -j 2` (22.9 s), esd_sec2 (15.8 s) and tia_core
(12.8 s) gave SIGNOFF PASS, with the layout fault esd_nmos_drain_via_missing
caught by lvs.

Time of one run, from the runs above (two runs at once beside other
workers' runs on the eight cores). Iterations and time points come from
`ngspice -b` on copies of the same run folders with `rusage all` added,
timed whole.

| bench, corner | signoff sim s, merged | signoff sim s, fingers | ngspice s, merged | ngspice s, fingers | iterations, merged | iterations, fingers |
|---|---|---|---|---|---|---|
| ac, tt | 17.6 | 27.2 | 16.6 | 24.9 | 7018 | 5778 |
| ac, slow_hot | 6.9 | 8.8 | 3.4 | 8.7 | 1028 | 1324 |
| ac25, tt | 18.1 | 26.5 | 17.3 | 28.5 | 7018 | 5876 |
| ac25, slow_hot | 5.8 | 8.8 | 3.5 | 7.6 | 1028 | 1324 |
| noise, tt | 21.6 | 69.3 | 22.0 | 76.6 | 6344 | 7076 |
| noise, slow_hot | 11.6 | 55.3 | 9.4 | 53.7 | 1380 | 6542 |
| eye, tt | 226 | 432 | 241 | 422 | 84,511 | 85,393 |
| hbm, tt | 41.6 | 76.3 | 45.3 | 82.1 | 5323 | 5258 |

The eye run has 26,877 time points either way, and an iteration costs
2.85 ms merged against 4.95 ms with the fingers (42% less); hbm took 2122
and 2104 time points. The operating point takes a different path in the
ac, ac25 and noise decks (the solver's gmin stepping, as in op-mismatch):
at tt the merged netlist needed more iterations, and at slow_hot the
noise deck's dynamic gmin stepping converged with it where the fingers
needed true gmin stepping. The cells' own rows at five corners took 2.5
against 2.8 s (esd_sec1), 2.1 against 3.2 s (esd_sec2) and 6.3 against
12.5 s (tia_core).

### Build and faults

`signoff extract` with a configuration that names `extracted` hands back
that netlist, not Magic's, so `make merged` extracts through
layout/extract.toml, which has no extracted key, into build/magic. On a
layout that does not match its schematic `signoff extract` fails and
writes nothing. The merged netlists are therefore a target of their own:
`layout` still only draws the GDS, so the layout fault's build (`make
layout`) succeeds and its lvs run on the patched GDS fails as it should.
The circuit faults rf_w_l_swapped, cf_decimal_slip and
postamp_tail_width_slip build `make netlists layout merged`, so each
faulted run simulates the merged netlist of its own patched layout. On
scratch copies with the rf_w_l_swapped and cf_decimal_slip patches the
merged tia_core carried RF with w and l exchanged (w 3.8 um, l 1 um) and
C_F at 26 um. `.ci/run`,
`make eye`, `make signoff`, cal-plot, esd-sparam and model-params build
`merged` too.

## CI within its bound (design review DR27, DR30, DR32, DR35)

### Profile in iterations

One cal run and one eye run at tt, each cut at the end of every phase
(copies of the run folders of `signoff sim signoff/cutoffset_tia.toml cal
--corner tt` and `... eye --corner tt` at commit ec59c7c, ended by `tran`
at each phase's end, with ngspice's `rusage`; esd_sec1, esd_sec2 and
tia_core extracted with one MOSFET a finger, the other cells schematic;
8 to 10 ngspice runs on the eight cores). The cal run is tt sample 1.

| cal phase | simulated | time points | iterations | share | seconds |
|---|---|---|---|---|---|
| power-up, supply ramps | 0-2 us | 1394 | 4522 | 13% | 19.9 |
| power-up, settling | 2-4.88 us | 1532 | 4434 | 13% | 24.3 |
| bench sequence (codes 100000, 000000, 111111; clock from T0 - 25 ns) | 4.88-5.02 us | 1395 | 4657 | 13% | 22.5 |
| search, RST_N's release to DONE | 5.02-5.345 us | 5015 | 15869 | 45% | 88.6 |
| after DONE: residual, RATE window | 5.345-5.46 us | 1019 | 3406 | 10% | 20.7 |
| light | 5.46-5.99 us | 718 | 2437 | 7% | 17.9 |
| whole run | | 11073 | 35325 | | 193.8 |

The power-up and the light part are held to the 2 ns maximum step (1440
and 265 points at least), which the comparator's snap set (DR27). In the
search a clock period costs 126 points, 85 of them within 0.5 ns of the
clock's two edges (42 an edge, the kit clock buffer's output at XSPICE's
trtol of 1), and 17 more where the new code reaches the DAC.

| eye phase | simulated | time points | iterations | seconds |
|---|---|---|---|---|
| operating point at 25 uA | | | 4478 | |
| warm-up period | 0-13.2 ns | 13597 | 40645 | 213.8 with the operating point |
| measured period | 13.2-26.1 ns | 13280 | 40270 | 191.4 |
| whole run | | 26877 | 85393 | 405.2 |

The eye is held to its 1 ps maximum step (3.0 iterations a point).

One iteration cost 5.5 ms in the cal run and 4.7 ms in the eye run, 76 to
80% of it in loading the devices. With the merged netlists (above) an
eye iteration costs 2.85 ms against 4.95 ms, the circuit having 4,772
equations instead of 6,858. So the order of work is: the merged
netlists, then the steps that hold each deck's points (the eye's 1 ps,
the cal deck's 2 ns and trtol of 1), then the cal deck's power-up.

### The eye decks' maximum step

Scratch copies of the eye deck at tt and slow_hot (`signoff sim` on a
clone of commit 16f137a, unmerged cells), against the committed 1 ps:

| eye deck | eye_mv tt | eye_mv slow_hot | power_mw tt | vce_max_v tt | iterations tt | seconds tt |
|---|---|---|---|---|---|---|
| 1 ps, reltol 1e-4 (as committed) | 197.376 | 164.747 | 67.8564 | 1.32519 | 85393 | 405 |
| 2 ps, reltol 1e-4 | 197.408 | 164.796 | 67.8564 | 1.32519 | 47282 | 232 |
| 2 ps, reltol 1e-3 | 197.432 | 164.886 | 67.8573 | 1.32518 | 42785 | 226 |
| 5 ps, reltol 1e-4 | 197.041 | 164.470 | 67.8564 | 1.32515 | 36076 | 186 |

The eye deck takes 2 ps at reltol 1e-4: eye_mv within 0.05 mV, power and
vce to the printed digit. reltol 1e-3 and 5 ps each move a printed digit
of power_mw or vce_max_v, for 9% and 24% fewer iterations. The 25 Gb/s
eye is not as forgiving: at 2 ps eye_mv read 98.19 mV at tt and
24.13 mV at slow_hot against 102.24 and 28.40 at 1 ps (118 s against
177 s a run at tt), so eye25 keeps 1 ps.

### The hbm deck's maximum step

Scratch copies of the hbm deck's run folders (merged cells, commit
04f33cf), with only the maximum step changed:

| step | vin_peak_pos_v tt | vin_peak_neg_v tt | ib_q1_peak_pos_ma tt | vin_peak_pos_v slow_hot | vin_peak_neg_v slow_hot | q1_dtemp_peak slow_hot | seconds tt |
|---|---|---|---|---|---|---|---|
| 0.2 ns (before) | 2.16171 | 2.01223 | 114.692 | 2.39898 | 2.14252 | 461.10 | 37 |
| 0.5 ns | 2.16195 | 2.01256 | 114.719 | 2.39927 | 2.14285 | 461.23 | 19 |
| 1 ns | 2.16235 | 2.01359 | 114.756 | 2.39946 | 2.14398 | 461.42 | 30 |

The deck takes 0.5 ns: the voltages move by 0.3 mV and Q1's current by
0.03 mA (the 1 ns run's seconds were taken on a busier machine).

### The cal deck's settings and the clock

With the comparator's slower latch (Comparator, above) the cal deck steps
at most 10 ns with no gmin at XSPICE's trtol of 1. Other settings tried,
on the merged cells with that comparator (`signoff sim` on scratch
clones; iterations from `rusage`):

| form | samples that ran through | largest change against 2 ns, trtol 1 (mV) | iterations at tt |
|---|---|---|---|
| 2 ns, trtol 1, gmin 1e-11 (reference) | 6 of 6 at tt | | 34965-36577 |
| 5 ns, trtol 7 (`set xtrtol=7` before `tran`), no gmin | 28 of 30: slow_hot samples 2 and 3 stopped at T0 - 45 ns, where the code steps from 000000 to 111111 ("timestep too small" at xrx.xcmp.xq3n) | 0.030 (rate_shift_mv, tt sample 4) | 20457-21266 |
| 10 ns, trtol 7, no gmin | 2 of 6 at tt: four stopped in the power-up (xq3n, 2.2 us) | | |
| 10 ns, trtol 1, no gmin (kept) | 30 of 30 | 0.032 | 29898-31657 |
| 10 ns, trtol 1, reltol 1e-3, no clock buffer | stopped at tt (nominal) | | |

trtol 7 would save another 30% of the iterations but stops on two of the
30 samples. A diagnosis copy of slow_hot sample 2 (5 ns, trtol 7) ran
through with the self-heating of S2's pair and followers (QEP, QEN, Q2P,
Q2N) off, and stopped with it off in S3 alone or in S1 alone (and, with
it off in every comparator HBT, at the post-amp's cascode QCN), so the
remaining stop is the kit's self-heated npn13G2 meeting a Newton step in
S2 when the code swings the comparator's input by 130 mV (the NaN that
op-mismatch traces, Operating point). Not mended; trtol stays at 1.

The profile pointed at the clock: 85 of the search's 126 time points a
period lay within 0.5 ns of its two edges, at the kit buffer (sg13g2_buf_2)
that stood between the 50 ohm source and the adc bridge. The clock
drives nothing of the receiver, only cal_fsm's clock pins (48 fF), so it
now reaches the bridge from its 50 ohm source and that load alone. At tt
(nominal, merged cells, 10 ns, trtol 1) the run took 22,583 iterations
against 30,211 with the buffer, with offset_pre_mv and dac_step_mv
unchanged, residual_mv 1.97683 against 1.97741, residual_light_mv
2.52913 against 2.51477, offset_shift_mv -0.5523 against -0.5374 and
rate_shift_mv 0.26005 against 0.26029.

The same run cut at each phase's end (iterations): supply ramps 3,470,
settling 1,745, bench sequence 3,656, search 9,056, after DONE 2,696,
light 1,960. A clock period of the search still costs about 91 points,
30 at each edge of the 50 ohm source into the bridge and 13 where the new
code reaches the DAC.

The power-up stays. Its 5,215 iterations at 10 ns are a quarter of the
run, and the dark operating point is now found on every sample
(Operating point: The bleed's resistor), so the run could start there;
but the cal bench judges a power-up trim, whose start from unpowered
supplies is part of what it shows, and the budget holds without the cut
(Two clean-clone runs, below).

### Two clean-clone runs

`.ci/run` on fresh clones with an empty HOME on the eight cores, nothing
else running (`env -i PATH=... HOME=<empty folder> bash .ci/run`). The
ledger is the one `.ci/run` printed (scripts/ci_ledger.py: a run's
seconds from its command line's stamp to the last file it or its post
script wrote; one ngspice thread a run).

| bench | 9274b4b: runs | 9274b4b: core-s | 8d29ffd: runs | 8d29ffd: core-s |
|---|---|---|---|---|
| cal | 30 | 2795 | 30 | 2607 |
| eye | 5 | 715 | 5 | 681 |
| eye25 | 5 | 580 | 5 | 613 |
| model | 5 | 305 | 5 | 304 |
| startup | 5 | 163 | 5 | 172 |
| hbm | 5 | 133 | 5 | 144 |
| ac | 5 | 76 | 5 | 66 |
| noise | 5 | 74 | 5 | 65 |
| flow | 1 | 66 | 1 | 71 |
| noise25 | 5 | 64 | 5 | 61 |
| ac25 | 5 | 62 | 5 | 69 |
| logic | 1 | 11 | 1 | 11 |
| loop | 5 | 8 | 5 | 8 |
| faults (four circuit faults' runs and builds, the logic fault) | 26 | 498 | 26 | 583 |
| esd_sec1, esd_sec2, tia_core (drc, lvs, pex, own rows, the layout fault's build) | 27 | 37 | 27 | 38 |
| every configuration | 132 | 5585 | 132 | 5495 |
| "CI took" | | 864 s | | 848 s |

Both runs ended SIGNOFF OPEN (receiver) and SIGNOFF PASS (the three
drawn cells), exit 0, with the same figures to the printed digit. The
cal runs took 84-101 s (93 s on average) and 66-107 s (87 s) a run, the
architecture's "near 90 s"; the eye 132-153 s, eye25 114-127 s. Against
the run of ec59c7c (20,432 core-seconds for the receiver's rows alone,
cal 11,225) the receiver's rows took 5,052 and 4,874. At the 70% slower
end of this machine's speed the total would be about 9,500, inside the
10,000; on two cores about 46 minutes of signoff runs plus the build
and the tests.

A third run, of 2ee2924 (C_MBD's note and one layout box redrawn, the
same extracted netlist), ended the same way with the same figures:
5,839 core-seconds (cal 2,868), "CI took 913 s".

A run before these (0f17d84, the 2 pF C_MBD) failed only in the model
bench: its receiver deck, on KLU, found no operating point at tt, as the
ac deck had; it runs on Sparse since 92f46d2. That run took 4,971
core-seconds and 773 s.

Figures of the run of 8d29ffd against the README's earlier run (6f85417,
the same rows and corners; both with esd_sec1, esd_sec2 and tia_core
extracted): zt 72.35 / 70.38 (tt / worst) against 72.37 / 70.39 dBohm, bw
10.61 / 10.24 against 10.57 / 10.20 GHz, noise 0.682 / 0.820 against
0.684 / 0.823 uA, eye 197.38 / 155.71 against 197.38 / 155.71 mV, power
67.77 against 67.86 mW (R_MBD's drop moves MB's current), vce 1.325 /
1.413 V both, stability 95.3 / 90.5 against 95.7 / 90.9 deg, startup
0.212 / 0.258 us both, model_zt 0.113 / 0.163 against 0.093 / 0.158 dB,
hbm 2.16 / 2.40 V both, zt25 72.30 / 70.34 against 72.32 / 70.34, hf25
-2.56 / -9.10 against -2.59 / -8.99 dB, eye25 102.21 / 24.82 against
102.24 / 28.40 mV, noise25 1.320 / 1.696 against 1.323 / 1.698 uA,
power25 67.87 against 67.95 mW, vce25 1.285 / 1.378 against 1.286 /
1.379 V. The offset rows (residual 0.08-3.02 mV, rate_shift 0.15-3.95 mV)
are on other mismatch draws than before: the merged netlists and R_MBD
change the devices that draw them (untrimmed offset -26.0 to +46.9 mV
against -18.0 to +28.9).


## TIA loop at every unity crossing (the loop bench, tia_core's C_LS; design review DR36)

- **The phase margin was read at the loop gain's first unity crossing
  only.** Cause: the loop deck's `meas ... when tmag=1 fall=1` stopped at
  the first falling crossing (2.87 GHz, 90.5 deg at slow_hot), while the
  line's resonance lifts |T| above unity again from 7.8 GHz and it falls
  through unity a last time at 10.0 GHz with 43.9 deg (tia_core with four
  C_LS devices, 33 pF, extracted). Fix: the deck writes T to loop.dat and
  scripts/loop_pm.py judges every crossing, falling or rising, and prints
  the smallest margin as pm_deg (tests/test_loop_pm.py). 100 points a
  decade gives 43.902 deg at slow_hot against 43.898 at 1000 points a
  decade.
- **43.9 deg at slow_hot at the last crossing, against 45.** Cause: the
  drawn core put 0.209 pF from TAP to VSS (Cw55 of the extracted netlist),
  most of it the Metal5 lower plates of C_LS's four 74 um cmim devices.
  Above C_LS's corner TAP and FB move with OUT, so the plates load the
  follower's emitter, whose output impedance is inductive (R_C over Q2's
  beta), and the resonance costs the phase near 10 GHz. Fix: C_LS of three
  devices (24.8 pF, 0.162 pF from TAP to VSS extracted), which moves the
  R_LS doublet from 31-36 MHz to 41-48 MHz. The cell is 23,125 um2 and
  passes `signoff run signoff/tia_core.toml` (DRC 0, LVS match, zt
  59.38-60.76 dBohm).
- **Every step that raises the margin lowers hf25 at tt.** The loop's
  resonance is also what peaks Zt near 10-12 GHz with RATE high, and a
  smaller C_LS lifts Zt at 100 MHz, to which hf25 is referred. hf25 at tt
  was -2.56 dB with four devices, 0.44 dB inside its row, so the margin
  could only be bought within that (the table below).
- **Two C_LS devices drawn (16.5 pF), left out.** The loop met at every
  corner (55.99 tt, 53.85 slow_cold, 50.50 slow_hot, 60.83 fast_cold,
  55.48 fast_hot deg; 49.4-63.5 at the six crossings), eye25 rose to
  47.00 mV at slow_hot (24.82) and hf25 at slow_hot to -8.33 dB (-9.10),
  but hf25 at tt fell to -3.28 dB, a row met there before, and in the
  clean-clone run of that commit the noise25 deck at tt lost its
  operating point (gmin and source stepping failed, the transient op
  still running at signoff's 30-minute time-out). Also from that run:
  eye25 fast_cold 116.27 (127.67) and fast_hot 98.02 (104.91) mV,
  rate_shift 0.007-3.58 mV.
- **The AC and noise sweeps at tt ran for over 600 s with three devices.**
  Cause, found on scratch copies of the ac and noise decks at tt (Sparse):
  the operating point converged, the same to every printed digit as with
  other settings, and then the sweep crawled (the ac deck at 179 MHz after
  600 s); the model bench's receiver deck, a single AC point, took 430 s.
  With Sparse's relative pivot threshold at 1e-2 (default 1e-3) the ac
  deck took 13 s, the noise deck 10 s and the model's receiver deck 8 s,
  with the same figures (zt 72.4116 dBohm, irn 0.682115 uA, Zt 4163.985 -
  j292.720 ohm); but the faulted receiver of rf_w_l_swapped then lost its
  operating point at tt. Tried and not taken: a starting guess of TAP and X
  in benches/guess_xrx.inc, which ran ac and noise at tt in 10-60 s but
  lost the eye and eye25 decks' operating point at slow_cold (KLU). Fix:
  pivrel 1e-2 with `noopiter` (gmin stepping with no direct iteration
  first) in the receiver's Sparse decks (ac, noise, noise25, the model
  bench's receiver deck), the one setting of four under which every deck
  below reached its figure. Scratch copies of the `signoff sim` run
  folders (three C_LS devices drawn), 180 s time-out a run:

  | setting | nominal ac, noise, noise25 (15 runs) | faulted ac: rf_w_l_swapped, cf_decimal_slip, postamp_tail_width_slip (15) | model receiver deck (5) |
  |---|---|---|---|
  | default | ac and noise at tt time out | 15 | tt times out |
  | pivrel 1e-2 | 15 | rf_w_l_swapped at tt times out | 5 |
  | pivrel 1e-2, noopiter | 15 | 15 | 5 |
  | noopiter | ac and noise at fast_cold time out | 15 | fast_cold times out |

  Every run that finished gave the same figure under every setting (zt,
  irn, irn25 to the printed digit; the model deck's Zt within 1e-7). The
  ctle fault's ac25 deck (KLU, unchanged) reached its figure at five
  corners (hf25 -13.62 to -6.70 dB).

Attempts, each a scratch copy of the loop and ac25 decks with the merged
extracted tia_core edited in its netlist (the four-device drawing), then
the drawn cells where named (`signoff sim` run folders of the five
corners; pm_deg the worst corner, slow_hot, every time):

| tia_core | pm_deg worst | hf25 tt | hf25 slow_hot | hf25 worst of tt, fast_cold, fast_hot |
|---|---|---|---|---|
| as drawn, four C_LS devices (33 pF) | 43.90 | -2.56 | -9.10 | -2.56 |
| Q2 Nx 8 to 4 | 46.42 | no operating point | -9.03 | -1.50 |
| Q2 at 2.5 mA (MT 50 fingers, R_LS 5 um wide) | 45.29 | -2.66 | -8.86 | -2.66 |
| Q2 at 3 mA (MT 60 fingers, R_LS 6 um wide) | 46.08 | -2.77 | -8.84 | -2.77 |
| TAP to VSS halved (Cw55 0.104 pF), loop only | 50.20 | | | |
| TAP to VSS removed, loop only | 58.66 | | | |
| C_LS three devices (Cw55 0.160 pF) | 46.75 | -2.80 | -8.64 | -2.80 |
| C_LS three devices, Q2 Nx 6 | 48.09 | -2.89 | -8.39 | -2.89 |
| C_LS three devices, Q2 at 2.5 mA | 47.99 | -2.95 | -8.51 | -2.95 |
| C_LS three devices, Q2 Nx 4 | 49.16 | -3.09 | -8.56 | -3.09 |
| C_LS two devices, drawn | 50.50 | -3.28 | -8.33 | -3.28 |
| C_LS two devices, Q2 Nx 4 | 52.83 | -3.53 | -8.22 | -3.53 |
| **C_LS three devices, drawn** | **46.94** | **-2.82** | **-8.62** | **-2.82** |

The follower's drive (Q2's emitter count or current) buys margin at
about the same cost in hf25 as the smaller C_LS, with more power or base
resistance, and Nx 4 lost the ac25 operating point at tt. Three devices,
drawn, leave 1.9 deg of margin on the loop and 0.18 dB on hf25 at tt.
Drawn, with `signoff sim` at the five corners unless named: pm_deg 52.01
tt, 50.11 slow_cold, 46.94 slow_hot, 56.74 fast_cold, 51.38 fast_hot,
each at the last of three crossings; at the six crossings of
benches/crossings.toml with the three drawn cells extracted (a scratch
copy of that configuration with their [[cell]] entries added) 45.72
(slow_rcbcs_hot) to 59.47 deg (fast_rcwcs_cold), against 42.68 to 55.89
with four devices. hf25 -0.74 fast_cold, -1.41 fast_hot, -5.74 slow_cold;
eye25 109.87 tt, 74.34 slow_cold, 36.44 slow_hot, 120.16 fast_cold,
104.54 fast_hot mV; eye 197.30, 215.31, 163.22, 199.89, 155.62 mV; bw
10.04-10.85 GHz; noise 0.598-0.820 uA; noise25 1.129-1.683 uA; model_zt
0.079-0.186 dB (0.131 at tt).

Clean-clone runs (`.ci/run` on fresh clones with an empty HOME, eight
cores). 2decbb3 (two C_LS devices, default solver settings) failed: the
noise25 deck at tt found no operating point and was still in ngspice's
transient op at signoff's 30-minute time-out; every other row and fault
gave its figure, and "CI took 2579 s". 00f360e (three devices, pivrel
1e-2 with noopiter) passed, SIGNOFF OPEN for the receiver (hf25, eye25,
rate_shift and the ctle fault in `signoff/pending`) and SIGNOFF PASS for
the three drawn cells, in 777 s and 5,142 core-seconds (cal 2,686, eye
770, eye25 451, the faults 385, model 220, noise25 111); the figures of
the `signoff sim` runs above to the printed digit. Against the run of
8d29ffd: zt 72.41 / 70.46 (tt / worst) against 72.35 / 70.38 dBohm, bw
10.39 / 10.04 against 10.61 / 10.24 GHz, noise 0.682 / 0.820 both, eye
197.30 / 155.62 against 197.38 / 155.71 mV, stability 52.0 / 46.9 deg
(every crossing) against 95.3 / 90.5 (the first crossing only), model_zt
0.131 / 0.186 against 0.113 / 0.163 dB, zt25 72.36 / 70.42 against 72.30
/ 70.34, hf25 -2.82 / -8.62 against -2.56 / -9.10 dB, eye25 109.87 /
36.44 against 102.21 / 24.82 mV, noise25 1.319 / 1.683 against 1.320 /
1.696 uA, rate_shift 0.10-3.77 against 0.15-3.95 mV (other mismatch
draws: the redrawn core changes the devices that draw them); power,
power25, vce, vce25, startup and hbm moved by 0.01 or less.

## TIA loop with the receiver's loads (the loop bench opened inside rx_top, Q2 of tia_core; design review DR37)

Figures from `signoff sim signoff/cutoffset_tia.toml loop --corner C` (the
five corners) and `signoff sim signoff/crossings.toml loop --corner C`
(the six crossings), esd_sec1, esd_sec2 and tia_core extracted, unless a
scratch run is named. Scratch runs are copies of the project whose merged
tia_core netlist (and schematic netlist, where a size changed) was edited.

- **The loop bench left out loads that act on the loop.** Cause: the loop
  deck built the receiver from the line to the post-amp's load and left
  out the offset DAC, its level shifters, the comparator and rx_top's
  wire estimates, as hanging on OUTP and OUTN, off the TIA's loop. The
  DAC's 63 unit sinks (504 um of hv NMOS gate) also hang on VBN, which
  tia_core's tail MT shares, and the post-amp's tail does too. The
  crossings ran with the same deck, and no crossing had a row. Fix:
  rx_top joins tia_core's OUT and FB through VLOOP (0 V) and ILOOP (0 A),
  a wire and an open in every other deck; the loop deck instantiates
  rx_top as the ac deck does (DAC code 100000, RATE low, 25 uA) and gives
  those two sources AC. At slow_rcbcs_hot the last unity crossing
  (10.25 GHz) went from 45.72 deg (the old deck) to 44.11, and t100 from
  17.62 to 18.10 dB; at the five corners 50.42 tt, 48.59 slow_cold, 45.40
  slow_hot, 55.12 fast_cold, 49.73 fast_hot deg (52.01, 50.11, 46.94,
  56.74, 51.38 with the old deck).
- **The case is a row.** signoff/crossings.toml (not locked) holds the six
  crossings, the drawn cells extracted, the loop bench and the row
  stability_crossings (at least 45 deg at every crossing); CI runs it.
  benches/crossings.toml includes it and adds the other blocks' benches
  for `make crossings`.
- **loop_pm.py refused the loop at three cold crossings and corners.**
  With rx_top's loads, T's phase at 10 MHz, the sweep's first point, was
  -94 to -112 deg at slow_cold, slow_cold_hv and slow_rcbcs_cold: not a
  negative-feedback gain there. Scratch runs of the loop deck from 1 kHz
  (Q2 Nx 6, eleven corners and crossings): T is 0 deg at 1 kHz, and below
  100 MHz its phase turns one whole turn ahead (two at fast_rcwcs_cold)
  while |T| stays at 9.7 dB or more (4-6 MHz) and peaks at up to 54 dB
  near 30 MHz (fast_rcwcs_cold; 50 dB at tt); at 100 MHz the phase is
  -14.6 to -25.8 deg, less whole turns, and |T| 18.0-24.3 dB. The old
  deck (no DAC, no comparator) turns once too, from 0.3 to 10 MHz at tt
  and slow_cold, with |T| flat at 22-25 dB. The turn comes from the bias
  paths that reach the TIA's tail through VBN; it is not near unity.
  Fix: the sweep starts at 100 MHz, where T is the TIA's negative-feedback
  gain, and every crossing lies above 2.9 GHz. The closed loop with these
  loads powers up and settles at the six crossings (the startup deck,
  `signoff sim benches/crossings.toml startup`: 0.10-0.31 us). 100 points
  a decade give 45.524 and 46.692 deg at slow_rcbcs_hot and slow_hot
  against 45.507 and 46.653 at 1000.
- **44.11 deg at slow_rcbcs_hot, against 45.** Cause, from scratch runs
  at slow_rcbcs_hot: the margin at the last crossing follows what loads
  VBN and what drives it. The DAC fed from a bias leg of its own (a copy
  of bias_tree's RN and CN from IREF) gave 45.44 deg; MT's gate fed from
  VBN through a resistor gave 45.21-45.31 deg for 100 ohm to 200 kohm,
  and less with capacitance from that gate to VSS (44.63 deg with 0.3 pF,
  43.43 with 2 pF) or to TAP (43.27, 42.00, 40.78 deg with 0.1, 0.2,
  0.4 pF). Every step that lifts the margin lowers hf25 at tt, which
  was -2.82 dB against its -3 dB row.

Attempts (scratch unless named; pm_deg at slow_rcbcs_hot, hf25 from the
ac25 deck at tt):

| change | pm_deg slow_rcbcs_hot | hf25 tt (dB) |
|---|---|---|
| none, Q2 Nx 8 | 44.11 | -2.82 |
| the DAC from a bias leg of its own | 45.44 | -3.006 |
| MT's gate through 2 kohm / 10 kohm from VBN | 45.21 / 45.21 | -3.29 / -3.30 |
| MT's gate through 20 kohm from VBN | 45.21 | no operating point (KLU) |
| MT's gate through 100 / 300 / 1000 ohm | 45.31 / 45.25 / 45.22 | -3.01 / -3.04 / -3.20 |
| Q2 Nx 7 | 44.86 | no operating point (KLU) |
| Q2 Nx 5 | 46.21 | no operating point (KLU) |
| Q2 Nx 6 | 45.58 | -2.909 |
| **Q2 Nx 6, drawn** | **45.52** | **-2.911** |

MT's gate behind a resistor also lifts the loop gain at 100 MHz (t100
18.1 to 20.9 dB at slow_rcbcs_hot with 20 kohm): with 2 kohm, ac25 at tt
gave Zt 0.34 dB higher at 100 MHz and 0.13 dB lower at 12.5 GHz. Q2 with
six emitters (the same 1.9 mA in three quarters of the emitter area)
bought 1.4 deg for 0.09 dB of hf25 at tt, and hf25 rose at slow_hot and
slow_cold (-8.37 and -5.62 dB, scratch, against -8.62 and -5.74).

- **Drawn.** layout/tia_core.py places a second npn13G2 PCell of Nx 6 for
  Q2 (3.7 um narrower; OUT's strap and CLS's place follow its extent).
  The extraction matches the schematic; TAP to VSS is 0.165 pF (0.162
  with Nx 8).
- **The operating point moved again.** With the new core, ac25 (KLU) at
  tt and the ctle deck (ngspice's defaults) at tt lost their operating
  point (gmin and source stepping failed, then the transient op); both
  take the noise deck's settings (pivrel 1e-2, noopiter), under which they
  reach their figures at the five corners, with the same figures as
  before wherever the old settings reached them. The ac deck with those
  settings lost the faulted receiver of rf_w_l_swapped at slow_hot (the
  transient op still running after 900 s). Settings tried on the
  nominal and the three faulted ac decks at five corners (20 decks, 300 s
  a run):

  | setting | decks reached |
  |---|---|
  | pivrel 1e-2, noopiter | 19 (rf_w_l_swapped slow_hot) |
  | KLU / KLU, noopiter | 19 / 19 (nominal tt) |
  | pivrel 1e-2 | 17 (nominal slow_hot, cf_decimal_slip tt, postamp_tail_width_slip slow_hot) |
  | pivrel 1e-2, noopiter, gmin 1e-13 | 18 (nominal tt, rf_w_l_swapped tt) |
  | pivrel 2e-2, noopiter | 20 |
  | pivrel 1e-2, noopiter, pivtol 1e-15 | 20 |

  Every deck that ran gave the same figure under every setting. The ac
  deck takes pivrel 2e-2 with noopiter (its five nominal decks 59 s in
  all, against 126 s with pivtol 1e-15). On rf_w_l_swapped at slow_hot
  alone, itl1 500 and pivrel 5e-2 failed too; gmin 1e-11 and pivrel 3e-3
  reached it.

Clean-clone run of 1e8645d (`.ci/run` on a fresh clone with an empty
HOME, eight cores; the run was made on 4b51d69, the same tree, whose
message was then corrected): exit 0, "CI took 1202 s", 205 tests passed.
The receiver SIGNOFF OPEN (spec 23 of 26, faults 4 of 5; hf25, eye25,
rate_shift and the ctle fault in `signoff/pending`), `signoff/crossings.toml`
SIGNOFF PASS (stability_crossings 45.52 deg at slow_rcbcs_hot, 48.60
slow_rcbcs_cold, 51.23 slow_cold_hv, 51.33 fast_hot_lv, 54.13
fast_rcwcs_hot, 59.40 fast_rcwcs_cold), the three drawn cells SIGNOFF
PASS (tia_core 22,843 um2, was 23,125). stability 51.91 tt, 49.64
slow_cold, 46.69 slow_hot, 56.69 fast_cold, 51.55 fast_hot deg. Against
the run of 00f360e: zt 72.41 / 70.46 (tt / worst) both, bw 10.30 / 9.97
against 10.39 / 10.04 GHz, noise 0.683 / 0.822 against 0.682 / 0.820 uA,
eye 197.21 / 155.58 against 197.30 / 155.62 mV, model_zt 0.129 / 0.183
against 0.131 / 0.186 dB, hf25 -2.91 / -8.37 against -2.82 / -8.62 dB
(slow_cold -5.62 against -5.74), eye25 109.44 / 40.18 against 109.87 /
36.44 mV, noise25 1.320 / 1.679 against 1.319 / 1.683 uA, rate_shift
0.10-3.82 against 0.10-3.77 mV, power 67.68 against 67.77 mW; startup,
vce, vce25, hbm and the offset moved by 0.01 or less. Of the listed
misses, hf25 and eye25 improved and rate_shift worsened by 1.3%.

CI time: 7,670 core-seconds against 5,142 in the run of 00f360e (cal
3,213 against 2,686, eye 922 against 770, eye25 782 against 451, model
407 against 220) and 5,301 in that of b41016b. What this change adds is
the loop: 229 core-seconds at the five corners (the whole receiver, two
AC sweeps of 301 points, against a few seconds for the old deck's
smaller netlist) and 177 at the six crossings, whose payback is the
stability row judged with every load of the receiver where the margin is
least. The rest of the rise is this machine: the eye25 deck at tt took
116 s at b41016b and 118 s at 1e8645d here (`signoff sim`, one at a
time), against 451 core-seconds for its five corners in the run of
00f360e.
Not rerun: `make crossings` as a whole (the loop and startup benches ran
at the six crossings, above), `make esd-sparam` and the model's long
records.
