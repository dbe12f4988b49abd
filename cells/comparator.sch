v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: senses the sign of INP-INN (the post-amplifier's OUTP-OUTN); OUT = VDDL when INP > INN, else 0.
Chain: RC filter (about 70 MHz) -> S1, 128 + 128 separate npn13G2 Nx=1 (offset) -> emitter followers (level shift) ->
S2, 16 + 16 -> S3 with an hv NMOS cross-coupled pair (the hysteresis) -> hv NMOS pair S4 into hv PMOS/NMOS mirrors
(node XN swings 0..VDD) -> hv inverter at VDDL. Every tail is an hv NMOS sink at L = 1 um from VBN (5 uA per um),
behind an RC (RB, CB) that keeps the comparator's kicks off the shared VBN line. Nothing is self-biased.
Levels: with every stage switched hard, no HBT sees VCE > 1.5 V at 2.625 V or VCB < -0.2 V at 2.375 V.} -800 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -800 -800 0 0 {name=p1 lab=INP}
C {iopin.sym} -800 -760 0 0 {name=p2 lab=INN}
C {iopin.sym} -800 -720 0 0 {name=p3 lab=OUT}
C {iopin.sym} -800 -680 0 0 {name=p4 lab=VDD}
C {iopin.sym} -800 -640 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -800 -600 0 0 {name=p6 lab=VSS}
C {iopin.sym} -800 -560 0 0 {name=p7 lab=VBN}
T {--- input filter and bias filter ---} -560 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -500 -600 0 0 {name=RFP w=4e-6 l=7.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -630 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -500 -570 0 0 {name=l2 lab=FP}
T {500 ohm: with CFP and S1's input
(about 1.6 pF) a 70 MHz pole;
the base current drops < 1 mV} -560 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -400 -600 0 0 {name=CFP model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -630 0 0 {name=l3 lab=FP}
C {lab_pin.sym} -400 -570 0 0 {name=l4 lab=VSS}
T {3 pF: sets the pole, not the
npn input capacitance (which
moves with bias and corner)} -440 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=RFN w=4e-6 l=7.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -630 0 0 {name=l5 lab=INN}
C {lab_pin.sym} -300 -570 0 0 {name=l6 lab=FN}
T {as RFP: equal base-current
drop on both inputs} -330 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 -600 0 0 {name=CFN model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -630 0 0 {name=l7 lab=FN}
C {lab_pin.sym} -200 -570 0 0 {name=l8 lab=VSS}
T {as CFP} -180 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -100 -600 0 0 {name=RB w=1e-6 l=38.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -630 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} -100 -570 0 0 {name=l10 lab=VBF}
T {10 kohm: gates only, no DC;
with CB 20 ns, isolates the
post-amp's tail from our kicks} -130 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l11 lab=VBF}
C {lab_pin.sym} 0 -570 0 0 {name=l12 lab=VSS}
T {2 pF: about 6x the sink
gates on VBF} 20 -560 0 0 0.15 0.15 {}
T {--- S1: the offset-setting pair ---} -560 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -500 -300 0 0 {name=Q1P[127:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 -330 0 0 {name=l13 lab=O1N}
C {lab_pin.sym} -520 -300 0 0 {name=l14 lab=FP}
C {lab_pin.sym} -480 -270 0 0 {name=l15 lab=E1}
C {lab_pin.sym} -480 -300 0 0 {name=l16 lab=VSS}
T {128 separate Nx=1 (one mismatch
draw each): sigma dVBE 3.7/sqrt(128)
= 0.33 mV at 27 C, 0.39 at 85 C;
1.6 uA each} -560 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -300 -300 0 0 {name=Q1N[127:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -330 0 0 {name=l17 lab=O1P}
C {lab_pin.sym} -320 -300 0 0 {name=l18 lab=FN}
C {lab_pin.sym} -280 -270 0 0 {name=l19 lab=E1}
C {lab_pin.sym} -280 -300 0 0 {name=l20 lab=VSS}
T {as Q1P, the other side} -320 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -300 0 0 {name=M1 l=1u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l21 lab=E1}
C {lab_pin.sym} -120 -300 0 0 {name=l22 lab=VBF}
C {lab_pin.sym} -80 -270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -80 -300 0 0 {name=l24 lab=VSS}
T {tail 400 uA = 5 uA/um x 80 um
at L = 1 um (the VBN convention)} -140 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R1P w=6e-6 l=27.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 100 -270 0 0 {name=l26 lab=O1P}
T {1.2 kohm: 0.24 V at 200 uA, gain
about 9; twice that (switched) keeps
VCB > -0.2 V at slow_cold; w = 6 um
for 0.2% match (0.08 mV offset)} 60 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1N w=6e-6 l=27.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 200 -270 0 0 {name=l28 lab=O1N}
T {as R1P} 220 -300 0 0 0.15 0.15 {}
T {--- emitter followers and S2 ---} -560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -500 0 0 0 {name=QEP[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -520 0 0 0 {name=l30 lab=O1P}
C {lab_pin.sym} -480 30 0 0 {name=l31 lab=EP}
C {lab_pin.sym} -480 0 0 0 {name=l32 lab=VSS}
T {16 separate: one VBE down so S2
stays out of saturation; with S2's
16 they add 0.14 mV (27 C) at the
input, after S1's gain} -560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=QEN[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l34 lab=O1N}
C {lab_pin.sym} -280 30 0 0 {name=l35 lab=EN}
C {lab_pin.sym} -280 0 0 0 {name=l36 lab=VSS}
T {as QEP} -320 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=MEP l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l37 lab=EP}
C {lab_pin.sym} -120 0 0 0 {name=l38 lab=VBF}
C {lab_pin.sym} -80 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -80 0 0 0 {name=l40 lab=VSS}
T {50 uA: follower current;
1.6% sink match = 0.05 mV} -140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MEN l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 80 0 0 0 {name=l42 lab=VBF}
C {lab_pin.sym} 120 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l44 lab=VSS}
T {as MEP} 60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2P[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l45 lab=O2N}
C {lab_pin.sym} 280 0 0 0 {name=l46 lab=EP}
C {lab_pin.sym} 320 30 0 0 {name=l47 lab=E2}
C {lab_pin.sym} 320 0 0 0 {name=l48 lab=VSS}
T {16 separate Nx=1: 1.3 mV sigma
here is 0.14 mV at the input} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2N[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -30 0 0 {name=l49 lab=O2P}
C {lab_pin.sym} 480 0 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 520 30 0 0 {name=l51 lab=E2}
C {lab_pin.sym} 520 0 0 0 {name=l52 lab=VSS}
T {as Q2P} 480 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l53 lab=E2}
C {lab_pin.sym} 680 0 0 0 {name=l54 lab=VBF}
C {lab_pin.sym} 720 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l56 lab=VSS}
T {tail 100 uA} 660 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RS2 w=2e-6 l=22.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l58 lab=T2}
T {3 kohm: S2's loads start 0.3 V
below VDD, so S3's bases sit low
enough for S3's own swing} 860 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R2P w=2e-6 l=30.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l59 lab=T2}
C {lab_pin.sym} 1000 -70 0 0 {name=l60 lab=O2P}
T {4 kohm: 0.2 V at 50 uA, gain
about 7.7; switched, 0.4 V + 0.3 V
below one follower VBE: VCB > -0.2 V} 1020 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R2N w=2e-6 l=30.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l61 lab=T2}
C {lab_pin.sym} 1100 30 0 0 {name=l62 lab=O2N}
T {as R2P} 1120 0 0 0 0.15 0.15 {}
T {--- S3 with hysteresis ---} -560 180 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -500 300 0 0 {name=Q3P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 270 0 0 {name=l63 lab=O3N}
C {lab_pin.sym} -520 300 0 0 {name=l64 lab=O2P}
C {lab_pin.sym} -480 330 0 0 {name=l65 lab=E3}
C {lab_pin.sym} -480 300 0 0 {name=l66 lab=VSS}
T {one Nx=1: after a gain of 70
its 3.7 mV is 0.05 mV} -560 350 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -300 300 0 0 {name=Q3N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 270 0 0 {name=l67 lab=O3P}
C {lab_pin.sym} -320 300 0 0 {name=l68 lab=O2N}
C {lab_pin.sym} -280 330 0 0 {name=l69 lab=E3}
C {lab_pin.sym} -280 300 0 0 {name=l70 lab=VSS}
T {as Q3P} -320 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l71 lab=E3}
C {lab_pin.sym} -120 300 0 0 {name=l72 lab=VBF}
C {lab_pin.sym} -80 330 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} -80 300 0 0 {name=l74 lab=VSS}
T {tail 80 uA} -140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=R3P w=2e-6 l=16.70e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 100 330 0 0 {name=l76 lab=O3P}
T {2.2 kohm: 160 uA (S3 + hysteresis)
gives a 0.35 V swing, 0.3 V - 0.35 V
keeps S3's VCB > -0.2 V} 60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R3N w=2e-6 l=16.70e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 200 330 0 0 {name=l78 lab=O3N}
T {as R3P} 220 300 0 0 0.15 0.15 {}
C {sym/hv_nmos_drawn.sym} 400 300 0 0 {name=MHP l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.8p pd=20.76u as=6.8p ps=41.36u}
C {lab_pin.sym} 420 270 0 0 {name=l79 lab=O3N}
C {lab_pin.sym} 380 300 0 0 {name=l80 lab=GP}
C {lab_pin.sym} 420 330 0 0 {name=l81 lab=EH}
C {lab_pin.sym} 420 300 0 0 {name=l82 lab=VSS}
T {cross pair, MOS so that no HBT
is driven from the other side's
collector; short for gm x R3 > 1:
0.10 mV of hysteresis at the input
(tt); junctions as the PCell draws
them (0.38 um drain stripe between
two 0.34 um sources)} 360 350 0 0 0.15 0.15 {}
C {sym/hv_nmos_drawn.sym} 600 300 0 0 {name=MHN l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.8p pd=20.76u as=6.8p ps=41.36u}
C {lab_pin.sym} 620 270 0 0 {name=l83 lab=O3P}
C {lab_pin.sym} 580 300 0 0 {name=l84 lab=GN}
C {lab_pin.sym} 620 330 0 0 {name=l85 lab=EH}
C {lab_pin.sym} 620 300 0 0 {name=l86 lab=VSS}
T {as MHP} 580 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MH l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l87 lab=EH}
C {lab_pin.sym} 780 300 0 0 {name=l88 lab=VBF}
C {lab_pin.sym} 820 330 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l90 lab=VSS}
T {80 uA = S3's tail: the ratio
sets the hysteresis} 760 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RGP w=0.5e-6 l=38.46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l161 lab=O3P}
C {lab_pin.sym} 1000 330 0 0 {name=l162 lab=GP}
T {20 kohm into the cross pair's gates
(about 30 fF): the latch regenerates in
(R3 C_O3 + RG C_G)/(gm R3 - 1), 8.3 ns at
tt and 4.8 ns at slow_cold, so that a
solver's step of up to 10 ns does not land
it on the wrong side; no DC current, so
no offset (design notes)} 960 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RGN w=0.5e-6 l=38.46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l163 lab=O3N}
C {lab_pin.sym} 1200 330 0 0 {name=l164 lab=GN}
T {as RGP} 1220 300 0 0 0.15 0.15 {}
T {--- S4, mirrors and output at VDDL ---} -560 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 600 0 0 {name=M4P l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 570 0 0 {name=l91 lab=DP}
C {lab_pin.sym} -520 600 0 0 {name=l92 lab=O3P}
C {lab_pin.sym} -480 630 0 0 {name=l93 lab=E4}
C {lab_pin.sym} -480 600 0 0 {name=l94 lab=VSS}
T {MOS pair: gates sit near VDD,
where an npn would saturate; its
offset is nothing against 0.35 V} -560 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 600 0 0 {name=M4N l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l95 lab=DN}
C {lab_pin.sym} -320 600 0 0 {name=l96 lab=O3N}
C {lab_pin.sym} -280 630 0 0 {name=l97 lab=E4}
C {lab_pin.sym} -280 600 0 0 {name=l98 lab=VSS}
T {as M4P} -320 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 600 0 0 {name=M4 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 570 0 0 {name=l99 lab=E4}
C {lab_pin.sym} -120 600 0 0 {name=l100 lab=VBF}
C {lab_pin.sym} -80 630 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} -80 600 0 0 {name=l102 lab=VSS}
T {50 uA: slews XN (about 20 fF)
over 2.5 V in 1 ns} -140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=MPP l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 80 600 0 0 {name=l104 lab=DP}
C {lab_pin.sym} 120 630 0 0 {name=l105 lab=DP}
C {lab_pin.sym} 120 600 0 0 {name=l106 lab=VDD}
T {diode: wide, 0.8 V at 50 uA,
leaves M4P room} 60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MPN l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l108 lab=DN}
C {lab_pin.sym} 320 630 0 0 {name=l109 lab=DN}
C {lab_pin.sym} 320 600 0 0 {name=l110 lab=VDD}
T {as MPP} 280 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MPPM l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l112 lab=DP}
C {lab_pin.sym} 520 630 0 0 {name=l113 lab=ND}
C {lab_pin.sym} 520 600 0 0 {name=l114 lab=VDD}
T {1:1 copy of M4P's current
into the NMOS diode} 460 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MPNM l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 680 600 0 0 {name=l116 lab=DN}
C {lab_pin.sym} 720 630 0 0 {name=l117 lab=XN}
C {lab_pin.sym} 720 600 0 0 {name=l118 lab=VDD}
T {1:1 copy of M4N's current:
pulls XN up} 660 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MND l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l119 lab=ND}
C {lab_pin.sym} 880 600 0 0 {name=l120 lab=ND}
C {lab_pin.sym} 920 630 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l122 lab=VSS}
T {diode for the pull-down
mirror} 860 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 600 0 0 {name=MNM l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l123 lab=XN}
C {lab_pin.sym} 1080 600 0 0 {name=l124 lab=ND}
C {lab_pin.sym} 1120 630 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1120 600 0 0 {name=l126 lab=VSS}
T {pulls XN down when INP > INN} 1060 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MIP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l127 lab=VDDL}
C {lab_pin.sym} 1280 600 0 0 {name=l128 lab=XN}
C {lab_pin.sym} 1320 630 0 0 {name=l129 lab=OUT}
C {lab_pin.sym} 1320 600 0 0 {name=l130 lab=VDDL}
T {hv inverter at VDDL: its gate
takes XN up to VDD; 4 um pulls
a cell input up in < 0.2 ns at 1.14 V} 1260 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l131 lab=OUT}
C {lab_pin.sym} 1480 600 0 0 {name=l132 lab=XN}
C {lab_pin.sym} 1520 630 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l134 lab=VSS}
T {half of MIP: NMOS is stronger} 1460 660 0 0 0.15 0.15 {}
T {--- estimated wire loads (cparasitic) ---} -560 780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -500 900 0 0 {name=CWFP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -500 870 0 0 {name=l135 lab=FP}
C {lab_pin.sym} -500 930 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 900 0 0 {name=CWFN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -400 870 0 0 {name=l137 lab=FN}
C {lab_pin.sym} -400 930 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -300 900 0 0 {name=CWE1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 870 0 0 {name=l139 lab=E1}
C {lab_pin.sym} -300 930 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 900 0 0 {name=CWO1P model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -200 870 0 0 {name=l141 lab=O1P}
C {lab_pin.sym} -200 930 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 900 0 0 {name=CWO1N model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -100 870 0 0 {name=l143 lab=O1N}
C {lab_pin.sym} -100 930 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CWEP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l145 lab=EP}
C {lab_pin.sym} 0 930 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=CWEN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l147 lab=EN}
C {lab_pin.sym} 100 930 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CWO2P model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l149 lab=O2P}
C {lab_pin.sym} 200 930 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CWO2N model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l151 lab=O2N}
C {lab_pin.sym} 300 930 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CWO3P model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l153 lab=O3P}
C {lab_pin.sym} 400 930 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 900 0 0 {name=CWO3N model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l155 lab=O3N}
C {lab_pin.sym} 500 930 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CWXN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l157 lab=XN}
C {lab_pin.sym} 600 930 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=CWOUT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l159 lab=OUT}
C {lab_pin.sym} 700 930 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CWGP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l165 lab=GP}
C {lab_pin.sym} 800 930 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CWGN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l167 lab=GN}
C {lab_pin.sym} 900 930 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CWE3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l169 lab=E3}
C {lab_pin.sym} 1000 930 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 900 0 0 {name=CWEH model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l171 lab=EH}
C {lab_pin.sym} 1100 930 0 0 {name=l172 lab=VSS}
T {FP, FN: 30 fF, a 50 um run to the spread-out S1 array; E1: 20 fF, the 256-emitter net;
O1P, O1N: 40 fF, 128 collectors and the follower bases; EP, EN, O2P, O2N: 10 fF;
O3P, O3N: 8 fF, about 50 um of Metal2 each across S3, the cross pair and S4, run as a pair;
GP, GN, E3, EH: 2 fF; XN, OUT: 3 fF, short local wires} -560 960 0 0 0.15 0.15 {}
