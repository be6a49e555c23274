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
| DR-3 | no probe point opened the CM loop | cmfb_o and cmfb_i are ports of giasdc_ota joined at the top level; the `stab` bench breaks the CM loop there and prints lg_cm_lf_db, and the low-frequency CM loop gain seen by breaking at the outputs alone (lg_cm_out_lf_db) | the CM probe at cmfb_o/cmfb_i reads 7.6 to 13.1 dB at -179 deg at 1 kHz, not the CMFB's own gain: a second, positive CM loop through the input pair's tail (the MFB ties the input CM to the output CM) is in series with it (design-notes.md, note 9); the CMFB loop alone, OTA gates held, is 41.8 dB in a dev run at tt. Breaking at the outputs alone gives -7.5 to -12.8 dB. Not met as worded; still to come: a higher tail output resistance |
| DR-4 | inn DC-coupled turned reference levels into offset | both inputs AC-coupled through equal Cc (70 pF each); the `offset` bench prints vos_inn100_mv, the offset with inn's source 100 mV from vcm | vos_inn100_mv within 0.0009 mV of vos_out_mv in each of the 30 samples at tt; offset 3-sigma band -3.75 to +3.02 mV (row 40 mV) |
| DR-5 | transmission gates at vdd/2 do not turn on at 1.08 V | bank switches are long-L NMOS at the virtual ground with the off plate tied to vocm; the `ac` bench prints fc_lp_10m_mhz and fc_ratio_10m, project row `dr5_mode_ratio` at ss (1.08 V, 0 C) | fc_ratio_10m 0.511 at ss, 1.08 V, 0 C (row 0.45 to 0.55); 0.58 at ff, where the rule sets cal = 1 (the cal bank acts half as much in the 10 MHz mode) |
| DR-6 | the bench's sampling switch failed at ss | bootstrapped NMOS track and reset switches in lib/adcfe.spice; `func` prints track_err_pct | track_err_pct 0.068 % at ss, 0.045 % at tt, 0.036 % at ff (under 0.1 %) |
| DR-7 | headroom budgeted at a static 0.54 V | `sfdr` prints tail_vds_min_mv; the project bench `overload` (400 mVpp for 2 us) prints recover_ns, project row `overload_recover` (at most 1 us) | tail_vds_min_mv 131 mV at ss 0 C (budget 100 mV), 224 mV at tt 0 C; in the 400 mVpp overload the tail falls to 65 mV at ss (under the 100 mV budget) and the stage recovers in 781 ns (row 1 us); at tt 208 mV and 756 ns |
| DR-8 | the corner is shared with the OTA | `ac` at every corner and both temperatures with the calibration rule (row fc_20m) | fc_lp_mhz 17.36 (ss 85 C) to 22.95 MHz (tt 0 C), row 16 to 25; cal_bit 0 at tt and ss, 1 at ff |
| DR-9 | noise budget used low-frequency gains | `noise` bench (.noise, integrated 0.5 to 20 MHz, rows noise and noise_typ); the model's comparison (model_noise) comes with the model | vn_in_uvrms 93.7 uVrms at tt 27 C, 114 at ss 85 C (row 150, stretch 117 at tt) |
| DR-10 | output current too small for the slew rate | second stage about 280 uA per side; `sfdr` at every corner and both temperatures; the slew rate from the model's block runs comes with the model | sfdr_dbc 49.18 dBc worst (ss 85 C, HD2-limited), 54.75 to 55.51 at tt, 57.26 to 57.74 at ff (row 45; the plan's 52 dBc target at tt is met) |
| DR-11 | the CM loop's phase margin | degenerated CMFB error pair, light load units and a 16 uA CMFB diode (design-notes.md, note 6); `stab` prints pm_cm_deg and ugf_cm_mhz in both modes | pm_cm_deg 46.8 (ff 0 C) to 54.2 deg, ugf_cm_mhz 21 to 39 MHz (row 45 deg); pm_dm_deg 93.1 deg worst |

## Cases of the second reading of the plan

These cases were read from the plan and the specification and then simulated here; each
held for the plan.

| id | case | what was done | test or run, figure now |
|---|---|---|---|
| R2-1 | with both inputs resting at ground the OTA could latch with both outputs at 0 V, and a startup bench whose vcm ramps with the supply lifts the gates through Cc and hides it | confirmed in a dev run on the first OTA (design-notes.md, note 1); fixed in giasdc_ota: all load current under the CMFB and a start-up path that releases only near vocm (notes 3 and 8) | `startup` bench prints settle_gnd_us (both input sources held at 0 V) and settle_low_us (outputs forced to 0 V through the ramp), project rows `startup_gnd` and `startup_low`: settle_gnd_us 2.4 to 7.9 us (worst ss 85 C), settle_low_us 0.7 to 4.6 us (worst ss 0 C), settle_us 0.006 us (in band at the first read after the ramp) |
| R2-2 | with both inputs AC-coupled the high-pass corner is 1/(2 pi R1 Cc), 0.88 MHz with 43 pF, and no row held it | Cc sized from R1 (76 pF, then 70 pF to centre it over corners, note 7); project row `fc_hp` (400 to 650 kHz) on ac.fc_hp_khz | fc_hp_khz 421.6 (ss 85 C) to 597.9 kHz (ff), 496.5 to 504 at tt; row 400 to 650 |
| R2-3 | the configuration register's load sequence could be read in conflicting ways (bit order, whether le needs a clk edge, clk edges needed after reset release) | giasdc_cfg is not built yet; the rule it must follow (bw10 first, le copies with clk stopped, two clk edges after rst_n release) and the test of the host sequence with clk stopped are written into its row in signoff/pending | not built yet |

The run: `signoff run signoff/giasdc.toml` inside `.ci/run` on a clean clone of commit 93b143b (corners tt, ss and ff with the rows' `at` points; offset with 30 mismatch samples at tt), all figures from the schematic; SIGNOFF OPEN, with only the model, the logic and its flow open. The dev runs named in design-notes.md were plain ngspice decks outside the project.
