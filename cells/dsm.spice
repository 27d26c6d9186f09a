* ============================================================================
* dsm.spice  second-order delta-sigma modulator top cell
* ============================================================================

.subckt dsm VDD VSS CLK SPEED RST_N INP INN VREFP VREFN IBIAS DOUT

* ---------------------------------------------------------------- clocks
xclk CLK p1 p1b p1d p1db p2 p2b p2d p2db VDD VSS clkgen

* ---------------------------------------------------------------- bias and references
xbias IBIAS speed_buffered ibf1 ibs1 ibf2 ibs2 vcmi vcmo vbc VDD VSS bias

* ---------------------------------------------------------------- integrators
xint1 INP INN VREFP VREFN dp dpb dn dnb int1p int1n
+     p1 p1b p1d p1db p2 p2b p2d p2db rst rstb store_rstb vcmi vcmo vbc ibf1 ibs1 speed_buffered
+     VDD VSS int1
xint2 int1p int1n VREFP VREFN dp dpb dn dnb int2p int2n
+     p1 p1b p1d p1db p2 p2b p2d p2db rst rstb store_rstb vcmi vcmo vbc ibf2 ibs2 speed_buffered
+     VDD VSS int2

* ---------------------------------------------------------------- quantizer and DAC
xcmp int2p int2n p1 d db VDD VSS comparator
xdac d db p2d dp dpb dn dnb VDD VSS dacgate

* ---------------------------------------------------------------- control logic
* dsm_ctrl is the synthesised netlist of rtl/dsm_ctrl.sv in the kit's
* standard cells. It takes d half a cycle after the comparator decides.
xctrl  CLK RST_N SPEED d int_rst store_rst speed_sync dout_registered VDD VSS dsm_ctrl

* ---------------------------------------------------------------- SPEED buffer
* Two inverters, so the logic never drives the RCM and Rc switches of both
* op-amps and the bias fingers directly. SPICE names are not case
* sensitive, and a net called speed is the SPEED pin, so the buffered net
* has a name of its own or the second inverter drives its own input.
xspn1  speedb speed_sync VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum logic device
xspp1  speedb speed_sync VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1   $ twice the NMOS for mobility
xspn2  speed_buffered  speedb VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1   $ drives two ota and the bias
xspp2  speed_buffered  speedb VDD VDD sg13_lv_pmos w=2u  l=0.13u ng=1

* ---------------------------------------------------------------- reset buffer
* rst drives every reset switch gate of both integrators and cmfbs, about
* 0.3 pF with wiring, so the last stages are four times the first. int_rst
* is high in reset, so the first inverter gives rstb and the second rst.
xrsn1  rstb   int_rst VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1   $ PMOS halves of the output shorts
xrsp1  rstb   int_rst VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=2
xrsn2  rst    rstb    VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1   $ about 0.3 pF of reset gates
xrsp2  rst    rstb    VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=2

* ---------------------------------------------------------------- store restore buffer
* store_rst ends one cycle after int_rst. Its inverter drives only the four
* small restore switches of the class-AB stores, gate low in restore.
xsrn1  store_rstb store_rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ four 0.5u/0.5u gates
xsrp1  store_rstb store_rst VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

* ---------------------------------------------------------------- output buffer
* DOUT leaves the block with up to 50 fF of routing; the register output
* sees only this buffer's gate.
xdon1  doutb  dout_registered VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ light load on the register
xdop1  doutb  dout_registered VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xdon2  DOUT   doutb VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1   $ 50 fF in under 1 ns
xdop2  DOUT   doutb VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1

* ---------------------------------------------------------------- wire loads
* estimated wire loads: phase lines run past both integrators and both cmfbs
xwp1   p1    VSS cparasitic c=40f
xwp2   p2    VSS cparasitic c=40f
xwp1d  p1d   VSS cparasitic c=30f
xwp2d  p2d   VSS cparasitic c=20f
xwdp   dp    VSS cparasitic c=30f
xwdn   dn    VSS cparasitic c=30f
xwrst  rst   VSS cparasitic c=40f
* estimated wire loads: int1 output to int2 input across the array
xwi1p  int1p VSS cparasitic c=15f
xwi1n  int1n VSS cparasitic c=15f
* estimated wire loads: pins to the switches of int1 and int2
xwinp  INP   VSS cparasitic c=20f
xwinn  INN   VSS cparasitic c=20f
xwrfp  VREFP VSS cparasitic c=40f
xwrfn  VREFN VSS cparasitic c=40f
xwclk  CLK   VSS cparasitic c=10f

.ends dsm
