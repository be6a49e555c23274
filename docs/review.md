# Review table

The design review of the plan (DR-1 to DR-11) and a second reading of the plan and the
specification (cases R2-1 to R2-3). For each finding: the finding in a line, the test or
run in this project that shows its fix, and its figure now. Figures come from the
sign-off run named at the end of this file (giasdc_ota extracted from its drawn layout,
the other leaves from their schematics with estimated wire loads) unless another run is
named.

| id | finding | test or run | figure now |
|---|---|---|---|
| DR-1 | inn saw 1.5 kohm (its source on the 1 kohm vocm), not 500 ohm | `ac` bench source model (lib/stage.spice: inn through 500 ohm and 1 pF from a stiff vcm); the `ac` bench's pass 5 doubles inn's source resistor, project row `dr1_inn_source` | dgain_inn1k_db -0.4146 dB at tt against -0.43 dB computed (-0.39 to -0.46 over the rppd spread); gain_2m_db 15.35 to 15.49 dB at tt, 15.12 to 15.66 over the corners |
| DR-2 | the ADC model had no hold phase | `func` and `sfdr` benches sample with track 6.25 ns, hold, reset 2.5 ns and read mid-hold (lib/adcfe.spice); tests/test_sinefit.py and tests/test_fft.py test the sine fit and the sample picking on known waveforms | vout_diff_vpp 1.178 V at tt, 1.146 to 1.199 V over the corners, with giasdc_cfg's gates loading the 20 MHz mode and the corner's bit; sinefit and fft tests pass (pytest) |
| DR-3 | no probe point opened the CM loop | cmfb_o and cmfb_i are ports of giasdc_ota joined at the top level; the `stab` bench breaks the CM loop there (lg_cm_lf_db), and with L/C breaks prints the CMFB loop alone with the OTA gates held (lg_cmfb_db, project row `dr3_cmfb_gain`), the CM loop through the input pair's tail with the CMFB opened (lg_tail_db) and their difference at 1 kHz (dr3_probe_err_db, project row `dr3_probe`) | the CMFB loop alone is 51.26 to 56.4 dB over tt, ss, ff at 0 and 85 C, both modes (row 30 dB: met), 50.7 to 56.6 dB at the crossings (docs/crossings.md); the probe reads it against the tail loop (26 to 34 dB at 179 deg), so dr3_probe_err_db is -25.92 to -33.49 dB against +-3 dB: not met, in signoff/pending with three attempts recorded (design-notes.md, note 12) |
| DR-4 | inn DC-coupled turned reference levels into offset | both inputs AC-coupled through equal Cc (70 pF each); the `offset` bench prints vos_inn100_mv, the offset with inn's source 100 mV from vcm | offset 3-sigma band -2.872 to +2.589 mV (row 40 mV); vos_inn100_mv within 0.0009 mV of vos_out_mv in each of the 30 samples at tt (run of commit 93b143b, the OTA before note 11) |
| DR-5 | transmission gates at vdd/2 do not turn on at 1.08 V | bank switches are long-L NMOS at the virtual ground with the off plate tied to vocm; the `ac` bench prints fc_lp_10m_mhz and fc_ratio_10m, project row `dr5_mode_ratio` at ss (1.08 V, 0 C) | fc_ratio_10m 0.5107 at ss, 1.08 V, 0 C (row 0.45 to 0.55); with cal = 1 the cal bank alone gave 0.579 and 0.585 at the crossings ss_bcs and ff_lv_hot; with the 10 MHz mode's C1 step (design-notes.md, note 20) 0.532 and 0.536 there (docs/crossings.md), and project row `mode10_ratio` holds the ratio at every corner |
| DR-6 | the bench's sampling switch failed at ss | bootstrapped NMOS track and reset switches in lib/adcfe.spice; `func` prints track_err_pct | track_err_pct 0.069 % at ss, 0.045 % at tt, 0.036 % at ff (under 0.1 %; func bench, signoff sim, extracted core, with the gates) |
| DR-7 | headroom budgeted at a static 0.54 V | `sfdr` prints tail_vds_min_mv; the project bench `overload` (400 mVpp for 2 us) prints recover_ns, project row `overload_recover` (at most 1 us) | tail_vds_min_mv 128 mV at ss 0 C and 172 mV at ss 85 C (budget 100 mV; sfdr bench, signoff sim, extracted core); in the 400 mVpp overload the tail falls to 103 mV at ss (overload bench, signoff sim, extracted core) and the stage recovers in 831 ns at ss (row 1 us), 756 ns at tt |
| DR-8 | the corner is shared with the OTA | `ac` at every corner and both temperatures with the calibration rule (row fc_20m) | fc_lp_mhz 17.25 (ss 85 C) to 22.87 MHz (tt 0 C), row 16 to 25; cal_bit 0 at tt and ss, 1 at ff; at the crossings 18.17 to 22.94 MHz |
| DR-9 | noise budget used low-frequency gains | `noise` bench (.noise, integrated 0.5 to 20 MHz, rows noise and noise_typ); the model's comparison (model_noise) comes with the model | vn_in_uvrms 94.46 uVrms at tt 27 C, 115.1 at ss 85 C (row 150, stretch 117 at tt); the model's integrated noise against the stage's .noise: noise_err_db 0.110 to 0.119 dB at tt, ss and ff (row model_noise, +-1.5 dB) |
| DR-10 | output current too small for the slew rate | second stage about 280 uA per side; `sfdr` at every corner and both temperatures; the slew rate from the model's block runs comes with the model | sfdr_dbc 49.62 dBc worst (ss 85 C, HD2-limited, design-notes.md note 16), 54.05 to 54.68 at tt (row 45; the plan's 52 dBc target at tt is met); the OTA's slew rate from the model's block runs: 87 (falling) and 134 V/us (rising) at tt, 69 and 98 at ss, 107 and 169 at ff (model bench, the stage's own load); the model's slew-limited HD3 -70 to -85 dBc |
| DR-11 | the CM loop's phase margin | CMFB in two paths (design-notes.md, notes 11 and 13): a degenerated fast path that sets the CM crossing and a slow, low-passed path for the DC level; `stab` prints pm_cm_deg and ugf_cm_mhz in both modes; project row `pm_cm_50` (50 deg) | pm_cm_deg 51.01 (ff 0 C) to 58.08 deg (row 45, project row 50), 50.28 to 56.32 at the crossings; pm_dm_deg 94.62 deg (ff 85 C) worst |

## Findings of the review of the first cut (FC-1 to FC-4)

| id | finding | test or run | figure now |
|---|---|---|---|
| FC-1 | the common-mode loop failed on mismatched dies: at tt one die of 30 relaxed at about 20 MHz with the start-up detector firing, six of 30 lifted it at ss; CM 3 sigma about 90 mV (20 MHz mode) and 280 mV (10 MHz mode) | the OTA's CMFB has a slow, undegenerated path for its DC level and no start-up detector (a permanent 1 uA sink on each first-stage output): design-notes.md, note 11. The project bench `cm` (stage at rest, both modes, 30 fixed-seed samples) and rows `cm_rest`, `cm_rest_10m` (within 20 mV of vocm, 3 sigma about the mean) and `cm_relax` (peak-to-peak under 10 mV on every die), at tt and ss, 0 and 85 C. No start-up margin row: no start-up path switches in operation | 30 samples at tt and ss, 0 and 85 C, both modes: cm_rest_mv 3-sigma bands -7.07 to 14.68 mV, cm_rest_10m_mv -7.54 to 13.76 mV (rows +-20 mV), cm_pp_mv under 1 uV on every die (row 10 mV); schematic dev runs at ss: sigma 2.3 to 2.7 mV (design-notes.md, note 11) |
| FC-2 | the benches' operating state rested on a .nodeset and on ngspice's transient fallback | benches/lib/opstate.ctl, run by every bench but startup before it measures: output CM within 40 mV of vocm and the input pair's tail above 50 mV over a window of a transient, else the bench exits non-zero; the .op benches (ac, noise, stab) check that their op equals that transient's first point. The stage has no two-state node left; the shared nodeset only seeds the outputs at vdd/2 | every bench but startup passed its operating-state check at every corner and on every die of the sign-off run (signoff notes that sfdr, func, overload and cfg found their op through ngspice's transient fallback; their checks then read the state from the transient) |
| FC-3 | area: each Cc is 11 cap_cmim units of 65 x 65 um; no row holds area | a device-area tally by block and a study of scaling the MFB's resistors up and its capacitors down (design-notes.md, note 14; README, "Area") | 0.110 mm2 of device footprint, 0.108 mm2 of it MIM (0.093 mm2 the two Cc); the drawn core 0.0127 mm2; scaling by 1.2 would cost 7.6 % noise at tt and leave the stretch noise row 13.8 % of margin, under the 15 % asked, so the MFB is unchanged |
| FC-4 | one bench model in one place | the held track switch's gate tie is one subcircuit (bench_trktie in benches/lib/adcfe.spice) used by ac, noise, stab, offset, cm, sfdr and overload; the post scripts share benches/post/datfile.py, their tests tests/helpers.py | `duplicates --change` lists no shared run in benches/ or tests/ (the record generators share tools/runfiles.py); pytest passes |

## Cases of the second reading of the plan

These cases were read from the plan and the specification and then simulated here; each
held for the plan.

| id | case | what was done | test or run, figure now |
|---|---|---|---|
| R2-1 | with both inputs resting at ground the OTA could latch with both outputs at 0 V, and a startup bench whose vcm ramps with the supply lifts the gates through Cc and hides it | confirmed in a dev run on the first OTA (design-notes.md, note 1); the start-up detector that fixed it (notes 3 and 8) fired in operation on mismatched dies (note 11) and is gone: all load current is under the CMFB and each first-stage output has a permanent sink of about 1 uA, so nothing switches in operation | `startup` bench prints settle_gnd_us (both input sources held at 0 V) and settle_low_us (outputs forced to 0 V through the ramp), project rows `startup_gnd` and `startup_low`: settle_gnd_us 1.88 to 8.08 us (worst ss 0 C), settle_low_us 1.58 to 3.46 us, settle_us 1.16 to 3.11 us; at the crossings settle_gnd_us 2.2 to 5.3 us |
| R2-2 | with both inputs AC-coupled the high-pass corner is 1/(2 pi R1 Cc), 0.88 MHz with 43 pF, and no row held it | Cc sized from R1 (76 pF, then 70 pF to centre it over corners, note 7); project row `fc_hp` (400 to 650 kHz) on ac.fc_hp_khz | fc_hp_khz 421.8 (ss 85 C) to 598.2 kHz, 496.9 to 504.2 at tt; row 400 to 650 |
| R2-3 | the configuration register's load sequence could be read in conflicting ways (bit order, whether le needs a clk edge, clk edges needed after reset release) | giasdc_cfg (rtl/giasdc_cfg.sv) follows that rule: bw10 first, le copies with clk stopped, two clk edges after rst_n release; tb/giasdc_cfg_tb.sv tests the host sequence with clk stopped, every frame after every other, a chain of two, le high holding and a reset mid-transfer against a reference model; tb/giasdc_cfg_reset_tb.sv fails on any unknown output; the routed gate netlist runs in func, cfg and cfg_gates | logic: 2952 checks, failures 0; reset test: 45 checks, unknown_outputs 0; flow: violations 0, setup slack 4.325 ns, hold slack 0.0723 ns (slow and fast, 5 % derate); the planted logic fault (le sampled by clk) is caught by logic_bench; cfg_gates_load met at tt, ss, ff |

The runs: figures with no other run named come from the sign-off run inside `.ci/run` on a clean clone of commit 9361dd7 (corners tt, ss and ff with the rows' `at` points; offset at tt and the CM rows at tt and ss with 30 fixed-seed mismatch samples), with giasdc_ota simulated from its drawn layout's extraction (capacitance, parallel units merged: design-notes.md, note 15) and the other leaves from their schematics. Figures marked signoff sim come from `signoff sim signoff/giasdc.toml BENCH --corner C` on the working tree after commit 587d631 (the same circuit and layout but for the 10 MHz mode's C1 step, which is off in the 20 MHz mode those runs read); the crossings' figures from docs/crossings.md (commit 9361dd7). The dev runs named in design-notes.md were plain ngspice decks outside the project.

## Findings of the review of the drawn core (R3-1 to R3-10)

Each finding, what was done, and the run or test that shows it; a finding not built yet
stands in signoff/pending under its key.

| id | finding | test or run | figure now |
|---|---|---|---|
| R3-1 | the CM loop stands on a positive loop through a tail at the edge of triode | the redesigned core (design-notes.md notes 22 to 29): CM-diode first-stage loads, a feed-forward from the first stage's current to the sinks, the CMFB at the outputs with a fast pair and a slow path on the low-passed difference; the operating-state check asks 50 mV over the tail's vdss (benches/lib/opstate.ctl, a replica of MT); rows pm_cm_55, cm_step, tail_sat_sfdr; the banks' off plates no longer reach vocm (note 23) | extracted core, ss and ff at 0 and 85 C (note 29): dr3_probe_err_db -0.29 to +0.63 dB, pm_cm 68.7 to 79.7 deg, the return ratio's phase at 1 kHz within 1.8 deg of 0; cm_step 26.1 to 31.7 % not met (pending); the README's table for every corner |
| R3-2 | the second stage at L = 0.13 um; OTA gain 47 dB | M6 at L = 0.35 um, sinks at L = 2 um; row ota_a0 raised to 60 dB; project row sfdr_53 | ota_a0 61.08 to 61.62 dB (extracted, giasdc_ota.toml); sfdr_53 not met, 45.59 dBc at worst (pending, note 27) |
| R3-3 | ibn's pole in band; MBP's branch unused | the mirrors' gates on ibf behind 400 kohm (rhigh) and 2.6 pF, below the band; MBP and the ibp port removed | AC current into ibn (note 26): ibf / ibn -3 dB at 58 to 134 kHz, -11 to -20 dB at 0.5 MHz; ibn itself flat at 3.1 to 3.9 kohm to 100 MHz |
| R3-4 | the drawn core's supply through one via | layout/giasdc_ota.tcl: 0.7 um Metal2 over every tap strip with Via1 along it, 2 um Metal3 straps across each well region with 5-cut Via2 arrays, 2 um edge bars carrying the labelled ports, vop and von 0.7 um wide with 2 to 4 cuts a via; the current table and the IR drop in docs/layout.md | worst use of a current limit 0.32 (a strap's Via2 array at ff); IR drop at ff from one extraction with resistance: 0.56 mV (vss to the farthest sink), 0.91 mV (vdd to the farthest M6 source); the redesigned core keeps the straps and output widths (docs/layout.md, 100.96 x 274.67 um) |
| R3-5 | the routing not mirror-symmetric | layout/giasdc_ota.tcl routes one half and draws it mirrored (twin map from a short list), the crossing pairs between shields, shields between the first-stage outputs and the CMFB and tail nets; the command bench benches/symmetry.py (tests/test_symmetry.py) and project row mirror_cap in signoff/giasdc_ota.toml | largest difference between mirrored coupling capacitances over 0.3 fF: 98.7 % before, 0.31 % now (44 pairs; row at most 10 %); redesigned core (notes 26 to 29): mirror_cap 2.19 %, cmfb_o, cmfb_i, ibf and vcm1 guarded by vss columns and tracks |
| R3-6 | the model's tests could not fail | every approx on a value under 1e-9 sets abs (a test reads the files for it); known answers for the folded noise (kT/C), the sampled noise and SNR, HD3 in the linear-settling limit, the held value's slew direction, the noise gains near f0 and the loop gain with the input capacitance; nine planted slips (tests/model_slips/) applied to a copy of model/ by tests/test_model_slips.py; the ota deck's source model written from benches/lib/stage.spice; each state's offset corrected with its own A0 | pytest: all nine slips caught (the failing tests listed in each patch), no listed miss |
| R3-7 | documents that disagree with their runs | in part (pending r3_7_documents): the reset claim below; the tables are from the run each names | - |
| R3-8 | the reset claim on the RTL only | benches/logic.sh runs the reset test and the self-checking bench on the flow's routed gate netlist (the one func, cfg and cfg_gates simulate) with the kit's sg13g2_stdcell.v and sg13g2_udp.v in Icarus, zero delay, flip-flops starting at x; project rows logic_reset_gates and logic_bench_gates; tests/test_logic_bench.py for a missing or wrong netlist | gates: reset test 45 checks, gates_unknown_outputs 0; bench 2952 checks, gates_failures 0; the outputs are x before reset (3 of 3); in copies of the netlist, the output register without reset gave 10 unknown outputs, the synchroniser without reset 38, an x into the cal output buffer 15 (runs by hand, not committed) |
| R3-9 | a schematic that shows its circuit | xschem/giasdc_ota.sch and giasdc_bias.sch drawn by tools/schgen/ (halves mirrored, wires on the signal and feedback paths, labels for supplies and bias, reasons beside each group); tests/test_schematics.py; docs/img/schematic_ota.png | the netlist equals the intended device lines (test) |
| R3-10 | the benches stopped under a path with capitals | every deck passes its path with `setcs sourcepath` (ngspice lowercases `set`); tests/test_deck_paths.py runs each deck's line under a copy of benches/lib in a folder Work/Giasdc | the test fails on the old decks (13 of 13) and passes on these |
| R3-11 | pm_dm under 55 deg with cal = 0 at the crossing ss_bcs | stab bench alone at ss_bcs, both supply and temperature ends, commit 29b5fc5, extracted core | 51.71 deg at 1.08 V, 85 C; open (signoff/pending, giasdc:spec:pm_dm) |
