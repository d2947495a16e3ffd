* ss cwire_fine=0.30f cwire_ring=0.30f fout_ghz=2.5
.temp 125
