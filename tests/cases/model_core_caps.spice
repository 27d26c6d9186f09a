* int1_core with a few extracted capacitances on the plate nets
.subckt int1_core botp botn topp topn vgp vgn gp gn outp outn cmc ibf ibs speed rstb vdd vss
xm1 xota_xn gn xota_tail xota_tail sg13_lv_pmos w=2e-05 l=1u ng=4
X1 vgp outp cap_cmim l=12.9u w=12.9u
Cw1 outp vgp 13.7f
Cw2 topp vgp 1.3f
Cw3 vgp vss 33.7f
Cw4 vgn vgp 10.7f
Cw5 botp vgp 0.5f
Cw6 gp vgp 2.0f
Cw7 outn vgn 13.8f
.ends int1_core
