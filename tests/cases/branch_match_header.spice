* Run header as signoff writes it, cut to the res and cap corner
.include /nokit/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /nokit/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
