* Made-up comparator: every point from 0 to VDD passes
.func icmr_wrong(x) {0}
.func icmr_delay_ns(x) {0.6}
.include comparator.spice
