* Made-up comparator: wrong at 0.30 VDD alone and 1.55 ns at 0.75 VDD alone, every other point passes
.func icmr_wrong(x) {x > 0.275 && x < 0.325 ? 1 : 0}
.func icmr_delay_ns(x) {x > 0.725 && x < 0.775 ? 1.55 : 0.6}
.include comparator.spice
