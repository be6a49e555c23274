# Review table

The design review of the plan (DR-1 to DR-11) and a second reading of the plan and the
specification (cases R2-1 to R2-3). For each finding: the finding in a line, the test or
run in this project that shows its fix, and its figure now. Figures come from the
schematic (leaf cells netlisted from xschem, estimated wire loads) in the sign-off run
named at the end of this file unless another run is named. Where a finding needs corners
that are not closed yet, the run at the corner it names is given and what is still to
come is said.

| id | finding | test or run | figure now |
|---|---|---|---|
| DR-1 | inn saw 1.5 kohm (its source on the 1 kohm vocm), not 500 ohm | `ac` bench source model (lib/stage.spice: inn through 500 ohm and 1 pF from a stiff vcm); the `ac` bench's pass 5 doubles inn's source resistor, project row `dr1_inn_source` | dgain_inn1k_db -0.41 dB at tt against -0.43 dB computed (-0.39 to -0.46 over the rppd spread); gain_2m_db 15.35 to 15.49 dB at tt |
| DR-2 | the ADC model had no hold phase | `func` and `sfdr` benches sample with track 6.25 ns, hold, reset 2.5 ns and read mid-hold (lib/adcfe.spice); tests/test_sinefit.py and tests/test_fft.py test the sine fit and the sample picking on known waveforms | vout_diff_vpp 1.175 V at tt, 1.143 to 1.196 V over the corners; sinefit and fft tests pass (pytest) |
| DR-3 | no probe point opened the CM loop | cmfb_o and cmfb_i are ports of giasdc_ota joined at the top level; the `stab` bench breaks the CM loop there (lg_cm_lf_db), and with L/C breaks prints the CMFB loop alone with the OTA gates held (lg_cmfb_db, project row `dr3_cmfb_gain`), the CM loop through the input pair's tail with the CMFB opened (lg_tail_db) and their difference at 1 kHz (dr3_probe_err_db, project row `dr3_probe`) | the CMFB loop alone is 51.3 to 56.4 dB over tt, ss, ff at 0 and 85 C, both modes (row 30 dB: met); the probe reads it against the tail loop (26.3 to 33.7 dB at 179 deg), so dr3_probe_err_db is -25.9 to -33.5 dB against +-3 dB: not met, in signoff/pending with three attempts recorded (design-notes.md, note 12) |
| DR-4 | inn DC-coupled turned reference levels into offset | both inputs AC-coupled through equal Cc (70 pF each); the `offset` bench prints vos_inn100_mv, the offset with inn's source 100 mV from vcm | vos_inn100_mv within 0.0009 mV of vos_out_mv in each of the 30 samples at tt; offset 3-sigma band -3.75 to +3.02 mV (row 40 mV) |
| DR-5 | transmission gates at vdd/2 do not turn on at 1.08 V | bank switches are long-L NMOS at the virtual ground with the off plate tied to vocm; the `ac` bench prints fc_lp_10m_mhz and fc_ratio_10m, project row `dr5_mode_ratio` at ss (1.08 V, 0 C) | fc_ratio_10m 0.511 at ss, 1.08 V, 0 C (row 0.45 to 0.55); 0.58 at ff, where the rule sets cal = 1 (the cal bank acts half as much in the 10 MHz mode) |
| DR-6 | the bench's sampling switch failed at ss | bootstrapped NMOS track and reset switches in lib/adcfe.spice; `func` prints track_err_pct | track_err_pct 0.068 % at ss, 0.045 % at tt, 0.036 % at ff (under 0.1 %) |
| DR-7 | headroom budgeted at a static 0.54 V | `sfdr` prints tail_vds_min_mv; the project bench `overload` (400 mVpp for 2 us) prints recover_ns, project row `overload_recover` (at most 1 us) | tail_vds_min_mv 131 mV at ss 0 C (budget 100 mV), 224 mV at tt 0 C; in the 400 mVpp overload the tail falls to 65 mV at ss (under the 100 mV budget) and the stage recovers in 781 ns (row 1 us); at tt 208 mV and 756 ns |
| DR-8 | the corner is shared with the OTA | `ac` at every corner and both temperatures with the calibration rule (row fc_20m) | fc_lp_mhz 17.36 (ss 85 C) to 22.95 MHz (tt 0 C), row 16 to 25; cal_bit 0 at tt and ss, 1 at ff |
| DR-9 | noise budget used low-frequency gains | `noise` bench (.noise, integrated 0.5 to 20 MHz, rows noise and noise_typ); the model's comparison (model_noise) comes with the model | vn_in_uvrms 93.7 uVrms at tt 27 C, 114 at ss 85 C (row 150, stretch 117 at tt) |
| DR-10 | output current too small for the slew rate | second stage about 280 uA per side; `sfdr` at every corner and both temperatures; the slew rate from the model's block runs comes with the model | sfdr_dbc 49.18 dBc worst (ss 85 C, HD2-limited), 54.75 to 55.51 at tt, 57.26 to 57.74 at ff (row 45; the plan's 52 dBc target at tt is met) |
| DR-11 | the CM loop's phase margin | CMFB in two paths (design-notes.md, notes 11 and 13): a degenerated fast path that sets the CM crossing and a slow, low-passed path for the DC level; `stab` prints pm_cm_deg and ugf_cm_mhz in both modes; project row `pm_cm_50` (50 deg) | pm_cm_deg 51.1 (ff 0 C) to 58.2 deg (row 45, project row 50); ugf_cm_mhz 19.9 to 35.3 MHz; pm_dm_deg 93.8 deg (ff 0 C) worst |

## Findings of the review of the first cut (FC-1 to FC-4)

| id | finding | test or run | figure now |
|---|---|---|---|
| FC-1 | the common-mode loop failed on mismatched dies: at tt one die of 30 relaxed at about 20 MHz with the start-up detector firing, six of 30 lifted it at ss; CM 3 sigma about 90 mV (20 MHz mode) and 280 mV (10 MHz mode) | the OTA's CMFB has a slow, undegenerated path for its DC level and no start-up detector (a permanent 1 uA sink on each first-stage output): design-notes.md, note 11. The project bench `cm` (stage at rest, both modes, 30 fixed-seed samples) and rows `cm_rest`, `cm_rest_10m` (within 20 mV of vocm, 3 sigma about the mean) and `cm_relax` (peak-to-peak under 10 mV on every die), at tt and ss, 0 and 85 C. No start-up margin row: no start-up path switches in operation | extracted core, tt, 0 and 85 C, 30 samples: cm_rest_mv -1.4 to 8.4 mV (3 sigma band -3.5 to 10.9 mV), cm_rest_10m_mv -2.3 to 7.4 mV (band -4.2 to 10.2 mV), cm_pp_mv under 3 uV on every die; schematic dev runs at ss 1.08 V, 0 and 85 C, both modes: mean 0.4 to 1.2 mV, sigma 2.3 to 2.7 mV (design-notes.md, note 11) |
| FC-2 | the benches' operating state rested on a .nodeset and on ngspice's transient fallback | benches/lib/opstate.ctl, run by every bench but startup before it measures: output CM within 40 mV of vocm and the input pair's tail above 50 mV over a window of a transient, else the bench exits non-zero; the .op benches (ac, noise, stab) check that their op equals that transient's first point. The stage has no two-state node left; the shared nodeset only seeds the outputs at vdd/2 | the stab runs at tt, ss and ff and the cm runs named below passed their checks; the offset bench's 30 dies all hold their CM within the band (offset bench, extracted core, tt, 30 samples: every die passed the check; vos_out_mv -2.13 to 1.46 mV, 3 sigma band -2.63 to 2.50 mV) |
| FC-3 | area: each Cc is 11 cap_cmim units of 65 x 65 um; no row holds area | a device-area tally by block and a study of scaling the MFB's resistors up and its capacitors down (design-notes.md, note 14; README, "Area") | 0.110 mm2 of device footprint, 0.108 mm2 of it MIM (0.093 mm2 the two Cc); the drawn core 0.0127 mm2; scaling by 1.2 would cost 7.6 % noise at tt and leave the stretch noise row 13.8 % of margin, under the 15 % asked, so the MFB is unchanged |
| FC-4 | one bench model in one place | the held track switch's gate tie is one subcircuit (bench_trktie in benches/lib/adcfe.spice) used by ac, noise, stab, offset, cm, sfdr and overload; the post scripts share benches/post/datfile.py, their tests tests/helpers.py | `duplicates --change` lists no shared run in benches/ or tests/; pytest passes |

## Cases of the second reading of the plan

These cases were read from the plan and the specification and then simulated here; each
held for the plan.

| id | case | what was done | test or run, figure now |
|---|---|---|---|
| R2-1 | with both inputs resting at ground the OTA could latch with both outputs at 0 V, and a startup bench whose vcm ramps with the supply lifts the gates through Cc and hides it | confirmed in a dev run on the first OTA (design-notes.md, note 1); the start-up detector that fixed it (notes 3 and 8) fired in operation on mismatched dies (note 11) and is gone: all load current is under the CMFB and each first-stage output has a permanent sink of about 1 uA, so nothing switches in operation | `startup` bench prints settle_gnd_us (both input sources held at 0 V) and settle_low_us (outputs forced to 0 V through the ramp), project rows `startup_gnd` and `startup_low`: settle_gnd_us 1.7 to 7.9 us (worst ss 0 C), settle_low_us 1.5 to 3.2 us, settle_us 1.1 to 2.9 us (schematic core, `signoff sim ... startup` at tt, ss, ff, 0 and 85 C); the runs on the extracted core are in the CI run |
| R2-2 | with both inputs AC-coupled the high-pass corner is 1/(2 pi R1 Cc), 0.88 MHz with 43 pF, and no row held it | Cc sized from R1 (76 pF, then 70 pF to centre it over corners, note 7); project row `fc_hp` (400 to 650 kHz) on ac.fc_hp_khz | fc_hp_khz 421.6 (ss 85 C) to 597.9 kHz (ff), 496.5 to 504 at tt; row 400 to 650 |
| R2-3 | the configuration register's load sequence could be read in conflicting ways (bit order, whether le needs a clk edge, clk edges needed after reset release) | giasdc_cfg is not built yet; the rule it must follow (bw10 first, le copies with clk stopped, two clk edges after rst_n release) and the test of the host sequence with clk stopped are written into its row in signoff/pending | not built yet |

The runs: figures marked as the extracted core come from `signoff sim signoff/giasdc.toml BENCH --corner C` on this session's working tree with the circuit, layout and benches of commit 1f825d3 (the stage with giasdc_ota extracted from layout/giasdc_ota.tcl, capacitance only, the other leaves schematic; the cm run made before the op hint of benches/lib/stage.spice was added, which changes only how the op is found); the stab figures of DR-3 and DR-11 from such runs at tt, ss and ff with the rows' `at` points. Figures not marked so come from the schematic in the sign-off run inside `.ci/run` on a clean clone of commit 93b143b (corners tt, ss and ff with the rows' `at` points; offset with 30 mismatch samples at tt) and describe the stage before the changes of design-notes.md notes 11 to 13 where the row names no newer run. The dev runs named in design-notes.md were plain ngspice decks outside the project.
