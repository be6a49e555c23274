# Drawings of the candidate core (a record, not the product)

> Superseded: the candidate core was adopted, grown further, in commit e7ba3c2 (design-notes.md
> notes 26 to 29); xschem/, tools/schgen/ and layout/ hold it. Kept as the record that notes 22
> to 25 cite.


The candidate core of design-notes.md notes 22 to 24 (docs/records/ota_candidate.spice) was
drawn beside the product's core so that its adoption can start from them. Neither is used by
the build: the product's leaves are xschem/ and layout/ as they stand.

- `schematics.diff`: against this revision's xschem/ (apply with `git apply` from the
  project's root): giasdc_ota and giasdc_bias redrawn as a designer reads them (halves
  mirrored about a vertical axis, wires on the signal and feedback paths, labels for the
  supplies and bias, each device group's reason beside it; design review R3-9), their
  symbols without ibp, and tests/test_schematics.py, which netlists both and compares them
  with expected device lines. Drawn for an earlier step of the candidate (loads 28/0.35 um,
  M6 140/0.35 um, sinks 100/2 um, M8 30/2 um, the feed-forward low-pass RF5/CF5, actuator
  ratio 3, bias 64 uA into ibn with no gate filter); the devices that changed since are
  listed in ota_candidate.spice. Checked then: both netlist equal to that step's netlists,
  device by device. The two .sch files were written by the generator scripts that are now
  in tools/schgen/ (moved from here and updated there to the final candidate netlist; the
  diff keeps the sheets of the earlier step).
- `layout.diff`: against this revision's layout/ and fault patches: layout/giasdc_ota.tcl's
  tables for the final candidate netlist, with the straps and mirrored routing of the product's
  script; checked then with `signoff run signoff/giasdc_ota.toml` on that netlist: DRC 0,
  LVS match (47 devices, 10 ports), mirror_cap 2.35 %, 97.6 x 265.6 um; ota bench on its
  extraction with ibn fed 16 uA (a copy of the bench): A0 62.8 / 62.3 / 62.7 dB at tt / ss /
  ff. The diff's docs/layout.md part describes that drawing.
