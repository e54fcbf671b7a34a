* Made-up comparator: VDD/2 passes, 0.45 and 0.55 VDD are wrong
.func icmr_wrong(x) {x > 0.425 && x < 0.575 && (x < 0.475 || x > 0.525) ? 1 : 0}
.func icmr_delay_ns(x) {0.6}
.include comparator.spice
