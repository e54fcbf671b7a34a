* Made-up comparator: wrong at VDD/2 alone
.func icmr_wrong(x) {x > 0.475 && x < 0.525 ? 1 : 0}
.func icmr_delay_ns(x) {0.6}
.include comparator.spice
