* Made-up comparator: wrong at 0.30 VDD and below, 1.55 ns at 0.85 VDD and above, 1.45 ns at 0.35 and 0.80 VDD
.func icmr_wrong(x) {x < 0.325 ? 1 : 0}
.func icmr_delay_ns(x) {x > 0.825 ? 1.55 : (x > 0.775 || x < 0.375 ? 1.45 : 0.6)}
.include comparator.spice
