* giasdc_mfb
.subckt giasdc_mfb a b
.ends
