* sar_adc: the analog half of hibiscus-sar. A parent: it only instantiates the leaf blocks, the kit's standard-cell
* clock buffers and estimated wire loads (kit cparasitic). The controller (rtl/sar_ctrl.sv, run in ngspice through
* d_cosim, rtl/sar_ctrl.spice) sits beside it in the benches and drives smp, cal, trim and the DAC driver inputs.
*
* clk   bench clock in (14 MHz); clkc is the same clock after the kit buffers that also clock the comparator, and is
*       the controller's clock, so that the DAC never moves before the comparator resets.
* dout_p/dout_n  the comparator's held decision (dout_p = 1: topp above topn).
.include sar_comparator.spice

.subckt sar_adc vinp vinn clk clkc dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu vref vdd vss

* Clock: two kit buffers, a small one off the pad net and a 4x one to drive the comparator and the controller's
* bridge with edges well under 1 ns.
Xck1 clkb1 clk vdd vss sg13g2_buf_2
Xck2 clkc clkb1 vdd vss sg13g2_buf_4

* Sampling switches. No cross-coupled dummies: a dummy adds its leakage to a top plate near 0 V, which is the
* leakage that matters in a conversion (doc/sar_bootstrap.md).
Xswp vinp topp smp vdd vss sar_bootstrap
Xswn vinn topn smp vdd vss sar_bootstrap

* The array and its drivers, one driver a side.
Xdac topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpu bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnu vss sar_capdac
Xdrp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpu vref vcm vdd vss sar_dacdrv
Xdrn dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnu vref vcm vdd vss sar_dacdrv

Xvcm vref vcm vss sar_vcm
Xcmp topp topn vcm vref cal clkc dout_p dout_n trim5 trim4 trim3 trim2 trim1 trim0 vdd vss sar_comparator

* Estimated wire loads outside the leaves (until drawn): top-plate routing from the array to the switches and the
* comparator (about 150 um of Metal4), the reference and vcm nets to both drivers, and the clock net.
Xwtp topp vss cparasitic c=15f
Xwtn topn vss cparasitic c=15f
Xwvr vref vss cparasitic c=60f
Xwvc vcm vss cparasitic c=40f
Xwck clkc vss cparasitic c=20f
.ends sar_adc
