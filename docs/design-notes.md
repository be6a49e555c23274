# Design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that
made them; "dev run" means a plain ngspice deck run by hand during design, not a bench of
the project: in notes 1 to 4 on the OTA schematic at tt (1.2 V, 27 C) with ideal resistors
and capacitors standing in for the MFB network, from note 6 on with the project's own
netlists and kit models at the corner named.
Notes 1 to 10 come from the schematic (xschem leaf cells, estimated wire loads), from
before the core was drawn; from note 11 on each figure says whether it comes from the
schematic or from the extracted core (layout/giasdc_ota.tcl, capacitance only). Bench figures name the bench and corner of the `signoff sim` or
`signoff run` that printed them.

## 1. First OTA latched with both outputs at 0 V (start-up)

- Seen: the first OTA steered only part of the PMOS load current through the CMFB (the
  rest a fixed mirror, one of DR-11's two options). In a dev run with both input sources
  at 0 V and a 1 us supply ramp, the outputs stayed at 0 V for the whole 10 us run.
- Cause: with the inputs at ground the only DC path to the OTA gates is R3 from the
  outputs, so the NMOS input pair starts off; the fixed load part then pulls both
  first-stage outputs to vdd, which turns the PMOS second stage off while its NMOS sinks
  hold the outputs at 0 V. The CMFB can't pull out of it: its error pair sees vocm
  against 0 V and can only lower the load current that the fixed part already exceeds.
  A bench whose vcm ramps with the supply lifts the gates through Cc and hides the latch.
- Fix: see notes 2 and 3; the startup bench runs with the inputs held at ground and from
  forced-low outputs as well as from the normal rest level.

## 2. First start-up path regulated the output common mode to 0.31 V

- Seen: a start-up NMOS driven from the sensed output common mode (on while the
  outputs are low) pulled the first-stage outputs down; in the dev run the outputs came
  up but settled at 0.31 V common mode instead of vocm = 0.6 V.
- Cause: the device never turned fully off near the operating point: its gate sat at the
  sensed CM, one threshold above ground, so it fought the CMFB and took over the loop.
- Fix (note 3): the start-up device is switched by a separate node `st` that a weak PMOS
  pulls up and an NMOS from the sensed CM pulls down hard once the outputs are up, so the
  pull-down devices on the first-stage outputs are fully off in operation.

## 3. Fix adopted for start-up and CM control

- All load current runs under the CMFB (no fixed part), the CMFB error pair is
  degenerated (rppd between its sources) to hold the CM unity gain low (DR-11), and the
  start-up pull-downs on both first-stage outputs are gated by `st`.
- Dev run, inputs at 0 V, 1 us ramp: outputs settled at 0.598 V CM at tt and 0.533 V at
  ss, 1.08 V, 0 C (vocm 0.54 V there). The project's startup bench now carries the cases
  (settle_gnd_us, settle_low_us).

## 4. Mirror ratios from unequal devices gave 120 mV CM error

- Seen: the first bias tree scaled currents with devices of different width, finger
  count and drain voltage; the output CM sat 120 mV off vocm in a dev run.
- Cause: unequal VDS and edge effects between devices of different shape move the
  mirror ratios by tens of percent at these short lengths, and the CMFB's limited range
  took up the error.
- Fix: every mirror is built from one unit device (NMOS W 2 um, L 1 um, 8 uA) repeated
  with m, loads and second-stage devices likewise from their own units.

## 5. Coupling capacitors sized for a single-ended input set the high-pass at 0.88 MHz

- Seen (plan): Cc of about 43 pF was sized from a 7.3 kohm input resistance, which holds
  only when inp alone has a Cc. With both inputs coupled (DR-4) the OTA holds its gates
  equal and the differential gain is R3/Z with Z = R1 + 1/(s Cc) on each side, so the
  corner is 1/(2 pi R1 Cc) = 881 kHz at R1 = 4.2 kohm, against the 0.5 MHz of the
  specification.
- Fix: each Cc is 76 pF (12 cap_cmim of 65 x 65 um); dev run: high-pass corner 486 kHz.
  A project row (fc_hp in signoff/giasdc.toml) holds ac.fc_hp_khz near 500 kHz.

## 6. The common-mode loop rang at 34 MHz with a damping of 0.06

- Seen: the first stab runs (tt, 0 C and 85 C) printed pm_cm_deg of 3 to 7 deg. A
  plain transient stood in as an own check of the probe: a 20 uA common-mode current step
  into both outputs (stage at rest, 1 pF on each output, tt, 27 C) rang at 34 MHz with
  successive peaks of +7.7, -6.3, +5.2 mV (damping ratio 0.06 from the peak ratio).
- Cause: the CMFB diode (PMOS W/L 3/1 um at 8 uA) drove the gates of twelve load units of
  the same 3 x 1 um size: about 0.5 pF on cmfb_o against a gm of about 0.1 mS, a pole near
  35 MHz, right at the CM crossing. Larger Ccm across the sensing resistors (4x) only
  raised the damping to 0.11, twice the degeneration to 0.18.
- Fix: load units of W/L 1.5/0.5 um (a quarter of the gate area; 48 uA each side as
  before), the CMFB diode two such units at 16 uA (mirror 1:3, twice the gm), the error
  pair's tails 16 uA each with the pair widened to 20 um so that its tails keep their
  headroom at ss. Same step: overshoot +6.2 mV, one undershoot of -0.6 mV, no further
  ringing at tt 27 C, ss 1.08 V 0 C and 85 C, ff 1.32 V 0 C and 85 C; the CM level sits
  within -6 to +13 mV of vocm at those corners. The DM response moved by under
  0.1 dB (ac bench, tt, 27 C: gain_2m_db 15.08, fc_lp_mhz 22.55).

## 7. High-pass corner below 400 kHz at ss, 2 MHz gain and fc off centre

- Seen (ac bench, schematic, after note 6): with Cc = 76 pF the high-pass corner was
  389 to 396 kHz at ss (the project row fc_hp asks 400 to 650 kHz), 465 kHz at tt and
  548 to 556 kHz at ff. The 2 MHz gain was 15.08 dB at tt and 14.79 dB at ff, 85 C,
  1.08 V (row 14.5 to 16.5 dB); with R3 raised, fc at ss, 85 C fell to 16.84 MHz (row 16
  to 25 MHz) with extraction still to lower it.
- Cause: the corner read 3 dB below the 2 MHz gain, not below the passband peak, lands
  about 7 % under 1/(2 pi R1 Cc); the loop's finite gain and the 2 MHz point cost about
  0.5 dB against R3/R1 = 6.
- Fix: Cc 11 units (70 pF): fc_hp 422 / 497 / 598 kHz at ss / tt / ff; R3 26 kohm;
  C1, C2 and both banks 4 % smaller (C1 2.0 pF, C2 172 fF). ac bench, schematic, all
  three corners with the rows' `at` points: gain_2m_db 15.12 to 15.65 dB, fc_lp_mhz
  17.34 (ss 85 C) to 22.93 MHz (tt 0 C).

## 8. With the inputs at ground the outputs hung at 0.36 V at ss, 1.08 V, 0 C

- Seen (startup bench, schematic, ss 0 C and 85 C, both input sources held at 0 V): the
  outputs stayed 145 to 157 mV under vocm to the end of the 12 us run; at tt the same
  case settled. Internal nodes of the ss 0 C run: outputs 0.36 V, OTA gates 0.1 to
  0.3 V, input pair tail 0 to 36 mV (the pair off), st high.
- Cause: the start-up NMOS that released st had its source at vss, so it released at
  its own threshold (vcms about 0.36 V at ss, 0 C), not near vocm (0.54 V). With the
  inputs at ground the OTA gates reach their DC level only through R3 as the 70 pF
  input capacitors charge, so they followed the outputs to about 0.38 V, where the
  pair is still starved at ss, 0 C; the degenerated CMFB steers only a few uA and could
  not take over. A second equilibrium, held by the start-up circuit itself.
- Fix: the release compares vcms with vocm: a follower from vocm (0.5/1 um at about
  2 uA) sets s1 = vocm - VGS, and the release NMOS (twice the follower's width) from
  vcms to s1 sinks st's 0.5 uA pull-up once vcms is within about 60 mV of vocm; two
  inverters bring st to full rails (st2), so the pull-downs (2/1 um, stronger than
  before) are fully off in operation. A first try with the release device 8x the
  follower (threshold about vocm - 110 mV) settled only to 0.519 V by 12 us; 4x to
  0.526 V; 2x (kept) stood within 20 mV of vocm from about 6 us (ss, 0 C, inputs at 0 V,
  dev runs of the startup deck with internal nodes saved). st2 stays at 0 V in
  operation at tt 27 C, ss 1.08 V 0/85 C and ff 1.32 V 0/85 C (CM step run of note 6,
  which also still shows no ringing).

## 9. CM phase margin 42 deg after note 6; the CM probe reads a second loop

- Seen (stab bench, schematic, tt 0 C and 85 C, both modes, worse of cal 0 and 1):
  pm_cm_deg 42.0 to 44.5 deg against the row's 45 deg, ugf_cm_mhz 28 to 38 MHz. The CM
  loop gain at 1 kHz probed at cmfb_o/cmfb_i reads 11 to 14 dB at -179 deg, not the
  CMFB's designed gain.
- Cause of the reading (dev runs of the stab deck, tt 27 C): with both inputs AC-coupled
  the MFB resistors tie the OTA's input CM to its output CM at low frequency, and that
  closes a second, positive CM loop through the input pair's tail (its output
  conductance about 48 uS): 30.6 dB at 180 deg alone, against 41.8 dB for the CMFB loop
  with the OTA gates held; the probe reads their combination. The deck takes the
  margin as the angle between T and -1 at each crossing.
- Cause of the margin: the CM loop has feedback factor 1 through the sensing resistors,
  so its crossing sits near the output and sensing poles. Ccm 4x (12 x 12 um) added
  1.5 deg (45.7 deg); twice the degeneration (78 kohm) gave 52.3 deg but moved the
  output CM to 24 mV above vocm at ff, 1.32 V, 85 C (the startup row's band is 20 mV).
- Fix adopted: Ccm 12 x 12 um and degeneration 58 kohm: stab at tt 49.4 deg (least over
  0 / 85 C, both modes, both cal), CM step run: output CM 8.6 mV under vocm at ss 0 C
  and 18.6 mV over at ff 85 C. Still to try if a corner misses: a higher tail output
  resistance (a longer tail, with its mirror reference lengthened alike), which shrinks
  the second loop and the corner spread of the CM level together.

## 10. Bench faults found by the first whole sign-off run

- Seen (`signoff run signoff/giasdc.toml`, schematic, after note 9): sfdr gave no value
  at ss 0 C and overload none at ss (operating point: gmin and source stepping failed,
  then the transient op failed); sfdr and overload at ff and stab at ff 85 C stopped on
  their own check that the held-on track switch of the ADC model is at its boot level
  (ct 1.26 V and 1.58 V).
- Cause: the operating point did not find the start-up detector's state (st, stb, st2,
  a two-state node) at ss, 0 C; the track switch's gate, tied to a fixed 1.35 vdd
  through 1 Gohm (10 Mohm in stab), lost its level to leakage at ff.
- Fix: a nodeset for the detector's operating state in the shared bench models
  (benches/lib/stage.spice; the startup bench starts from 0 V and needs none), and the
  ac bench's tie of the gate (1 Mohm to the switch input plus 0.85 vdd) in stab and, for
  the calibration rule's .ac runs only, in sfdr and overload. Reruns (`signoff sim`,
  schematic): sfdr 49.18 to 51.78 dBc at ss, 57.26 to 57.74 at ff; overload_recover
  781 ns at ss, 656 ns at ff; pm_cm 46.8 to 49.2 deg at ff, 51.6 to 54.2 at ss.

## 11. The common-mode loop relaxed on mismatched dies; the start-up detector fired in operation

- Seen (review of the first cut, offset bench's set-up, 30 fixed-seed mismatch samples): at
  tt one die of 30 relaxed at about 20 MHz, the start-up node st2 firing and the output CM
  swinging -233 to +570 mV about vocm; at ss, 1.08 V, 0 C six dies lifted st2 above 0.4 V;
  the CM's 3 sigma reached about 90 mV (20 MHz mode) and 280 mV (10 MHz mode).
- Cause: the CMFB had little gain at DC. Its degenerated error pair (58 kohm, about 16 uS
  into the diode, 48 uS at the loads) turned 1 uA of mirror error per side into about
  20 mV of output CM, and a positive CM loop through the input pair's tail (note 9)
  took a further part of the loop gain. The start-up detector released only about 60 mV
  under vocm, inside that spread, so on some dies it acted in operation, pulled the
  first-stage outputs down, lifted the CM and let go again: a relaxation oscillation.
- Fix:
  - a second, slow CMFB path in parallel with the fast one: an undegenerated pair
    (W/L 40/1 um, 32 uA tail) whose vcms input is low-passed at about 100 kHz (rhigh
    0.5 x 150 um, about 440 kohm, with 3.75 pF of cap_cmim), feeding the same diode.
    Below about 1 MHz it gives about four times the fast path's Gm (about 0.2 mS against
    45 uS into the diode), so the mirror errors move the CM by a few mV; above, the fast
    path alone sets the CM crossing, as before. The fast path's degeneration went from 58
    to 16 kohm (RDG 1 x 60 um), since it no longer has to hold the DC level.
  - the start-up detector (MSP, MSK, MSF, MSA, two inverters, MS1, MS2) is gone. In its
    place each first-stage output has a permanent NMOS sink of about 1 uA (W/L 1/8 um on
    ibn). With the outputs low the CMFB turns the loads off, the sinks pull the
    first-stage outputs down and the second stage on; there is no two-state node left,
    nothing switches in operation, and so no start-up threshold to keep clear of the CM
    spread. The 1 uA is about 2 % of the load current and the slow path takes it up.
  - mirror ratios on whole units: loads 6 units, CMFB diode 4 units (16 uA fast + 16 uA
    slow), fast tails 2 units each, slow tail 4 units.
- Dev runs (plain ngspice decks, the stage with its bench models as in the offset bench,
  ADC front ends held in track, transient 3 us from the operating point, output CM
  averaged over 1.5 to 3 us, 30 fixed seeds of the kit's mismatch models; schematic):
  CM mean and sigma in mV, 20 MHz mode: tt 27 C 1.9 / 2.45, tt 85 C 2.8 / 2.6,
  ss 1.08 V 0 C 0.6 / 2.4, ss 85 C 1.2 / 2.7, ff 85 C 4.1 / 2.6; 10 MHz mode (iref 4 uA):
  tt 0 C 1.1 / 2.3, tt 85 C 1.9 / 2.5, ss 0 C 0.4 / 2.3, ss 85 C 0.8 / 2.5. Worst 3-sigma
  bound 11.9 mV (ff 85 C); no die moved its CM by more than 1 uV peak-to-peak over the
  window. The project rows cm_rest, cm_rest_10m and cm_relax hold this on the cm bench
  (samples = 30, tt and ss, 0 and 85 C). On the extracted core (`signoff sim ... cm
  --corner tt --samples 30`): cm_rest_mv -1.4 to 8.4 mV (sigma 2.2), cm_rest_10m_mv -2.3
  to 7.4 mV, cm_pp_mv under 3 uV on every die.
- Cost: 32 uA more in the slow path; power 0.932 mW at tt (power bench, schematic), was
  0.891. Start-up is slower, since the slow path's 100 kHz filter must settle: settle_us
  1.1 to 2.9 us (was 0.006), settle_gnd_us 1.7 to 7.9 us, settle_low_us 1.5 to 3.2 us
  (startup bench, schematic, tt, ss, ff at 0 and 85 C; rows at most 10 us).

## 12. DR-3 not met: the CM probe reads the CMFB loop against a positive loop through the tail

The design review's DR-3 asks that the CM loop gain read at the probe (cmfb_o -> cmfb_i)
lie within 3 dB of the CMFB loop alone (OTA gates held) and that the latter be at least
30 dB at 1 kHz. With both inputs AC-coupled, the MFB ties the OTA's input CM to its output
CM at DC (beta 1), so the rest of the circuit, with the probe open, is a CM loop of gain
B = (g_tail / 2) Z_o1,cm A2,cm through the input pair's tail (g_tail: the tail's output
conductance; Z_o1,cm: the first stage's CM impedance with the loads held; A2,cm: the second
stage's CM gain). The probe reads A / (1 - B), so DR-3 needs |B| under about 0.29 (-10.7 dB)
at every corner. The present stage has B about +30 dB (33 x). Figures below: dev runs, tt
27 C, 20 MHz mode, schematic, 1 kHz, A with the OTA gates held by an L/C break, B with the
CMFB opened by an L/C break at cmfb_i and the OTA gates driven in CM through an L/C break.

- Attempt 1, a longer tail (its reference alike): tail units 2/1 um -> 4/2, 8/4, 16/8 um
  (W/L kept): B 30.6 -> 28.8, 27.1, 25.4 dB. The kit's long-channel NMOS keeps much of
  its output conductance (26 uS at L = 8 um and 107 uA against 48 uS at L = 1 um), and a
  cascode does not fit: the tail has 131 mV at the signal's trough at ss, 1.08 V, 0 C
  (sfdr bench), 65 mV in the 2x overload.
- Attempt 2, a replica-biased tail: the tail's gate from a replica branch (one or three
  tail units under two small copies of the input devices, gates on vip and vin, fed from
  ibp), so that the tail current follows a replica at the same drain voltage. At tt 27 C
  B fell to -22.6 dB, but it is a cancellation of two near-equal conductances: over tt,
  ss, ff at 0 and 85 C in both modes B ran from -12 to +24 dB, and with the replica at
  M1's current density (W 15 um) +13.8 dB at tt. Not robust; not kept.
- Attempt 3, a CM-diode part in the first-stage loads: two of the six load units per side
  with their gates on the average of o1n and o1p (two rhigh resistors of about 300 kohm,
  5 x 5 um caps across): B fell to +7.7 dB only, the CMFB alone to 27.6 dB (under 30),
  the output CM sat 45 mV off vocm, and the operating point found a second state with
  both outputs at 0 V (the diode part is a fixed load part, note 1). Four of six units:
  the CM 404 mV off. Not kept.
- Analysis: B / A = g_tail / (2 Gm_cmfb) for any CMFB that acts on the first-stage loads,
  so |B| <= 0.29 with A >= 30 dB needs g_tail / 2 Z_o1,cm A2,cm <= 0.29 independently of
  the CMFB: with Z_o1,cm A2,cm = 1.6 Mohm that is g_tail <= 0.36 uS, a hundred times under
  a simple tail, which only a cascode (no headroom here) or an unbroken second CM loop of
  its own at the first stage (a nested CMFB, a change of the core's architecture) gives.
- State: the row dr3_probe stays in signoff/pending with its best figure; the CM loop's
  stability is still read at the probe (pm_cm), where the positive loop is part of what
  the probe sees.

## 13. CM phase margin about 50 deg after note 11; what moves it and what does not

- Seen (stab bench, schematic, after note 11 with the fast path's degeneration still at 58
  kohm and 12 x 12 um across each sensing resistor): pm_cm_deg 50.05 deg at tt, 0 C.
- Tried (stab, ff, 0 C, the least corner, schematic), degeneration RDG / Ccm / other:
  16 kohm (60 um) / 16 x 16 um: 50.5 deg; 10 kohm / 20 x 20: 49.6; 26 kohm / 16 x 16:
  50.0; 16 kohm / 16 x 16 with the slow filter twice as slow (RLP 300 um): 50.3; the same
  with a 780 ohm nulling resistor (RZ 3 um, was 2 um): 51.1; 16 kohm / 20 x 20: 50.9;
  16 kohm / 20 x 20 with RZ 3 um: 51.5 deg (kept). The margin hardly follows the CM
  crossing (25 to 47 MHz over these runs): the probe reads the CMFB loop against the tail
  loop of note 12, whose phase turns through the crossing region, and a pair of poles
  near 100 MHz sets the ceiling.
- Now (extracted core, stab bench, ff, 0 C): 51.1 deg; project row pm_cm_50 (50 deg)
  holds it with little margin. The next step is the one of note 12 (a core without the
  tail loop).

## 14. Area: the coupling capacitors hold nine tenths of the stage

- Tally (device footprints from the netlists of the leaves, the kit's PCell outlines: MIM
  with its Metal5 enclosure, rppd and rhigh with their contact heads, MOS with their
  diffusion; no routing or spacing; schematic): giasdc_mfb 0.0999 mm2 (MIM 0.0996, of it
  the two Cc 0.093), mode bank 0.0032, cal bank 0.0014, giasdc_ota 0.0055, giasdc_bias
  under 0.0001; in all 0.110 mm2, 0.108 of it MIM. The drawn core giasdc_ota was then 79.9 x
  159.1 um = 0.0127 mm2 with its routing (81.0 x 176.0 um since the mirrored routing of docs/layout.md). The plan budgeted about
  0.07 mm2 of MIM; the published 40 nm stage is 0.014 mm2 (its Cc is 24 pF of MOM, against
  70 pF of MIM here, sized from R1 for the 0.5 MHz high-pass with both inputs coupled,
  note 5).
- What the area buys (noise and ac benches, schematic, tt 27 C and ss 85 C, the stage of
  commit c717763 with the MFB's R1, R2, R3 times k and Cc, C1, C2 and both banks' C over
  k, so every corner stays where it is): vn_in_uvrms 93.7 / 114.0 uV at k = 1 (tt / ss
  85 C), 100.8 / 122.4 at k = 1.2, 107.5 / 130.3 at k = 1.4; gain_2m_db, fc_lp_mhz and
  fc_hp_khz moved by under 0.1 dB, 1 % and 0.3 %. At k = 1.4 dgain_inn1k_db moves from -0.41 to
  -0.30 dB, the edge of the DR-1 row, whose computed value follows R1. A fit at tt, vn^2 = 1857 + 6925 k
  (uV^2), gives the resistors' share of the noise power as about 79 %.
- Rule: the MFB changes for area only where every noise and gain row keeps 15 % of
  margin at every corner. k = 1.2 leaves 13.8 % on the stretch row noise_typ (117 uV at
  tt) and k = 1.4 8 %; the fit allows k up to about 1.16 (99.5 uV at tt), which would
  save about 14 % of the MFB's MIM (0.014 mm2). Not changed in this revision: the stage
  was re-verified with the present MFB; the k = 1.15 step is left for the next one.

## 15. The extracted core made the stage's transients about three times slower

- Failure: with giasdc_ota's layout key in signoff/giasdc.toml, a whole `.ci/run` (clean
  clone of commit 1f825d3) ran past 85 minutes: one run of the startup bench (three 12 us
  transients with the ADC front ends clocked) took about 40 CPU-minutes on the extracted
  core, against about 11 on the schematic.
- Cause: Magic extracts every finger and every unit of the drawn core as a transistor of
  its own (221 of them, 57 of them dummies with all four terminals on one rail), where the
  schematic has 22 instances with ng and m; ngspice evaluates the PSP model once for each.
  The 342 wiring capacitors are not the cost.
- Fix: `make extracted` takes signoff's own extraction (`signoff extract`) and merges the
  units that are in parallel (same model, gate, bulk, drain/source pair, w and l) into one
  instance with m = N and the units' mean junction areas and perimeters on each terminal
  (layout/merge_units.py, with tests/test_merge_units.py); a dummy with all four terminals
  on one net is dropped (no voltage across it, so no current and no charge). Every wiring
  capacitor stays. signoff/giasdc.toml names that netlist as the cell's `extracted`, and
  signoff run matches it against the schematic. Comparison, same decks (signoff's run.sp
  of the startup bench, first transient only, tt 1.2 V 0 C; and the stab bench at tt 0 and
  85 C): Magic's netlist 564 s, merged 212 s, schematic 199 s for the transient; the
  outputs read at the ends of the track phases within 26 uV of Magic's netlist over the
  whole 12 us, settle_us 2.156 us for both (2.106 on the schematic); stab: pm_dm 95.547
  against 95.549 deg, pm_cm 52.959 both, ugf_dm 72.231 against 72.227 MHz, lg_cmfb
  55.052 dB both.
- Mismatch on the merged netlist: the kit scales delvto and factuo with 1/sqrt(m w l), so
  N units merged draw the same spread as N units apart; the small width and length draws
  (4 nm and 2 nm) are drawn once for the merged instance rather than averaged over its
  units, which makes the merged netlist's mismatch slightly pessimistic (as the
  schematic's m is).
- The startup bench's time step: `tran 2.5n` and `tran 5n` took the same time as `tran 1n`
  (205 and 206 s against 212 s), so the step is set by the clock edges, not by the step
  limit. reltol = 1e-3 in place of 1e-4 halved it (112 s); see the comparison below.
  Against reltol = 1e-4, same deck and netlist (merged extracted core), ss 1.08 V 0 C, all
  three runs of the bench: settle_us 3.106, settle_gnd_us 8.081 and settle_low_us 3.456 us
  with both; the end-of-track reads within 1.5, 3.1 and 0.5 mV over the runs (the 3.1 mV in
  the gnd run's slow tail, inside the 20 mV band); 98 s against 214 s for the first run.
  So the startup bench runs at reltol = 1e-3; the other benches keep 1e-4.

## 16. SFDR margin at ss 85 C stays about 4.7 dB; its HD2 is not set by the tail

- Seen (sfdr bench, merged extracted core, ss 1.08 V): sfdr_dbc 49.65 at 85 C (HD2 -49.65,
  HD3 -52.6 dBc, tail_vds_min 172 mV) and 51.28 at 0 C (tail 128 mV); on the schematic at
  ss 85 C, 50.08. The row asks 45; the first cut had 49.2 there. The overload bench's tail
  at ss is now 103 mV (65 mV in the first cut).
- Tried (schematic, ss 85 C, same bench): the input pair at L = 0.5 um in place of 1 um
  (lower Vgs, more tail headroom): 49.32 dBc, the tail's minimum 167 mV against 169 mV;
  a tail of 4/2 um units in place of 2/1 um (higher output resistance): the output CM
  moved 77 to 125 mV off vocm (the mirror's reference stayed 2/1 um) and the operating-
  state check stopped the run. The tail's headroom does not set the HD2: it moved neither
  way with it.
- Traced so far (the sfdr bench's deck at ss 85 C, merged extracted core, writing the
  continuous outputs too; 128-point FFT at the held samples' instants): the continuous
  differential output v(outp, outn) has HD2 -49.45 dBc at the sampling instant (end of
  track) and -51.0 dBc at mid-hold, the held samples -49.65: the sampler's hold adds
  nothing, and the stage's output itself carries the HD2, raised by the track phase's
  charge kicks. The output common mode carries the fundamental 28.7 dB under the
  differential signal (the single-ended drive excites the CM loop, whose gain at 6 MHz
  is small) with its own 2nd harmonic; the OTA's inputs vgp and vgn show HD2 of -48 and
  -42 dBc: the halves are driven unequally and the CM and DM swings mix.
- Not changed: the row is met by 4.65 dB at its worst; the mixing of the CM swing into
  the DM output has not been traced to a device. Next: the CM loop gain at 6 MHz (the
  fast CMFB path's degeneration) and the first stage's CM-to-DM mixing, with the sfdr
  bench at ss 85 C.

## 17. The model bench's block runs: loop break, slew transient and kick time constant

- Failure: in benches/model/ota.sp the operating-state check's transient ran with the
  stage's loop already broken at the OTA gates and stopped with "timestep too small"
  (tail node, 58 ns) on the extracted core. Fix: the check runs with the break closed
  (1e-15 H, 1e-18 F) and the break opens only afterwards.
- Failure: the slew transient with a 1 GH / 1 F break stopped at its first step on the
  extracted core, and 1 mH / 1 nF took 250 s at ff in the 10 MHz mode (8745 steps in its
  first 2 ns). Fix: 1 mH / 10 pF, 5 s, slew rates within 0.3 % of the 1 nF run.
- Failure: the model's recovery from the sampler's charge kick first took its time
  constant from the DM loop's crossing (3.75 ns), which gave HD3 -55 dBc and a 19 %
  settling error a kick, against the func bench's full held amplitude. Fix: the output
  node's own pole with Cs on it (0.79 ns on the extracted core).
- Known limit: the model's HD3 is the slewing part only (-79 dBc at tt, model bench);
  the sfdr bench's HD3 at tt is -58 to -60 dBc, and the worst SFDR is HD2-limited (note
  16), which the model does not hold. The stretch row model_snr (55 dB) reads 54.7 (tt),
  55.8 (ss), 54.0 dB (ff): the output noise folded from above the Nyquist band (about
  510 uV at tt, 76 % of it from R2 and the OTA) is as large as the noise in band.
- ngspice trap met: vectors named `no` and `or` are taken as keywords, and `wrdata` then
  writes fewer columns without an error; the model's reader checks the column count.

## 18. The planted fault that moves the model: both input devices narrowed was not caught

- Both input devices at a quarter of their width raised noise to at most 134 uV (ss, 85 C)
  against the 150 uV row, and no other row missed; from a sixth of the width the stage left
  its operating state at ss (output CM -47 mV, tail 69 mV), so every bench at ss stopped with
  an error, which signoff does not count as a catch; at an eighth, noise 139 uV at tt 85 C.
- The planted fault is therefore M1 alone at a quarter width (tests/faults/
  circuit_pair_m1_narrow.patch, schematic and layout table alike so that LVS matches): the
  offset row catches it (band -96.5 to -85.2 mV, tt, 30 dies), and the model's offset and
  noise move with it (ota_vos_mean_mv -91.4 mV, model_vn_in_uvrms 110.7 uV).

## 19. The configuration register's gates make the func bench about 3.3 times slower

- Seen (func bench, signoff sim, merged extracted core): 20.2 min at tt with giasdc_cfg's
  routed gate netlist (280 transistors) loading bw10 and cal, against 6.1 min with sources
  on the pins; the figures equal (vout_diff_vpp 1.1779 V, track_err_pct 0.04484 %); ss 20.0
  against 5.6 min, ff 19.4 against 5.5 min.
- Cause (the func decks cut to 1 us, plain ngspice, tt): 131 k iterations with and without
  the gates, 248 s against 69 s: the kit's OSDI transistors have no bypass, so the register's
  280 devices are evaluated at every iteration though their nodes are still after the load.
- Tried: the register on a supply of its own (234 s, within the runs' spread); `.option klu`
  (219 s, 12 % less; not taken in this revision).
- Kept: the gates, as the specification's whole-circuit run asks; func costs about 60
  CPU-minutes in CI over three corners and cfg (2 us) about 24.

## 20. The 10 MHz mode with cal = 1 was not calibrated

- Seen (crossings, docs/crossings.md of commit 587d631): fc_ratio_10m 0.579 at ss_bcs and
  0.585 at ff_lv_hot, the two crossings where the rule sets cal = 1, against 0.45 to 0.55
  (DR-5's band, which its row holds at ss with cal = 0); fc_lp_10m_mhz 11.4 to 12.7 MHz.
- Cause: the cal bank adds a fixed 40 % of C1 and C2 in both modes, while the mode bank
  doubles them, so with cal = 1 the 10 MHz corner is 1.4/2.4 = 0.58 of the 20 MHz one.
- Attempt 1 (not kept): a second cal bank of the same size, in when bw10 and cal are both 1
  through the kit's sg13g2_and2_1. On a copy of the tree (signoff sim, extracted core): ac
  at ff gave fc_ratio_10m 0.507 to 0.512 and left the 20 MHz mode's corners unchanged to
  the printed digits at ss and ff; but stab at ff gave pm_cm 50.34 deg at 0 C against 51.08
  without it (project row pm_cm_50: 50 deg) and pm_dm 87.7 against 93.8 deg: the bank's C2
  plate, on in the 10 MHz mode with cal = 1, loads the outputs further. The model bench's
  decks also needed the AND cell listed among the command bench's cells ("unknown subckt").
- Attempt 2 (not kept): C1 only (the C1 half of the MFB's corner: fc goes as
  1/sqrt(C1 C2)), 0.87 times the base C1 (34.1 x 34.1 um), its C2 part a 2 x 2 um
  cap_cmim: pm_cm 51.01 and pm_dm 94.6 deg at ff, but fc_ratio_10m only 0.563 (the OTA's
  finite GBW and the higher Q keep the corner up).
- Attempt 3 (kept): C1 only, 1.7 times the base C1 (47.7 x 47.7 um of cap_cmim): ac at ff
  fc_ratio_10m 0.538 (cal = 1), at ss 0.511 (cal = 0, unchanged), the 20 MHz mode's corners
  and gains unchanged to the printed digits; stab at ff pm_cm 51.01 deg (51.08 before),
  pm_dm 94.6 deg. In the 10 MHz mode with cal = 1, C1 is then 4.1 and C2 2.4 times the
  base, so Q rises by about sqrt(4.1/2.4) = 1.3 (from about 0.65 to 0.85, by the MFB's
  Q ~ sqrt(C1/C2)); the gain at 2 MHz there is 15.4 dB at ff. Area: about
  0.005 mm2 more of device footprint (two 47.7 x 47.7 um MIMs, one a side, with their
  Metal5 enclosure; note 14's way of counting), so the stage's devices come to about
  0.115 mm2.

## 21. giasdc_cfg's flow and gate bench: the power grid's minimum core and a bench bug

- Failure: the first floorplan of giasdc_cfg (a 53 um core) stopped the stock power grid
  with PDN-0185: its TopMetal2 straps need a core over 54 um. Fix: the die is 100 um square
  with a 65 um core (flow/config.mk); the block uses 12 % of it.
- Failure (the bench, not the design): benches/cfg_gates.sp first printed cfg_ok = 0 with
  every level right: ngspice's `vector(10)` is 0 to 9, not ten zeros, so the expected
  levels were wrong. Fix: `0*unitvec(10)`.
- ngspice trap met in benches/curves.sp (no failure of the design): `set mode = 20m` stores
  0.02, so the bench names its files and figures bw20 and bw10.

## 22. The core again: a CM loop with no positive loop beside it; first candidate

The design review of the drawn core (findings R3-1 and R3-2) asks for a core whose CM
probe reads the CMFB loop alone (DR-3 as worded), pm_cm of at least 55 deg with a positive
return ratio, an OTA DC gain of at least 60 dB and the tail saturated with 50 mV to spare.
This note records the analysis and the first candidate (docs/records/ota_candidate.spice,
a record, not the product: xschem/giasdc_ota.sch is unchanged).

- Analysis. With both inputs AC-coupled the MFB ties the OTA's input CM to its output CM
  at DC, so with the probe open the rest of the circuit is a CM loop of gain B = (the
  OTA's input-CM to output-CM gain). DR-3 asks -0.41 < B < 0.29. In any two-stage core
  whose first stage sets the second stage's current (a CM-diode load mirrored into M6),
  B = lambda_tail / lambda_out: the tail's relative output conductance over the output
  stage's, whatever the CMFB does. Measured on the kit (plain ngspice DC sweeps, 27 C and
  ss 0 C): NMOS gds at 100 uA, L = 2 um, is 54 uS at VDS 0.2 V and 38 uS at 0.3 V
  (lambda about 0.4 to 0.5 /V), and a cascode tail at the headroom there is (bottom device
  at about 0.09 V) still 15 to 26 uS at 155 uA: B stays about 1 to 1.5. The CMFB's own
  gain A does not enter B, so a stronger CMFB does not help, and injecting the CMFB at the
  first stage (as now) gives B / A = g_tail / (2 Gm_cmfb), which needs Gm_cmfb about 55
  times g_tail for A at 30 dB.
- Candidate. First stage: NMOS pair 80/2 um in 20 um fingers (the kit's narrow-width
  effect raises Vth: 0.338 V with 5 um fingers against 0.302 V with 20 um ones at ss 0 C,
  50 uA); tail 12 units of 8/1 um (reference alike); PMOS loads 40/0.5 um whose gates sit
  on vcm1, the average of o1n and o1p through two rhigh resistors (CM-diode loads: the
  first stage holds its own CM); a cross-coupled 1/0.5 um PMOS pair cancels part of the
  first stage's output conductance (1.2 uA, 17 uS against about 35 uS). Second stage: M6
  200/0.5 um, a mirror of the loads, 247 uA at tt. The CM loop through the tail is
  cancelled by feed-forward: a replica M5 of M6 (gate on vcm1, behind a 200 kohm / 1.35 pF
  low-pass) feeds an NMOS diode M8 whose gate drives the sinks M7 (100/2 um), so that the
  sinks follow every change of the first stage's current in M6's ratio. The CMFB acts at
  the outputs: a PMOS source M6C on each output (about 8 % of the output current) from the
  cmfb_o diode, with a fast degenerated pair and a slow path (low-pass, five-transistor
  amplifier, M26 into the diode) for the DC gain.
- Figures (OTA alone, plain deck with the ota bench's load and DC loop): A0 64.1 dB at
  tt, 63.6 at ss 1.08 V 0 C, 63.8 at ff 1.32 V 85 C (row ota_a0 today 44 dB, drawn core
  46.4 to 46.9); output CM 4 to 8 mV under vocm; tail VDS 317 / 219 / 427 mV against the
  model's vdss 131 / 119 / 155 mV at tt / ss / ff. Stage (stab bench, schematic, tt 0 and
  85 C, both modes): dr3_probe_err_db -0.10 to -0.56 dB (row +-3 dB: met, was -25.9 to
  -33.5), lg_tail_db (B) -23.4 to -38.4 dB, lg_cmfb_db 35.8 to 38.5 dB, the return ratio's
  phase at 1 kHz within 1 deg of 0 (positive). Not met: pm_cm 32.5 deg (20 MHz mode, cal
  0, tt 0 C; 41.8 at 85 C; 75 to 88 deg in the 10 MHz mode), pm_dm fell to 61.8 deg (M6's
  gate is 100 um2 against 5 um2).
- What moved pm_cm (all stab at tt, schematic, 20 MHz mode, cal 0, 0 C): the CMFB loop
  alone (the OTA's gates held) already turns its phase from -91 deg at 3 MHz to -154 deg at
  10 MHz and -243 deg at 20 MHz in the 20 MHz mode, and not in the 10 MHz mode (-105 deg at
  10 MHz): the cause sits in the OTA's CM path at full current, not in the tail loop. A
  faster CMFB (10 MHz crossing) gave 16 deg; a slower one (4 to 5 MHz) 19 to 59 deg with
  A down to 27 dB in the 10 MHz mode until the feed-forward's ratio was centred (the slow
  path had run out of range: M26 at 0.45 uA); the vcm1 caps 6.25 times larger gave 4 deg, and
  without them the 10 MHz mode fell to -6 deg; the feed-forward behind a low-pass 25 to 33 deg.
- The cause of the phase was found next (note 23): not in the OTA but in the banks. The
  candidate, grown into the adopted core, is note 24.

## 23. The banks' off plates carried the output CM into the CMFB's reference

- Seen (stab bench, schematic, candidate of note 22, tt 0 C): pm_cm 32.5 deg with cal 0 in
  the 20 MHz mode, 46.8 with cal 1, 77.8 and 84.5 deg in the 10 MHz mode; the CMFB loop
  alone (the OTA's gates held) turned its phase from -91 deg at 3 MHz to -243 deg at
  20 MHz in the 20 MHz mode only. The margin fell with the area of the C2 plates of the
  banks that are off: 164, 118, 50 and 4 um2 in those four states.
- Cause: a bank that is off ties its C2 plate to vocm through M3 (DR-5's fix). The output
  CM then reaches vocm, the CMFB's reference, through the off C2 plates (about 0.25 pF a
  side), and the CMFB sees part of its own output on its reference: a second path around
  the error amplifier. vocm is the ADC's, taken through 1 kohm and 10 pF in the benches,
  and is to drive gates only (the plan's port list).
- Fix: the off plate is tied to vss (giasdc_bank, M3p and M3n; the bank loses its vocm
  port). On the same run with only that change (a copy of the stab deck, bank nets edited):
  pm_cm 73.8 deg with cal 0 and 74.2 deg with cal 1 (20 MHz mode), 83.7 and 84.5 deg (10 MHz
  mode); tying the plates to the stiff bench vcm in place of vss gave the same, which
  shows the reference path as the cause. The plate at vss leaves M2 off with its source
  0 V and its drain at the virtual ground: its leakage (nA at ff 85 C) flows through R3,
  a fraction of a mV of CM, alike on both sides.

## 24. The redesigned core with the banks mended: most rows met on the schematic, the CM swing at the signal frequency not

The candidate of note 22 was grown, with the banks of note 23, into a full core
(docs/records/ota_candidate.spice holds it as a record; the product still has the core of
notes 11 to 21). Figures: `signoff sim signoff/giasdc.toml BENCH --schematic` on copies of
the tree with the candidate's netlists in build/netlist/ (schematic, estimated wire loads),
and the OTA alone in a plain deck with the ota bench's load and DC loop.

- Changes from note 22: bias current into ibn 16 uA (giasdc_bias mirrors iref twice) with
  the ibn mirrors' gates behind 400 kohm (rhigh) and 2.6 pF (about 100 kHz with the gates,
  R3-3; no AC run into the node was made); MBP and the ibp port removed; loads 56/0.7 um
  (the loads made about a quarter of the OTA's output noise, mostly 1/f at 0.35 um: noise
  at tt 111.1 uVrms with 28/0.35 um loads against 109.5 with 56/0.7); M6 168/0.35 um and
  the replica M5 50.4/0.35 um; sinks 200/2 um (vdss 0.213 V at ss 85 C with 100/2 um, at an
  output trough of 0.234 V: HD3 -46.1 dBc there); M8 65/2 um (13 of M7's 40 fingers, so
  that the slow CMFB path keeps 5 to 15 uA of range at every corner in both modes: with 12
  fingers M26 ran to 0 uA in the 10 MHz mode at ff); CMFB actuator ratio 6; the
  feed-forward's low-pass taken out.
- Met on the schematic: A0 (ota bench) 62.3 dB at tt, 62.3 at ss 0 C, 62.7 at ff 85 C
  (60.4 at ss 85 C, not a row point); stab at tt, ss, ff, 0 and 85 C, both modes:
  dr3_probe_err_db -0.48 to +0.55 dB (row +-3 dB), lg_cmfb_db 40.4 to 44.8 dB, the return
  ratio's phase at 1 kHz within 1.8 deg of 0, pm_dm 62.4 deg at worst, pm_cm 52.3 deg at
  worst (ff 85 C; row pm_cm_50 met, the 55 deg asked not); power 1.013 mW at tt; ac rows
  (earlier step with 100/2 um sinks): gain_2m 15.41 to 16.09 dB, fc_20m 17.55 to 23.62 MHz,
  fc_hp 438.9 to 612.2 kHz, dr1, dr5 and mode10_ratio met; noise 92.6 to 125.4 uVrms,
  109.5 at tt (stretch row 117: met with 6 % left); offset, cm_rest and cm_relax on 30
  dies (earlier step): -2.71 to 2.40 mV, -12.1 to 0.9 mV, under 0.2 uV.
- Not met, and why it is not adopted: with the CM loop's crossing at 5 to 10 MHz (25 to
  47 MHz in the present core) the single-ended drive swings the output CM at the signal
  frequency. The sfdr bench's operating-state check (40 mV) stopped the run at tt 0 C with
  the output CM at -43 to +38 mV at 5.94 MHz; with the actuator ratio at 3 (crossing 3 to
  5 MHz, pm_cm at least 59.9 deg) the power bench's check at 2 MHz read -66 to +73 mV.
  Attempts toward pm_cm 55 with a CM loop fast enough: 1, ratio 3: pm_cm 59.9 deg, CM
  swing 73 mV at 2 MHz; 2, ratio 6: pm_cm 52.3 deg, CM swing 43 mV at 6 MHz; (before note
  23, a ratio of 6 with degeneration 30 kohm gave 16 deg: that was the banks).
- Next: a CM loop whose crossing lies near 30 MHz again with 55 deg (the feed-forward's node
  nbf carries about 8 pF of M7's gates: its pole near 16 MHz lets about a third of the input
  CM through at 6 MHz), and the SFDR at ss 85 C with the wider sinks (not run to the end).

## 25. The whole run of commit 20fb65a: a fault that no longer drew, a bench past its time-out

- Failure 1: the planted fault circuit_pair_m1_narrow (M1 at a quarter of its width) did not
  build: layout/giasdc_ota.tcl stopped with "pin of vip at x = -7.810 has no pin facing it".
  Cause: the fault drew M1 as four units of one finger (3.75 um) against M2's units of four
  fingers, and the mirrored routing (docs/layout.md) checks that every pin faces its twin's
  across the axis; a build that fails is no catch. Fix: the slip keeps M1's sixteen fingers
  and places and narrows each to 0.94 um (w = 15.04 um in the schematic alike). On a copy
  with the patch: LVS matches, and the offset row catches it (signoff sim, offset bench, tt,
  30 samples, extracted core: band -112.3 to -100.8 mV against +-40 mV).
- Failure 2: the func bench did not finish within the default 30 minutes at tt in that run,
  which shared the 8 cores with other simulations for its whole length (67.7 minutes in
  all, 417 CPU-minutes). Cause: func takes about 20 minutes a corner with the configuration
  register's gates (note 19) on an unloaded machine. Fix: the bench's own time-out
  (`minutes = 30` in signoff/giasdc.toml); its figures are unchanged.

## 26. The redesigned core adopted: a CM loop that crosses near 20 MHz, and a slow path that does not push past a vocm step

The candidate of note 24 is the product's core from this revision on (xschem/giasdc_ota.sch,
written by tools/schgen/gen_ota.py; layout/giasdc_ota.tcl). Runs here: `signoff sim
signoff/giasdc.toml BENCH --schematic` on copies of the tree at tt unless named, and two
development decks not kept: cmac (the stage with the ADC held in track, an AC source on
sig, printing the output CM per volt of sig) and cmlg (the stab deck's CM return ratio
printed at fixed frequencies).

- Seen: with the candidate of note 24, the output CM at 5.94 MHz was -6.3 dB of the source
  (cmac, tt 27 C), 49 mV for the sfdr bench's 0.1 V amplitude, while the OTA's input CM
  was -6.8 dB: the output CM followed the input CM. The present core of notes 11 to 21
  gave -16.8 dB in the same deck.
- Cause: the fast CMFB path lost its gain above a few MHz. The slow path's M26 supplied
  16.2 of the fast pair's 19 uA at cmfb_o, so the diode M14 ran at 2.7 uA (gm 36 uS), and
  the actuators M6C at 6 x that (16.5 uA) because the feed-forward gave 92 % of the
  sinks' current: the diode node's pole sat near the crossing. The 30 um rppd between the
  fast pair's sources (about 7.8 kohm) also cut the pair's transconductance.
- Fix (attempt 3 toward pm_cm 55 with a fast CM loop; attempts 1 and 2 in note 24):
  - RDG 2/2 um (about 0.3 kohm) and the fast pair's tails doubled (32 uA a side): the
    crossing went from 7 to 12 MHz with the diode still starved.
  - A fixed current into the feed-forward's diode M8 (MF1 from ibf, the diode MF2 and the
    source MF3, about 10 uA), so that the sinks take about 30 uA a side more than the
    feed-forward gives, which M6C supplies: M14 runs at 10 to 18 uA. The feed-forward's
    small-signal ratio is unchanged. Putting the same current into M6C by giving M8 11
    fingers in place of 13 (no MF branch) raised lg_tail_db from -29..-36 to -13.6..-16.6
    dB and dr3_probe_err_db to -1.65 dB at tt: the feed-forward then over-cancels.
  - M6 142.8/0.35 um (34 fingers) and M5 42/0.35 um (10 fingers), from 168 and 50.4 um:
    with M6 unchanged and 28 uA of fixed current the power was 1.31 mW (row 1.2 mW); with
    these, 1.05 mW at tt.
  - Figures (tt, 0 and 85 C, both modes): the CM crossing 16 to 27 MHz, pm_cm 82.6 to
    87 deg, the return ratio's phase at 1 kHz within 1.4 deg of 0, lg_cmfb_db 44.6 to
    47.7 dB, dr3_probe_err_db -0.11 to +0.42 dB, pm_dm 65.1 deg at worst; cmac: output CM
    -17.6 dB (13 mV) at 5.94 MHz; the sfdr bench's operating-state check passes.
- Second failure, found by the new CM step bench (benches/cmstep.sp, vocm stepped by
  50 mV): the output CM rose 244 mV past its final value and settled in 1.7 us (overshoot
  388 %). Cause: the slow path compared the low-passed vcms with vocm itself, so a step of
  vocm was a full error to its high gain until the 100 kHz low-pass followed. Fix: the
  slow path low-passes the difference: RLR (rhigh, as RLP) on M22's gate and CLP, 35.4 um
  square, between the two gates (the same time constant for the difference, half the MIM
  area of the 50 um cap to vss); a step reaches both gates alike. Overshoot 6.1 % and
  518 ns to 1 % at tt (ss 5.5 %, ff 8.1 %).
- Also with this core: the tail's saturation is part of the operating-state check
  (lib/opstate.ctl: 50 mV over MT's vdss, from a replica of MT in lib/stage.spice), and
  the ibn node (design review R3-3): an AC current into ibn on the OTA alone (a copy of the
  ota bench, schematic) gives ibf / ibn -3 dB at 82 kHz at tt, 58 kHz at ss and 134 kHz at
  ff, -11 to -20 dB at the 0.5 MHz high-pass corner and -27 to -31 dB at 2 MHz; ibn's own
  impedance is flat at 3.1 to 3.9 kohm (the diode MBN) to 100 MHz. The mirrors' gates (tail,
  sinks' start-up, CMFB tails, MF1) sit behind that low-pass, below the band.

## 27. SFDR of the redesigned core: the tail's output conductance modulates the pair

- Seen (sfdr bench, schematic): 48.5 and 49.9 dBc at tt 0 and 85 C, 47.9 and 47.7 at ss,
  49.0 and 50.7 at ff, HD2 setting it but at ss 85 C; the core of notes 11 to 21 gave
  54.7 to 54.95 at tt and 50.15 at worst. The locked row (45 dBc) is met; the project row
  sfdr_53 (design review R3-2) is not.
- Traced (sfdr, tt 0 C, one change each on copies): the actuators M6C at L = 1 um 48.6
  dBc; the pair 120/3 um 48.95 and 40/1 um 49.2; the tail MT replaced by an ideal current
  source 58.8 (HD2 -64.8); an ideal source with 0.3 pF beside it HD2 -60.4; an ideal
  source with 13.2 kohm beside it (MT's 76 uS) HD2 -51.8. Cause: the input CM (about half
  the source's swing, through the MFB) moves the tail node, MT's output conductance turns
  that into a tail current at the signal frequency, and the pair in weak inversion has its
  gain in proportion to its current: the DM signal is multiplied by the CM one, which is
  HD2. MT's own nonlinear conductance near its saturation edge adds about 3 dB to the
  linear figure.
- Attempts toward sfdr_53: 1, M6C at L = 1 um (48.6 dBc at tt 0 C); 2, the pair's length
  (48.95) and size (49.2); 3, every ibf mirror and its reference MBN at 32/4 um in place
  of 8/1 um (same W/L and units): worse, 41.3 dBc at ss 0 C (HD2 -43.5, HD3 -45.8; tail
  down to 203 mV) and 47.9 at ss 85 C, not traced further. Best figure 47.66 dBc (ss 85 C,
  schematic). Next: a tail whose conductance is cancelled or cascoded within the headroom
  at 1.08 V (the tail sits about 0.22 V up at ss 0 C), or the pair out of weak inversion
  at a noise cost.

## 28. Two benches that stopped with the redesigned core

- func and cfg at ss 0 C: the op of the circuit with giasdc_cfg's gates (func's second circuit)
  did not converge: dynamic and true gmin stepping, source stepping and the transient op
  all failed ("timestep too small", node inp at nan), while the same deck's first circuit
  (no gates) and every other bench at ss converged. Fix: `.option rshunt=1e12` in that
  deck (1 Tohm from each node to ground, pA at these voltages): a plain op of that circuit
  at ss 0 C then converged by dynamic gmin stepping (a copy of the deck cut to its op,
  extracted core). The same option in cfg.sp, whose op failed alike at ss.
- overload at ss 0 C: its check of the rest before the overload read -46.8 mV of output CM
  (band 40 mV). A copy of the deck with the window cut in three: -46.8 to +11.9 mV over the
  first 50 ns, -2.7 to +5.5 mV over 50 to 200 ns and -3.4 to +2.5 mV over 200 to 500 ns:
  the excursion is the ADC front ends' first two clock periods, started from an op taken
  with static clock levels (the core of notes 11 to 21 passed the same window; its
  figure there was not recorded). It is a start-up of the bench, not the stage's state; the check now reads
  0.1 to 0.5 us, still four ADC periods of rest.
- offset: every sample stopped with "operating state not measured": the deck writes the
  bench models out itself and so lacked the tail replica that lib/opstate.ctl now reads
  (note 26). Fix: benches/lib/tailrep.spice, included there; tests/test_tailrep.py checks
  it with the other two replicas against MT. On a copy: tt, 3 samples, -1.24 to 0.10 mV.

## 29. The drawn core's CM loop had a path around its probe: cmfb_o coupled to ibf and vcm1

- Seen (whole run of the redesigned core before this fix, extracted core): cm_step 23.6 to
  29.8 % (schematic 5.5 to 8.1 %), ugf_cm 10 to 13 MHz at ff 85 C, and pm_cm printed as
  412.8 to 427.8 deg, which the rows took as met. The CM return ratio at ff 85 C (cmlg,
  the stab deck's CM run printed at fixed frequencies) read 36.4 dB at +45 deg at 100 kHz
  and 17.3 dB at +133 deg at 1 MHz on the extracted core, against 41.7 dB at -43 deg and
  27.9 dB at -64 deg on the schematic; the operating points were equal to the mV.
- Cause: in the extraction cmfb_o couples 24.4 fF to ibf and 10.7 fF to vcm1, two nodes
  behind hundreds of kohm (the mirrors' gate low-pass and the first stage's CM average):
  above their poles they follow cmfb_o, and through the tail, the mirrors and M6 they move
  the output CM, a path from cmfb_o that the probe between cmfb_o and cmfb_i does not
  open. Found by removing the couplings of one group of nets at a time from a copy of the
  extracted netlist: only cmfb_o's mattered, and removing just those two capacitors gave
  the schematic's loop again (41.3 dB at -45 deg at 100 kHz, 28.5 dB at -57 deg at 1 MHz).
- Bench: a margin read at a crossing whose phase had risen past 0 deg came out above
  180 deg (412.8 for 52.8). benches/stab.sp now reads it 360 deg lower and prints a note.
- Fix: layout/giasdc_ota.tcl guards cmfb_o, cmfb_i, ibf and vcm1: a vss column on each
  side of their Metal3 columns and a supply track beside their channel tracks
  (docs/layout.md); cmfb_o to ibf 0.27 fF and to vcm1 0.09 fF, every coupling from cmfb_o
  or cmfb_i to ibf, ibn, vcm1, tail, nbf, o1n, o1p under 0.5 fF; the core 100.96 x 274.67
  um (+3.6 %); DRC 0, LVS match, mirror_cap 2.19 %, ota_a0 61.08 to 61.62 dB.
- After it (signoff sim, extracted core, ss and ff at 0 and 85 C): pm_cm 68.7 to 79.7 deg
  (ugf_cm 8.0 to 17.8 MHz), lg_cm_lf_deg within 1.8 deg of 0, dr3_probe_err_db -0.29 to
  +0.63 dB, pm_dm 55.4 deg at ff 85 C (row 55; schematic 59.8 there in the whole run),
  overload_recover 881 ns at ss (row 1000 ns). Still missed: cm_step, 26.1 to 31.7 %
  (schematic 5.5 to 8.1 %) with settling of 0.5 to 1.2 us, which the CM margin does not
  explain: the slow path's two gates carry unequal wiring (vcmsl 83 fF, vocml 68 fF in
  all, vcmsl 12.2 fF to vocm) and the step was not traced further. Attempts toward
  cm_step: 1, the slow path on the difference (note 26: 388 % to 6 % on the schematic);
  2, the guard of this note (29.8 % to 31.7 % at ff 85 C). The row stays in
  signoff/pending.
- Traced after the whole run of commit e7ba3c2 (cmstep at ff 85 C on copies of that
  extraction with couplings removed; nothing changed in the product): the output CM
  passes vocm about 40 ns after the step and peaks 14 mV over its final value at 0.55 us
  while the slow path's two gates move together (their difference stays at -2.2 to
  -2.5 mV) and cmfb has already come back: the overshoot is in the fast loop's response,
  not the slow path's. Removing every coupling of vcms gave 20.2 %, of so (the slow
  amplifier's output) to vcms alone (25.5 fF) 24.2 %, of vcms to vocm alone 31.6 %; those of
  nbf, tail, vcm1 with o1n and o1p, vop with von, cmfb_o with cmfb_i, sa with sb and dd
  gave 26.2 to 32.1 %. So vcms's wiring carries part of it (so couples the output CM past
  the slow path's low-pass into M26, against the loop), and the rest is not found yet.
  Next: guard vcms from so and sb, then trace the rest by its devices' junctions.

## 30. func's time-out of note 25 was the default

- `minutes = 30` (note 25) equals signoff's default time-out, so it changed nothing; the CI
  run of commit 460ab06 then failed its spec stage again (the printed part of its output
  did not name the row). func now has 90 minutes. In the whole run of commit e7ba3c2
  (52.8 minutes, nothing else on the machine) every bench finished inside its time-out.

## 31. The redesigned core's inner nodes on mismatched dies

Read once, outside CI: a copy of the cm bench that also prints the last value of the slow
CMFB amplifier's output so, the CM node cmfb, the feed-forward's node nbf and the first
stage's CM node vcm1 (`signoff sim ... --corner ss,ff --samples 30`, extracted core of
commit e7ba3c2, both modes at rest). No node sits at a rail and none relaxes: so at ss
0.477 to 0.499 V (20 MHz mode) and 0.534 to 0.556 V (10 MHz mode) under vdd 1.08 V, at ff
0.803 to 0.826 and 0.873 to 0.896 V under 1.32 V (sigma 5 mV: M26 stays on, with range
both ways); cmfb 0.477 to 0.505 V at ss, 0.767 to 0.792 V at ff; nbf and vcm1 within
+-5 mV of their nominal values; the output CM's peak-to-peak over 0.5 to 1.5 us 0.1 nV to
5.5 uV on every die; the tail 98 to 109 mV over its vdss at ss and 254 to 265 mV at ff.
No row prints these; the start-up rows (startup, startup_gnd, startup_low) cover the
start on the nominal die only.

## 32. pm_dm misses at ff, 1.08 V, 85 C with cal = 0

- Cause of the late find: the stab rows ran at each corner's own supply only, so CI never
  reached ff at 1.08 V (the crossing ff_lv_hot), and the crossings were not rerun on the
  redesigned core. The locked rows pm_dm and pm_cm now run at both supply ends as well.
- stab bench, extracted core, `signoff sim signoff/giasdc.toml stab --corner tt,ss,ff --at
  vdd=1.08,1.32 --at temp=0,85` on commit 821a8ea: in the 20 MHz mode with cal = 0 the DM
  margin is 53.96 deg at a 23.0 MHz crossing at ff, 1.08 V, 85 C, against 55; with cal = 1
  it is 66.99 deg there, and the CM loop holds (66.65 deg). At ff's own supply (1.32 V,
  85 C) the same case gives 55.37 deg, so the margin at ff is nil with cal = 0 and the low
  supply takes the rest. Every other of the 24 values (both modes at 12 points) meets the
  row (55.47 to 88.07 deg).
- The whole run in .ci/run on a clean clone of commit 8441aee gives the same figures.
  There the planted C2 fault, which pm_dm judges, caught nothing, as pm_dm fails without
  it; it stays in, open in signoff/pending until pm_dm is met.
- The crossing ss_bcs (slow transistors, fast passives) fails it too with cal = 0: 51.71 deg
  at 1.08 V, 85 C (stab bench alone at ss_bcs, commit 29b5fc5, extracted core; README).
- Cause not traced and no fix tried yet; open in signoff/pending (giasdc:spec:pm_dm).
