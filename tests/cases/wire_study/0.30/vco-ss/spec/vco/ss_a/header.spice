* ss cwire_fine=0.30f cwire_ring=0.30f
.temp 125
