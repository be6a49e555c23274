# giasdc

giasdc is a transistor-level analog IP block on IHP SG13G2: a single-ended-to-differential
converter and anti-aliasing filter for one in-probe ultrasound receive channel. One
multiple-feedback (MFB) stage around a fully differential two-stage Miller OTA takes the
transducer channel's single-ended output and delivers a filtered differential signal with a
gain of 6 (15.6 dB) and 1.2 Vpp differential swing into a 40 MS/s SAR ADC: a first-order
0.5 MHz high-pass and a second-order low-pass (Q about 0.65) at 20 MHz, or 10 MHz with the
mode pin `bw10`; a calibration bit `cal` pulls the corner back after process spread. Its
headline figure is input-referred noise from 0.5 to 20 MHz. Supply 1.08 to 1.32 V, 0 to 85 C.

It carries over the architecture of the 40 nm low-power CMOS design in the thesis on an
in-probe ultrasound digitizer front end (chapter 5), re-sized for SG13G2 at 1.2 V.

## Block diagram

```
 preceding stage (bench)          giasdc (spice/giasdc.spice)                  ADC front end (bench)
 sig --[500R]--+- inp -[Cc 76p]-+-R1p-Xp-R2p-vgp-+                  +- outp -[boot sw]- Cs 1 pF
               1p               |      |C1p |C2p |   giasdc_ota     |         track 6.25 ns, hold,
 vcm --[500R]--+- inn -[Cc 76p]-+-R1n-Xn-R2n-vgn-+   2-stage Miller +- outn -[boot sw]- Cs 1 pF
 (vdd/2)       1p                      |C1n |C2n     + CT CMFB         reset 2.5 ns to vcm
               R3p: Xp <- outn   R3n: Xn <- outp   C2p: vgp <- outn   C2n: vgn <- outp
               giasdc_bank x2 (mode bank on bw10, cal bank on cal) add C1', C2' on each side
               cmfb_o --(joined at the top level, the CM loop's probe point)-- cmfb_i
 iref (8 / 4 uA) -> giasdc_bias -> giasdc_ota          vocm (vdd/2, from the ADC) -> CMFB
```

Ports: `inp inn outp outn vocm iref bw10 cal vdd vss`. iref is sunk by the block: 8 uA in
the 20 MHz mode, 4 uA in the 10 MHz mode (iref must follow bw10). Both inputs are
AC-coupled; inn is tied to the preceding stage's quiet reference through the same
impedance as inp.

## Results

RESULTS_TABLE

Rows still open, with their reasons and best figures, are in `signoff/pending`; CI prints
that list.

## Set-up

Main job (netlists the xschem cells, then runs the `func` bench at typical and prints the
differential output swing):

    make sim

Tests (pytest on the project's measurement code, then `signoff run` on every
configuration in signoff/):

    make test

CI runs `.ci/run`, which installs what the project uses and then calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff
help`). It judges every figure against the locked rows in `signoff/giasdc.limits.toml`.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that all that failed is on the pending list.

## Layout of the repository

- `xschem/`: the leaf cells giasdc_ota, giasdc_bias, giasdc_mfb, giasdc_bank (schematics
  and symbols); `tools/netlist.sh` netlists them into `build/netlist/`.
- `spice/giasdc.spice`: the top level.
- `benches/`: the ngspice decks (one per bench of the specification), their shared bench
  models in `benches/lib/`, and the measurement scripts in `benches/post/`.
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `tests/`: pytest tests of the measurement scripts.
- `docs/`: `review.md` (the design review's findings and the runs that show their fixes),
  `design-notes.md` (design failures with their cause and fix).
