* ============================================================================
* ota.spice  class AB-AB Miller op-amp
* ============================================================================
* The kit subcircuits compute junction areas and perimeters from w and ng.

.subckt ota inp inn outp outn cmc ibf ibs speed rstb vdd vss

* ---------------------------------------------------------------- bias
* first-stage reference
xpf    ibf   ibf   vdd   vdd   sg13_lv_pmos w=4u    l=1u   ng=1   $ 2 uA unit
xptail tail  ibf   vdd   vdd   sg13_lv_pmos w=12u   l=1u   ng=3   $ 6 uA, no cascode: 0.27 V left at slow_cold

* second-stage reference
xps    ibs   ibs   vdd   vdd   sg13_lv_pmos w=3.2u  l=0.8u ng=1   $ 2 uA unit, same L as every copy

* NMOS reference
xpnb   vbn   ibs   vdd   vdd   sg13_lv_pmos w=1.6u  l=0.8u ng=1   $ half unit, 1 uA
xnnb   vbn   vbn   vss   vss   sg13_lv_nmos w=1u    l=2u   ng=1

* Y cascode gate
xpcb   vbpc  vbpc  vdd   vdd   sg13_lv_pmos w=0.5u  l=2u   ng=1   $ 8x the cascode density, 0.14 V on the load at slow_cold
xncb   vbpc  vbn   vss   vss   sg13_lv_nmos w=1u    l=2u   ng=1

* ---------------------------------------------------------------- input stage
* bulk at tail, so no body effect at vcmi
xm1p   xn    inp   tail  tail  sg13_lv_pmos w=20u   l=1u   ng=4   $ weak inversion, 0.7 mV sigma of pair offset
xm1n   xp    inn   tail  tail  sg13_lv_pmos w=20u   l=1u   ng=4

* loads, gates at the RCM midpoint
* Each load is four stacked rows of four 2u/1u fingers, 16 times the area of
* one 2u/1u device at the same W/L. A single long device of that W/L sits
* 30 mV lower in VGS and breaks the mirror to M3.
xm2p   xp    cm    sp1   vss   sg13_lv_nmos w=8u    l=1u   ng=4   $ 16x area for offset
xm2pb  sp1   cm    sp2   vss   sg13_lv_nmos w=8u    l=1u   ng=4
xm2pc  sp2   cm    sp3   vss   sg13_lv_nmos w=8u    l=1u   ng=4
xm2pd  sp3   cm    vss   vss   sg13_lv_nmos w=8u    l=1u   ng=4
xm2n   xn    cm    sn1   vss   sg13_lv_nmos w=8u    l=1u   ng=4
xm2nb  sn1   cm    sn2   vss   sg13_lv_nmos w=8u    l=1u   ng=4
xm2nc  sn2   cm    sn3   vss   sg13_lv_nmos w=8u    l=1u   ng=4
xm2nd  sn3   cm    vss   vss   sg13_lv_nmos w=8u    l=1u   ng=4

* common-mode control, 1 uA each at vcmo
* Stacked 1u/1u units like the loads, and the replica in bias is the same
* stack. A single 4u/4u device settles cmc 50 mV lower and no longer
* matches the replica.
xcmp   xp    cmc   cp1   vss   sg13_lv_nmos w=4u    l=1u   ng=4   $ 16x area for offset
xcmpb  cp1   cmc   cp2   vss   sg13_lv_nmos w=4u    l=1u   ng=4
xcmpc  cp2   cmc   cp3   vss   sg13_lv_nmos w=4u    l=1u   ng=4
xcmpd  cp3   cmc   vss   vss   sg13_lv_nmos w=4u    l=1u   ng=4
xcmn   xn    cmc   cn1   vss   sg13_lv_nmos w=4u    l=1u   ng=4
xcmnb  cn1   cmc   cn2   vss   sg13_lv_nmos w=4u    l=1u   ng=4
xcmnc  cn2   cmc   cn3   vss   sg13_lv_nmos w=4u    l=1u   ng=4
xcmnd  cn3   cmc   vss   vss   sg13_lv_nmos w=4u    l=1u   ng=4

* RCM, 70 kohm, and 350 kohm at speed 0 with the upper segment open. The x5
* step, not the x6 of the currents, keeps the X pole at speed 0 clear of the
* loop crossing (10 MHz at ff, -40 C), at 1.4 dB of gain at speed 0.
xrcp   xp    rp    vss   rppd w=0.5u l=134u b=0
xrxp   rp    cm    vss   rppd w=0.5u l=539.1u b=0            $ 280 kohm
xsrp   rp    speed cm    vss   sg13_lv_nmos w=2u    l=0.13u ng=1  $ under 1 kohm at slow_cold
xrcn   xn    rn    vss   rppd w=0.5u l=134u b=0
xrxn   rn    cm    vss   rppd w=0.5u l=539.1u b=0
xsrn   rn    speed cm    vss   sg13_lv_nmos w=2u    l=0.13u ng=1

* ---------------------------------------------------------------- second stage
* No NMOS cascode: Y is only 0.12 V at fast_hot at speed 0, below two
* saturation voltages.
xm3p   yp    xp    vss   vss   sg13_lv_nmos w=1.8u  l=1u   ng=1   $ 2 uA, narrowed for the body effect in the load stack
xm3n   yn    xn    vss   vss   sg13_lv_nmos w=1.8u  l=1u   ng=1

* Y's pull-up stays a fixed source, so a falling output slews on 2 uA into
* Cc. In a full-scale step of int1 that is 0.92 V/us at slow_cold and
* 0.77 V/us at ss, 85 C, 1.08 V (0.26 and 0.17 V/us at 256 kS/s), against
* 6.1 and 3.7 V/us rising. The loop overdrives the rising side instead, and
* the differential output still settles in 75 and 95 ns there, so the slow
* edge costs only a common-mode excursion that the CMFB removes. A class-AB
* pull-up mirrored from the opposite X would cancel the cmc path into Y.
xm4p   ap    ibs   vdd   vdd   sg13_lv_pmos w=3.2u  l=0.8u ng=1   $ 2 uA
xm4cp  yp    vbpc  ap    vdd   sg13_lv_pmos w=3.2u  l=0.8u ng=1
xm4n   an    ibs   vdd   vdd   sg13_lv_pmos w=3.2u  l=0.8u ng=1
xm4cn  yn    vbpc  an    vdd   sg13_lv_pmos w=3.2u  l=0.8u ng=1

* ---------------------------------------------------------------- output stage
xonp   outp  yp    vss   vss   sg13_lv_nmos w=14.4u l=0.8u ng=2   $ 24 uA in moderate inversion for the 0.2 V swing end
xopp   outp  zp    vdd   vdd   sg13_lv_pmos w=38.4u l=0.8u ng=4   $ 12 ibs units, 24 uA
xonn   outn  yn    vss   vss   sg13_lv_nmos w=14.4u l=0.8u ng=2
xopn   outn  zn    vdd   vdd   sg13_lv_pmos w=38.4u l=0.8u ng=4

* CBAT and RLarge
* RLarge is a PMOS in weak inversion, 3 to 30 Mohm. Its corner with CBAT
* must lie far below the clock, or the doublet slows settling, and it must
* still swamp the gate leakage of the output PMOS (tens of pA hot).
xcbp   yp    zp    cap_cmim w=25.8u l=25.8u                    $ 1 pF, four times the output PMOS gate
xrlp   zp    vrl   ibs   vdd   sg13_lv_pmos w=0.2u  l=2u   ng=1
xcbn   yn    zn    cap_cmim w=25.8u l=25.8u
xrln   zn    vrl   ibs   vdd   sg13_lv_pmos w=0.2u  l=2u   ng=1

* low-side restore
* A clipped output drives Y to the rail, and RLarge, with Z then its source,
* drains CBAT within a few cycles. When Y returns, Z lands up to 0.35 V below
* its bias, where RLarge gives only its few nA, and the output PMOS draws
* hundreds of uA for tens of cycles. This NMOS turns on harder as Z falls,
* because Z is then its source.
xrlnp  zp    vdd   ibs   vss   sg13_lv_nmos w=0.15u l=20u  ng=1   $ l keeps the CBAT corner a decade below 256 kHz at ff, 85 C
xrlnn  zn    vdd   ibs   vss   sg13_lv_nmos w=0.15u l=20u  ng=1

* RLarge gate
xprl   vrl   vrl   ibs   vdd   sg13_lv_pmos w=1.5u  l=1u   ng=1   $ 15x the RLarge current density
xnrl   vrl   vbn   vss   vss   sg13_lv_nmos w=0.15u l=10u  ng=1   $ about 7 nA

* CBAT restore
* Every integrator reset ties Z to its bias, so CBAT holds the quiescent Y to
* Z drop when the reset ends. RLarge alone takes tens of us to bring Z back
* after power-up or a SPEED change, and it is slowest when Z is low, where
* the output PMOS draws the most.
xrzp   zp    rstb  ibs   vdd   sg13_lv_pmos w=0.5u  l=0.5u ng=1   $ the ibs diode, not this switch, sets the restore time
xrzn   zn    rstb  ibs   vdd   sg13_lv_pmos w=0.5u  l=0.5u ng=1

* ---------------------------------------------------------------- compensation
* Rc, 5 kohm, and 30 kohm at speed 0 with the upper segment open. At speed 0
* the zero works against the X pole, so the x6 step is set with the x5 of
* RCM. 36 kohm loses 8 degrees at ss, -40 C, 1.32 V.
xrc1p  yp    qp    vss   rppd w=1u l=19.25u b=0                $ zero lead for p1 at ff, -40 C
xrc2p  qp    mp    vss   rppd w=1u l=96.16u b=0
xscp   qp    speed mp    vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xccp   mp    outp  cap_cmim w=23u l=23u                        $ 0.80 pF, moves the crossing off the X pole at ff, -40 C
xrc1n  yn    qn    vss   rppd w=1u l=19.25u b=0
xrc2n  qn    mn    vss   rppd w=1u l=96.16u b=0
xscn   qn    speed mn    vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xccn   mn    outn  cap_cmim w=23u l=23u

.ends ota
