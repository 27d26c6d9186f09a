* ============================================================================
* int1_core.spice  first integrator op-amp and capacitor array
* ============================================================================

.subckt int1_core botp botn topp topn vgp vgn gp gn outp outn cmc ibf ibs speed rstb vdd vss

* ---------------------------------------------------------------- op-amp
xota   gn    gp    outp  outn  cmc   ibf   ibs   speed rstb  vdd   vss   ota

* ---------------------------------------------------------------- Cs1
* Unit cap_cmim of 250 fF, top plates on the virtual-ground side.
xcsp1  topp  botp  cap_cmim w=12.9u l=12.9u
xcsp2  topp  botp  cap_cmim w=12.9u l=12.9u
xcsp3  topp  botp  cap_cmim w=12.9u l=12.9u
xcsp4  topp  botp  cap_cmim w=12.9u l=12.9u
xcsp5  topp  botp  cap_cmim w=12.9u l=12.9u
xcsp6  topp  botp  cap_cmim w=12.9u l=12.9u

xcsn1  topn  botn  cap_cmim w=12.9u l=12.9u
xcsn2  topn  botn  cap_cmim w=12.9u l=12.9u
xcsn3  topn  botn  cap_cmim w=12.9u l=12.9u
xcsn4  topn  botn  cap_cmim w=12.9u l=12.9u
xcsn5  topn  botn  cap_cmim w=12.9u l=12.9u
xcsn6  topn  botn  cap_cmim w=12.9u l=12.9u

* ---------------------------------------------------------------- Ci1
xcip1  vgp   outp cap_cmim w=12.9u l=12.9u
xcip2  vgp   outp cap_cmim w=12.9u l=12.9u
xcip3  vgp   outp cap_cmim w=12.9u l=12.9u
xcip4  vgp   outp cap_cmim w=12.9u l=12.9u
xcip5  vgp   outp cap_cmim w=12.9u l=12.9u
xcip6  vgp   outp cap_cmim w=12.9u l=12.9u
xcip7  vgp   outp cap_cmim w=12.9u l=12.9u
xcip8  vgp   outp cap_cmim w=12.9u l=12.9u
xcip9  vgp   outp cap_cmim w=12.9u l=12.9u
xcip10 vgp   outp cap_cmim w=12.9u l=12.9u
xcip11 vgp   outp cap_cmim w=12.9u l=12.9u
xcip12 vgp   outp cap_cmim w=12.9u l=12.9u

xcin1  vgn   outn cap_cmim w=12.9u l=12.9u
xcin2  vgn   outn cap_cmim w=12.9u l=12.9u
xcin3  vgn   outn cap_cmim w=12.9u l=12.9u
xcin4  vgn   outn cap_cmim w=12.9u l=12.9u
xcin5  vgn   outn cap_cmim w=12.9u l=12.9u
xcin6  vgn   outn cap_cmim w=12.9u l=12.9u
xcin7  vgn   outn cap_cmim w=12.9u l=12.9u
xcin8  vgn   outn cap_cmim w=12.9u l=12.9u
xcin9  vgn   outn cap_cmim w=12.9u l=12.9u
xcin10 vgn   outn cap_cmim w=12.9u l=12.9u
xcin11 vgn   outn cap_cmim w=12.9u l=12.9u
xcin12 vgn   outn cap_cmim w=12.9u l=12.9u

.ends int1_core
