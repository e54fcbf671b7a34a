* Made-up comparator: 1.55 ns at VDD/2 alone
.func icmr_wrong(x) {0}
.func icmr_delay_ns(x) {x > 0.475 && x < 0.525 ? 1.55 : 0.6}
.include comparator.spice
