# giasdc datasheet

Single-ended-to-differential converter and anti-aliasing filter for one in-probe ultrasound
receive channel, on IHP SG13G2 (sg13_lv MOS, rppd, rhigh, cap_cmim), 1.08 to 1.32 V, 0 to
85 C. One multiple-feedback (MFB) stage around a fully differential two-stage Miller OTA takes
the transducer channel's single-ended output and drives a 40 MS/s SAR ADC with a filtered
differential signal: gain 6 (15.6 dB), 1.2 Vpp differential full scale, a first-order 0.5 MHz
high-pass and a second-order low-pass (Q about 0.65) at 20 MHz, or 10 MHz in the mode that
`bw10` selects; a calibration bit `cal` pulls the corner back after process spread. A
configuration register, giasdc_cfg, loads `bw10` and `cal` from a serial chain. The
architecture is carried over from the 40 nm low-power CMOS design of the thesis on an
in-probe ultrasound digitizer front end, chapter 5 (section "What changed from 40 nm").

Every figure below names the run that made it and whether it comes from the schematic, the
extracted core or the model. "Extracted core" means: giasdc_ota simulated from its drawn
layout's extraction (Magic, capacitance only, parallel units merged: design-notes.md, note
15), the other leaves (giasdc_bias, giasdc_mfb, giasdc_bank) from their schematics with
estimated wire loads; the MFB, the banks and the bias are not drawn yet. "This revision's
runs" are `signoff sim` runs on the working tree that followed commit 587d631: the circuit
of the whole sign-off run of commit 350daf8, before the 10 MHz mode's C1 step (design-notes.md,
note 20), which is off in the 20 MHz mode that those runs read; that run's table gave the same
figures to the printed digits where both have them (gain, noise, power, dgain_inn1k_db). The
table "Results at every corner" below is from the sign-off run of commit 9361dd7, with the step.

## Pins

| pin | type | direction | level or range | notes |
|---|---|---|---|---|
| vdd | supply | | 1.08 to 1.32 V (1.2 V typical) | |
| vss | ground | | 0 V | |
| inp | analog | in | 200 mVpp full scale, any DC level | AC-coupled (70 pF of cap_cmim); in the passband about 3.7 kohm (R1, rppd) to the OTA's virtual ground. Designed for a 500 ohm source, which counts in R1 (gain R3/R1 = 26 / 4.2 kohm) |
| inn | analog | in | the preceding stage's quiet reference, any DC level | AC-coupled like inp; tie it to that reference through the same impedance as inp (500 ohm). Doubling its source resistance moves the gain by -0.41 dB (ac bench, dgain_inn1k_db, tt, extracted core, this revision's runs) |
| outp, outn | analog | out | 1.2 Vpp differential full scale about vocm | drives the ADC's sampling switches, about 1 pF each (the benches' load: a bootstrapped NMOS switch and 1 pF of cap_cmim, 40 MS/s) |
| vocm | analog | in | vdd/2, from the ADC | drives gates only; the benches feed it through 1 kohm with 10 pF |
| iref | current | in (sunk) | 8 uA when bw10 = 0, 4 uA when bw10 = 1 | the pin sits 0.34 to 0.45 V above vss at 8 uA (NMOS diode 2/1 um; curves bench, operating point, ff 85 C to ss 0 C, extracted core); the source must follow bw10 |
| bw10 | digital, static | in | CMOS level, 0 or vdd | 1 selects the 10 MHz mode (mode bank in); drives the mode bank's first inverter (PMOS 2/0.13, NMOS 1/0.13 um) |
| cal | digital, static | in | CMOS level, 0 or vdd | 1 switches the calibration bank in (corner down by about 25 % in the 20 MHz mode), and with bw10 = 1 also the 10 MHz mode's C1 step (design-notes.md, note 20), so that the 10 MHz corner stays about half the 20 MHz one; drives the cal bank's first inverter and one input of a kit AND cell (sg13g2_and2_1), as bw10 |

giasdc_cfg (rtl/giasdc_cfg.sv; the kit's standard cells, supplied from the same vdd):

| pin | direction | function |
|---|---|---|
| clk | in | shift clock, up to 50 MHz; sdi is taken on its rising edge; stop it low between transfers |
| rst_n | in | low: both registers cleared at once (asynchronous assert), bw10 = 0, cal = 0. Its release is synchronised to clk: the two clk edges after rst_n rises shift nothing |
| sdi | in | serial data, bw10 first, then cal |
| sdo | out | the first bit of the channel's frame (shift register bit 1): to the next channel's sdi |
| le | in | rising edge: the shift register is copied to the outputs (it is the output register's clock; no clk edge needed). While le is high, clk edges are ignored |
| bw10, cal | out | to the stage's pins |

## Modes

| mode | bw10 | iref | low-pass corner at tt, 27 C, cal 0 / cal 1 | supply current at tt, 27 C (iref included) | power at 1.2 V |
|---|---|---|---|---|---|
| 20 MHz | 0 | 8 uA | 22.41 / 16.87 MHz | 773.8 uA | 0.929 mW (power bench: 0.930 mW) |
| 10 MHz | 1 | 4 uA | 11.49 / 9.07 MHz | 438.8 uA | 0.527 mW |

Sources: curves bench at tt 27 C (this revision's runs, extracted core; the
supply current at the operating point with the ADC front ends held in track); the power
bench figure is its transient average in the 20 MHz mode with the ADC clocked (`signoff
sim ... power --corner tt`, extracted core, this revision's runs). In both modes: gain at
2 MHz 15.38 to 15.48 dB, high-pass corner 502 kHz (20 MHz mode, cal 0), at tt 27 C.

The calibration bit is chosen once per part by the rule of architecture.md section 4: at the
test temperature (27 C) and the part's process and supply, in the 20 MHz mode, the bit whose
low-pass corner lies nearer 20 MHz on a log scale is kept, then held at every temperature and
in both modes. On this revision's runs the rule keeps cal = 0 at tt and ss and cal = 1 at ff
(figure 3 and its table).

## Configuration sequence

From the load rule in rtl/giasdc_cfg.sv and its benches (tb/giasdc_cfg_tb.sv: two channels
in a chain at 50 MHz; tb/giasdc_cfg_reset_tb.sv: no unknown output after reset, on the RTL and on the routed gate netlist with the kit's cell models in Icarus):

1. At power-up, hold rst_n low (clk may be stopped): every channel is in the 20 MHz mode with
   cal = 0; set iref to 8 uA.
2. Release rst_n with clk stopped low, then give two rising clk edges; their data are ignored.
3. Shift the frames in, one bit on each rising clk edge (sdi set before the edge): for each
   channel bw10 then cal, the channel farthest down the chain first; N channels take 2N
   edges. Stop clk low.
4. Raise le: every channel takes its frame (bw10, cal) at once; lower le.
5. Make iref follow bw10: 4 uA in the 10 MHz mode, 8 uA in the 20 MHz mode. The cfg bench
   (benches/cfg.sp) lowers it in a 20 ns ramp from le's rising edge.

The benches run this sequence at transistor level with the register's routed gate netlist
(build/flow/giasdc_cfg.spice): func loads the 20 MHz mode, cfg the 10 MHz mode. How long the
stage takes to settle after a change of mode is not measured yet.

## Area

- Drawn core giasdc_ota (the OTA with its CMFB): 81.0 x 176.0 um = 0.0143 mm2 with its
  routing, supply straps and mirrored wiring (docs/layout.md, from build/layout/giasdc_ota.gds;
  79.9 x 159.1 um before the mirrored routing, the drawing that the shares below were read from). Its slow CMFB path's 3.75 pF
  capacitor fills 20.6 %, transistors 9.0 %, the routing channels, taps and spacing about
  54 %.
- Devices of the whole stage (footprints of the kit's PCell outlines from the leaves'
  netlists, no routing; design-notes.md, note 14, schematic): 0.110 mm2 before the 10 MHz
  mode's C1 step (about 0.005 mm2 more, note 20), of which 0.108 mm2
  is MIM and 0.093 mm2 the two 70 pF coupling capacitors; giasdc_mfb 0.0999 mm2, mode bank
  0.0032, cal bank 0.0014, giasdc_ota 0.0055, giasdc_bias under 0.0001 mm2. The MFB, the
  banks and the bias are not drawn yet, so the block's drawn area is still to come; it will
  exceed 0.110 mm2 by its routing.
- giasdc_cfg: six flip-flops and a few gates, about 340 um2 of cells, placed in a
  100 x 100 um die whose size the flow's stock power grid sets (flow/config.mk).

## Results at every corner

Every row of signoff/giasdc.limits.toml and signoff/giasdc.toml at each corner (tt: 1.2 V,
27 C; ss: 1.08 V, 0 C, slow passives; ff: 1.32 V, 85 C, fast passives; each row also at its
`at` points, e.g. 0 and 85 C), with the source of its figures. Filled from a whole sign-off
run's values.csv by `make datasheet-table` (tools/results_table.py --by-corner): here the
sign-off run inside `.ci/run` on a clean clone of commit 9361dd7.

<!-- results_table.py: begin -->

Generated by tools/results_table.py from `signoff run signoff/giasdc.toml in .ci/run on a clean clone of commit 9361dd7 (39.0 min on 8 cores, with a crossings run beside it), corners tt, ss, ff with each row's at points` (build/signoff/giasdc/spec/values.csv).

| row | figure (bench.name) | limit | unit | tt | ss | ff | worst (at) | source | status |
|---|---|---|---|---|---|---|---|---|---|
| gain_2m | ac.gain_2m_db | 14.5 to 16.5 | dB | 15.35 to 15.49 | 15.53 to 15.66 | 15.12 to 15.4 | 15.12 (ff temp=85 vdd=1.08) | giasdc_ota extracted, other leaves schematic | met |
| fc_20m | ac.fc_lp_mhz | 16 to 25 | MHz | 21.38 to 22.87 | 17.25 to 18.38 | 20.51 to 21.75 | 17.25 (ss temp=85) | giasdc_ota extracted, other leaves schematic | met |
| noise | noise.vn_in_uvrms | <= 150 | uVrms | 88.95 to 106.4 | 96.21 to 115.1 | 87.28 to 105.1 | 115.1 (ss temp=85) | giasdc_ota extracted, other leaves schematic | met |
| noise_typ (stretch) | noise.vn_in_uvrms | <= 117 | uVrms | 94.46 | - | - | 94.46 (tt) | giasdc_ota extracted, other leaves schematic | met |
| sfdr | sfdr.sfdr_dbc | >= 45 | dBc | 54.05 to 54.68 | 49.62 to 51.23 | 57.11 to 57.2 | 49.62 (ss temp=85) | giasdc_ota extracted, other leaves schematic | met |
| pm_dm | stab.pm_dm_deg | >= 55 | deg | 96.3 to 108 | 99.28 to 110.3 | 94.62 to 107.4 | 94.62 (ff temp=85) | giasdc_ota extracted, other leaves schematic | met |
| pm_cm | stab.pm_cm_deg | >= 45 | deg | 52.88 to 55.08 | 54.62 to 58.08 | 51.01 to 53.17 | 51.01 (ff temp=0) | giasdc_ota extracted, other leaves schematic | met |
| offset | offset.vos_out_mv | -40 to 40 | mV | -2.872 to 2.589 | - | - | -2.872 (tt, 3sigma of 30 samples) | giasdc_ota extracted, other leaves schematic | met |
| power | power.p_mw | <= 1.2 | mW | 0.9299 | - | - | 0.9299 (tt) | giasdc_ota extracted, other leaves schematic | met |
| function_typ | func.vout_diff_vpp | 1.06 to 1.34 | V | 1.178 | - | - | 1.178 (tt) | giasdc_ota extracted, other leaves schematic | met |
| function | func.vout_diff_vpp | 1.06 to 1.34 | V | 1.178 | 1.199 | 1.146 | 1.146 (ff) | giasdc_ota extracted, other leaves schematic | met |
| startup | startup.settle_us | <= 10 | us | 1.831 to 2.156 | 2.631 to 3.106 | 1.156 to 1.381 | 3.106 (ss temp=0) | giasdc_ota extracted, other leaves schematic | met |
| model_noise | model.noise_err_db | -1.5 to 1.5 | dB | 0.1187 | 0.1153 | 0.1101 | 0.1187 (tt) | model | met |
| model_snr (stretch) | model.snr_db | >= 55 | dB | 54.71 | 55.75 | 54 | 54 (ff) | model | missed (2 of 3) |
| logic_bench | logic.failures | <= 0 | count | 0 | - | - | 0 (tt) | RTL (Icarus) | met |
| logic_reset | logic.unknown_outputs | <= 0 | count | 0 | - | - | 0 (tt) | RTL (Icarus) | met |
| flow_violations | flow.violations | <= 0 | count | 0 | - | - | 0 (tt) | gate netlist (OpenROAD flow) | met |
| flow_setup | flow.setup_slack_ns | >= 0 | ns | 4.325 | - | - | 4.325 (tt) | gate netlist (OpenROAD flow) | met |
| flow_hold | flow.hold_slack_ns | >= 0 | ns | 0.0723 | - | - | 0.0723 (tt) | gate netlist (OpenROAD flow) | met |
| fc_hp | ac.fc_hp_khz | 400 to 650 | kHz | 496.9 to 504.2 | 421.8 to 428.6 | 590.2 to 598.2 | 421.8 (ss temp=85) | giasdc_ota extracted, other leaves schematic | met |
| overload_recover | overload.recover_ns | <= 1000 | ns | 756.2 | 831.2 | 656.2 | 831.2 (ss) | giasdc_ota extracted, other leaves schematic | met |
| dr1_inn_source | ac.dgain_inn1k_db | -0.55 to -0.3 | dB | -0.4146 | - | - | -0.4146 (tt) | giasdc_ota extracted, other leaves schematic | met |
| dr5_mode_ratio | ac.fc_ratio_10m | 0.45 to 0.55 |  | - | 0.5107 | - | 0.5107 (ss) | giasdc_ota extracted, other leaves schematic | met |
| mode10_ratio | ac.fc_ratio_10m | 0.45 to 0.55 |  |  |  |  |  |  | not measured |
| startup_gnd | startup.settle_gnd_us | <= 10 | us | 3.531 to 4.906 | 6.281 to 8.081 | 1.881 to 2.731 | 8.081 (ss temp=0) | giasdc_ota extracted, other leaves schematic | met |
| startup_low | startup.settle_low_us | <= 10 | us | 2.231 to 2.581 | 2.981 to 3.456 | 1.581 to 1.881 | 3.456 (ss temp=0) | giasdc_ota extracted, other leaves schematic | met |
| cm_rest | cm.cm_rest_mv | -20 to 20 | mV | -6.375 to 14.68 | -7.07 to 13.7 | - | 14.68 (tt temp=85, 3sigma of 30 samples) | giasdc_ota extracted, other leaves schematic | met |
| cm_rest_10m | cm.cm_rest_10m_mv | -20 to 20 | mV | -6.978 to 13.76 | -7.541 to 13.1 | - | 13.76 (tt temp=85, 3sigma of 30 samples) | giasdc_ota extracted, other leaves schematic | met |
| cm_relax | cm.cm_pp_mv | <= 10 | mV | 2.569e-08 to 0.0003689 | 1.706e-08 to 0.0002301 | - | 0.0003689 (tt temp=0 sample 7) | giasdc_ota extracted, other leaves schematic | met |
| pm_cm_50 | stab.pm_cm_deg | >= 50 | deg | 52.88 to 55.08 | 54.62 to 58.08 | 51.01 to 53.17 | 51.01 (ff temp=0) | giasdc_ota extracted, other leaves schematic | met |
| dr3_cmfb_gain | stab.lg_cmfb_db | >= 30 | dB | 52.77 to 55.93 | 53.44 to 56.4 | 51.26 to 55.23 | 51.26 (ff temp=85) | giasdc_ota extracted, other leaves schematic | met |
| dr3_probe | stab.dr3_probe_err_db | -3 to 3 | dB | -31.18 to -28.77 | -33.49 to -31.51 | -29.35 to -25.92 | -33.49 (ss temp=0) | giasdc_ota extracted, other leaves schematic | missed (12 of 12) |
| cfg_mode_10m | cfg.g10_rel_db | -5 to -1.1 | dB | -2.1 | -3.612 | -1.976 | -1.976 (ff) | giasdc_ota extracted, other leaves schematic | met |
| cfg_bw10_level | cfg.cfg_bw10_err_pct | <= 10 | % | 8.802e-06 | 5.546e-07 | 0.0001858 | 0.0001858 (ff) | giasdc_ota extracted, other leaves schematic | met |
| cfg_cal_level | cfg.cfg_cal_err_pct | <= 10 | % | 7.531e-06 | 1.359e-06 | 0.0001857 | 0.0001857 (ff) | giasdc_ota extracted, other leaves schematic | met |
| cfg_gates_load | cfg_gates.cfg_ok | >= 1 | count | 1 | 1 | 1 | 1 (tt) | giasdc_cfg's routed gate netlist alone | met |

<!-- results_table.py: end -->

## Curves

Figures 1 to 3 are drawn by tools/datasheet_plots.py (`make datasheet`) from the runs of the
bench benches/curves.sp, which signoff/datasheet/giasdc_curves.toml adds to the stage's
configuration: `signoff sim signoff/datasheet/giasdc_curves.toml curves --corner C --at
temp=0,27,85` at tt, ss and ff, extracted core. The bench uses the bench models of the ac
and noise benches (500 ohm and 1 pF source on each input, the ADC front ends held in track
as the load, lib/opstate.ctl's check before each analysis). Each picture's caption line
names the generator, the bench, the corner, the netlists and the commit; they are generated
files, not drawn by hand. A corner's run takes 25 to 30 s for its three temperatures (tt
timed alone: 24 s); the three corners and the plots took 56 s on two cores (`make
datasheet` without its layout and extraction steps, which were current).

![gain and phase](img/curves_gain_phase.png)

Figure 1. Differential gain v(outp,outn)/v(sig) (v(sig): the source's open-circuit voltage)
and its phase against frequency, both modes and both calibration settings, tt, 1.2 V, 27 C,
extracted core. Generated by tools/datasheet_plots.py from benches/curves.sp.

![noise density](img/curves_noise.png)

Figure 2. Input-referred noise density (.noise, referred to v(sig), the 500 ohm sources
included) in the 20 MHz mode with cal = 0 (the rule's bit at tt) and cal = 1, tt, 1.2 V,
27 C, extracted core; shaded: the 0.5 to 20 MHz band of the noise row. Integrated over that
band: 94.3 uVrms (noise bench, `signoff sim ... noise --corner tt`, extracted core, this
revision's runs; 88.8 and 106.3 uVrms at 0 and 85 C, 87.2 to 114.8 uVrms over tt, ss and ff
at 0 and 85 C). The density of the clocked, sampled output (folding, kT/C) is the model's:
ngspice has no periodic noise analysis. Generated by tools/datasheet_plots.py from
benches/curves.sp.

![low-pass corner](img/curves_fc.png)

Figure 3. Low-pass -3 dB corner in the 20 MHz mode against temperature at tt (1.2 V), ss
(1.08 V, slow passives) and ff (1.32 V, fast passives), with cal = 0 (solid) and cal = 1
(dashed); shaded: the 16 to 25 MHz band of the row fc_20m; filled points: the bit that the
rule keeps at that corner (chosen at 27 C, held at 0 and 85 C). Extracted core. Generated
by tools/datasheet_plots.py from benches/curves.sp.

The figures of the same runs (written by tools/datasheet_plots.py):

<!-- datasheet_plots.py: begin -->

Generated by tools/datasheet_plots.py from the runs of benches/curves.sp (build/datasheet/curves.tt, build/datasheet/curves.ss, build/datasheet/curves.ff); giasdc_ota extracted; giasdc_bank, giasdc_bias, giasdc_mfb, sg13g2_and2_1 schematic.

Runs: tt: `signoff sim signoff/datasheet/giasdc_curves.toml curves --corner tt --at temp=0,27,85 -j 1 --out build/datasheet/curves.tt`, commit ec313f14dcf2; ss: `signoff sim signoff/datasheet/giasdc_curves.toml curves --corner ss --at temp=0,27,85 -j 1 --out build/datasheet/curves.ss`, commit ec313f14dcf2; ff: `signoff sim signoff/datasheet/giasdc_curves.toml curves --corner ff --at temp=0,27,85 -j 1 --out build/datasheet/curves.ff`, commit ec313f14dcf2.

| corner | vdd (V) | temp (C) | fc cal 0 (MHz) | fc cal 1 (MHz) | fc 10 MHz mode cal 0 / 1 (MHz) | gain at 2 MHz, 20 MHz mode cal 0 / 1 (dB) | gain at 2 MHz, 10 MHz mode cal 0 / 1 (dB) | noise at 1 / 10 MHz, cal 0 (nV/rtHz) | noise at 1 / 10 MHz, cal 1 (nV/rtHz) | supply current, 20 / 10 MHz mode (uA) | rule's bit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 0 | 22.87 | 17.14 | 11.69 / 9.226 | 15.39 / 15.41 | 15.47 / 15.68 | 20.17 / 19.52 | 20.3 / 20.69 | 771.4 / 435.9 | - |
| tt | 1.2 | 27 | 22.41 | 16.87 | 11.49 / 9.074 | 15.38 / 15.41 | 15.46 / 15.68 | 21.46 / 20.7 | 21.6 / 21.98 | 773.8 / 438.8 | 0 |
| tt | 1.2 | 85 | 21.38 | 16.24 | 11.05 / 8.743 | 15.38 / 15.4 | 15.45 / 15.68 | 24.29 / 23.28 | 24.45 / 24.78 | 780.2 / 445.6 | - |
| ss | 1.08 | 0 | 18.38 | 13.81 | 9.385 / 7.422 | 15.55 / 15.57 | 15.61 / 15.89 | 21.03 / 20.97 | 21.18 / 22.62 | 675.3 / 372.1 | - |
| ss | 1.08 | 27 | 18.03 | 13.6 | 9.235 / 7.306 | 15.54 / 15.56 | 15.6 / 15.89 | 22.36 / 22.24 | 22.52 / 24.03 | 681.4 / 377.3 | 0 |
| ss | 1.08 | 85 | 17.25 | 13.12 | 8.908 / 7.054 | 15.53 / 15.54 | 15.57 / 15.87 | 25.23 / 24.99 | 25.42 / 27.1 | 695.1 / 388.7 | - |
| ff | 1.32 | 0 | 29.02 | 21.75 | 14.89 / 11.68 | 15.15 / 15.17 | 15.24 / 15.4 | 19.35 / 18.23 | 19.47 / 19.04 | 867.6 / 500.8 | - |
| ff | 1.32 | 27 | 28.4 | 21.38 | 14.62 / 11.48 | 15.15 / 15.17 | 15.24 / 15.4 | 20.61 / 19.35 | 20.74 / 20.23 | 865.6 / 500.9 | 1 |
| ff | 1.32 | 85 | 26.99 | 20.51 | 14.01 / 11.04 | 15.14 / 15.17 | 15.23 / 15.4 | 23.43 / 21.8 | 23.56 / 22.84 | 863.9 / 502.5 | - |

<!-- datasheet_plots.py: end -->

![SFDR against input frequency](img/curves_sfdr.png)

Figure 4. Spurs of the held samples for a 200 mVpp input in the 20 MHz mode against input
frequency: the transistors' largest spur (-SFDR), HD2 and HD3 at tt, 1.2 V, 27 C (the sfdr
bench's deck at 40e6*K/128, K = 7, 13, 19, 25, extracted core), the model's slew-limited HD3
(the sampling kick alone) at tt, ss and ff, and the sfdr row's 45 dBc. On transistors SFDR
falls from 57.0 dBc at 2.19 MHz to 53.3 dBc at 7.81 MHz, set by HD2 at every point
(design-notes.md, note 16), which the model does not hold. The model's HD3 at 6 MHz is -79.0
(tt), -69.7 (ss) and -85.2 dBc (ff), 14 to 19.5 dB under the transistors' HD3 at tt: the
model's SFDR says nothing of the transistors'. Generated by tools/sweeps.py (`make sweeps`);
the tables, with their runs, are in docs/records/sweeps.md.

![drawn core](img/giasdc_ota_layout.png)

Figure 5. The drawn core giasdc_ota, 79.9 x 159.1 um (docs/layout.md). Generated by
tools/layout_png.py (`make layout-png`) from build/layout/giasdc_ota.gds.

## What changed from 40 nm

The published design: the thesis on an in-probe ultrasound digitizer front end in 40 nm
low-power CMOS, chapter 5: topology and values sections 5.4 and 5.5, sizes and passives
5.5.4, layout and post-layout results 5.6, measurements 5.7. Figures for giasdc name their
run or file.

| | 40 nm published | giasdc on SG13G2 | why |
|---|---|---|---|
| supply, VOCM | 1.1 V; 0.55 V | 1.08 to 1.32 V; vdd/2 from the ADC | the specification |
| MOS devices | LVT devices; OTA at L 0.4 and 0.8 um | sg13_lv_nmos and sg13_lv_pmos; input and CMFB pairs, mirrors at L 1 um, loads 0.5 um, second stage 0.13 um (build/netlist/giasdc_ota.spice) | on SG13G2 the threshold falls with L (NMOS 0.50 V at 0.13 um, 0.20 V at 10 um long): long pairs work in weak inversion with tail headroom at 1.08 V and 0 C; pair area for offset |
| input pair | 12.8/0.4 um x4 (51 um wide), 27.7 uA each, gm/ID 22.6 | 60/1 um (16 fingers), 48 uA each, weak inversion, gm about 1 mS; sigma(Vth) about 0.5 mV | the noise budget (OTA <= 6 nV/rtHz, architecture.md section 5) and the offset row (OTA sigma under about 2 mV with noise gain near 7) |
| second stage | 12.8/0.4 um x6 (M6, M8), 186 uA a side, current sources 12.8/0.8 um x6 | PMOS common source 40/0.13 um (8 fingers), sinks 30 x 2/1 um, 240 uA a side (about 285 uA at vdd/2) | slew rate 100 V/us into about 2 pF a side (1 pF sampling capacitor, C2, banks, Miller Cc) plus R3's current (design review DR-10) |
| Miller compensation | 253 fF, 3.1 kohm | 0.3 pF cap_cmim (14 x 14 um), about 780 ohm rppd | GBW about gm1/(2 pi Cc); OTA alone: 257 MHz, A0 46.9 dB, 1 pF load (ota bench, extracted, tt; docs/layout.md) |
| CMFB | one path: RCM 46 kohm, CCM 120 fF, error pair in weak inversion with PMOS diode loads | two paths: sensing 2 x 39 kohm rppd with 0.6 pF, a degenerated fast pair (16 kohm) and an undegenerated slow pair behind a 100 kHz low-pass (rhigh about 440 kohm, 3.75 pF) | the CM loop's margin (notes 6, 9, 13) and its DC accuracy on mismatched dies: the first cut's CM relaxed on 1 of 30 dies (note 11) |
| resistor type | p+ poly without silicide | rppd (the kit's p+ poly, 260 ohm/sq, spread 235 to 285, TC1 170 ppm/K); rhigh only in the CMFB's slow low-pass | the specification names rppd; rhigh's spread is large |
| R1 / R2 / R3 | 6 / 6 / 36 kohm | 4.2 (3.7 on chip + 500 ohm source) / 2.9 / 26 kohm | noise with its frequency-dependent gains (DR-9); R3/R1 = 6 |
| C1 / C2, Q | 1.5 pF / 160 fF; Q 0.58 (Bessel) | 2.0 pF / 172 fF cap_cmim; Q about 0.65 | the specification's Q near 0.7; the OTA shares the corner (DR-8) |
| banks | mode: doubles C1, C2; cal: +50 % | mode: doubles C1, C2; cal: +0.81 pF and 68 fF (about +40 %); NMOS switches at vss and long-L NMOS at the virtual ground | fc 22.4 MHz at tt with cal 0, 16.9 with cal 1 (figure 3); no transmission gate turns on at vdd/2 at 1.08 V (DR-5) |
| coupling capacitors | 24 pF MOM on inp only | 70 pF cap_cmim on each input (11 x 65 x 65 um), 0.093 mm2 for both | the specification names cap_cmim; the kit's models have no MOM capacitor (cap_cmim and cap_rfcmim, libs.tech/ngspice/models/capacitors_mod.lib). Both inputs are coupled so the DC feedback is symmetric (DR-4), and the high-pass corner is then 1/(2 pi R1 Cc) on each side: with R1 = 4.2 kohm, chosen for noise, 0.5 MHz needs about 70 pF (note 5, 7). Scaling R1, R2, R3 up by 1.2 and the capacitors down would save 17 % of the MFB's MIM for 7.6 % more noise (note 14) |
| input impedance | 12 kohm (11.8 post-layout) | about 3.7 kohm in the passband | the lower R1 |
| bias current | 8 uA (4 uA in the 10 MHz mode); 4 to 14 uA swept | 8 uA, 4 uA in the 10 MHz mode | as published; iref follows bw10 |
| swing | 1.2 Vpp target; 1.11 (post-layout), 1.16 Vpp (measured) | 1.2 Vpp; func row 1.175 V at tt, 1.143 to 1.196 V over the corners (schematic, whole run on commit 93b143b; README) | the ADC's full scale |
| noise (integrated) | 117 uVrms post-layout (28 nV/rtHz); 99.7 to 113 measured | 94.3 uVrms at tt, 27 C; 87.2 to 114.8 over the corners at 0 and 85 C (noise bench, extracted core, this revision's runs); 21.5 nV/rtHz at 1 MHz (curves) | smaller resistors and a stronger input pair |
| low-pass corner | 10, 18 MHz post-layout (12, 30 uncalibrated); 9, 17.5 MHz measured | 20 MHz mode 17.25 to 22.87 MHz with the rule's bit, 10 MHz mode 11.5 / 9.1 MHz at tt (figure 3, curves) | |
| SFDR, 200 mVpp, 6 MHz | 55 dB post-layout; 53.1 dB measured | 54.75 to 55.51 dBc at tt (schematic, commit 93b143b); 49.65 dBc at ss, 85 C (extracted core, note 16) | |
| phase margin | 106 deg DM; CM 49 deg above 0.8 pF | DM 93.8 to 108.5 deg, CM 51.1 to 58.2 deg (stab bench, extracted core, tt, ss, ff at 0 and 85 C; README) | |
| area | 0.014 mm2 (126 x 112 um, the MOM Cc about 58 %) | devices about 0.115 mm2 (0.110 before the 10 MHz mode's C1 step; MIM 0.108 of it, Cc 0.093); drawn core 0.0127 mm2 (section Area) | the coupling capacitors, sized from R1 on MIM at 1.5 fF/um2 |
| power, 8 uA | 468 uW measured (229 uW at 4 uA); 251 to 879 uW post-layout over 4 to 14 uA | 0.930 mW (power bench, tt, extracted core, this revision's runs); 0.527 mW in the 10 MHz mode (curves, operating point) | the second stage's slew current at 2 pF a side and the CMFB's slow path (32 uA, note 11) |
