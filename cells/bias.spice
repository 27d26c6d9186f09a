* ============================================================================
* bias.spice  bias currents and common-mode references
* ============================================================================
* The kit subcircuits compute junction areas and perimeters from w and ng.

.subckt bias ibias speed ibf1 ibs1 ibf2 ibs2 vcmi vcmo vbc vdd vss

* ---------------------------------------------------------------- speed select
xspeedp  speedb speed  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ logic inverter
xspeedn  speedb speed  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------- pmos reference
* The IBIAS current sets units of about 0.16 uA. Long channels keep the copies
* accurate although their drains sit far below the diode voltage. The diode
* has 31 units, not 30, because the copies at their larger VSD run 2 to 3 %
* high.
xpdiode  ibias  ibias  vdd   vdd sg13_lv_pmos w=31u  l=4u    ng=31  $ 5 uA
xpref    nref   ibias  vdd   vdd sg13_lv_pmos w=6u   l=4u    ng=6   $ 1.0 uA reference
xpcasc   vcasc  ibias  vdd   vdd sg13_lv_pmos w=2u   l=4u    ng=2   $ 0.333 uA cascode bias

* ---------------------------------------------------------------- nmos wide-swing reference
* Long narrow mirror units raise VGS to 0.32 V at ff and 85 C. With a short
* wide unit the reference cascode falls into triode there and the copies run
* 13 % high.
xnref    nrefs  nref   vss   vss sg13_lv_nmos w=1.5u l=8u    ng=3   $ 3 units of 0.333 uA
xnrefc   nref   vcasc  nrefs vss sg13_lv_nmos w=12u  l=1u    ng=3   $ cascode, 4u/1u a unit
xncasb   vcasc  vcasc  vss   vss sg13_lv_nmos w=0.5u l=8u    ng=1   $ mirror Vds 0.13 to 0.21 V

* switched cascode gate, vss at speed 0
xcswn    vcasc  speed  vcsw  vss sg13_lv_nmos w=1u   l=0.13u ng=1
xcswp    vcasc  speedb vcsw  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xcsoff   vcsw   speedb vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1

* switched mirror gate, vss at speed 0
* The mirror gates are switched as well as the cascodes, because cascode
* gating alone let the switched units leak at ff and 85 C.
xgswn    nref   speed  ngsw  vss sg13_lv_nmos w=1u   l=0.13u ng=1
xgswp    nref   speedb ngsw  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xgsoff   ngsw   speedb vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1

* ---------------------------------------------------------------- output mirrors
* One fixed unit and five switched units a pin, 2.0 uA at speed 1 and
* 0.333 uA at speed 0.
xf1m     f1s    nref   vss   vss sg13_lv_nmos w=0.5u l=8u    ng=1   $ fixed unit
xf1c     ibf1   vcasc  f1s   vss sg13_lv_nmos w=4u   l=1u    ng=1
xf1sm    f1ss   ngsw   vss   vss sg13_lv_nmos w=2.5u l=8u    ng=5   $ switched units
xf1sc    ibf1   vcsw   f1ss  vss sg13_lv_nmos w=20u  l=1u    ng=5

xs1m     s1s    nref   vss   vss sg13_lv_nmos w=0.5u l=8u    ng=1
xs1c     ibs1   vcasc  s1s   vss sg13_lv_nmos w=4u   l=1u    ng=1
xs1sm    s1ss   ngsw   vss   vss sg13_lv_nmos w=2.5u l=8u    ng=5
xs1sc    ibs1   vcsw   s1ss  vss sg13_lv_nmos w=20u  l=1u    ng=5

xf2m     f2s    nref   vss   vss sg13_lv_nmos w=0.5u l=8u    ng=1
xf2c     ibf2   vcasc  f2s   vss sg13_lv_nmos w=4u   l=1u    ng=1
xf2sm    f2ss   ngsw   vss   vss sg13_lv_nmos w=2.5u l=8u    ng=5
xf2sc    ibf2   vcsw   f2ss  vss sg13_lv_nmos w=20u  l=1u    ng=5

xs2m     s2s    nref   vss   vss sg13_lv_nmos w=0.5u l=8u    ng=1
xs2c     ibs2   vcasc  s2s   vss sg13_lv_nmos w=4u   l=1u    ng=1
xs2sm    s2ss   ngsw   vss   vss sg13_lv_nmos w=2.5u l=8u    ng=5
xs2sc    ibs2   vcsw   s2ss  vss sg13_lv_nmos w=20u  l=1u    ng=5

* ---------------------------------------------------------------- cmc replica
* The diode stack is exactly the ota cmc stack, so vbc tracks its gate voltage.
xrepf    vbc    ibias  vdd   vdd sg13_lv_pmos w=1u   l=4u    ng=1   $ 0.167 uA, both speeds
xrepsm   reps   ibias  vdd   vdd sg13_lv_pmos w=5u   l=4u    ng=5   $ 0.833 uA at speed 1
xrepsw   reps   speedb vbc   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ drain switch
xrep     vbc    vbc    vbc1  vss sg13_lv_nmos w=4u   l=1u    ng=4   $ ota cmc stack
xrepb    vbc1   vbc    vbc2  vss sg13_lv_nmos w=4u   l=1u    ng=4
xrepc    vbc2   vbc    vbc3  vss sg13_lv_nmos w=4u   l=1u    ng=4
xrepd    vbc3   vbc    vss   vss sg13_lv_nmos w=4u   l=1u    ng=4
xcvbc    vbc    vss    cap_cmim w=25.8u l=25.8u                     $ 1.0 pF

* ---------------------------------------------------------------- common-mode dividers
* Four equal rhigh legs of 78 kohm (97 kohm at wcs), so vcmo sees one leg
* and vcmi three quarters of one.
xrd1     vdd    top    vss   rhigh w=0.5u l=24u b=0
xrd2     top    vcmo   vss   rhigh w=0.5u l=24u b=0
xrd3     vcmo   vcmi   vss   rhigh w=0.5u l=24u b=0
xrd4     vcmi   vss    vss   rhigh w=0.5u l=24u b=0
xcvcmo   vcmo   vss    cap_cmim w=39u l=39u                         $ 2.28 pF, 2.05 pF at bcs
xcvcmi   vcmi   vss    cap_cmim w=39u l=39u

.ends bias
