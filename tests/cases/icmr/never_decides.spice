* Made-up comparator whose outputs never rise at any common mode
.func icmr_wrong(x) {0}
.func icmr_delay_ns(x) {100}
.include comparator.spice
