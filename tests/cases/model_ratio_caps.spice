* int1_core with extracted wiring beside its capacitor arrays
.subckt int1_core botp botn topp topn vgp vgn gp gn outp outn cmc ibf ibs speed rstb vdd vss
X1 vgp outp cap_cmim l=12.9u w=12.9u
X2 topp botp cap_cmim l=12.9u w=12.9u
Cw1 botp topp 6.1f
Cw2 topn botn 6.2f
Cw3 botn topp 1.6f
Cw4 botp topn 1.7f
Cw5 outp vgp 13.7f
Cw6 vgn outn 13.9f
Cw7 outn vgp 1.5f
Cw8 vgn outp 1.1f
Cw9 vgp vss 33.7f
Cw10 outp outn 10f
.ends int1_core
