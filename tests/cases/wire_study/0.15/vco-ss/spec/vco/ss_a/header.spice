* ss cwire_fine=0.15f cwire_ring=0.15f
.temp 125
