* giasdc_ota, extracted by the project
.subckt giasdc_ota a b
.ends
