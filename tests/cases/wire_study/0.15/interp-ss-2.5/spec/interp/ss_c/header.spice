* ss cwire_fine=0.15f cwire_ring=0.15f fout_ghz=2.5 temp=-40
.temp -40
