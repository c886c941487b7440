* sar_comparator: preamplifier and latch of hibiscus-sar, with estimated wire loads.
* outp = 1 (vdd) when inp > inn at the last evaluation (clk high); outn is its complement.
* Only instances of the two leaves and the kit's cparasitic wire loads (5 fF on each inner node).
.subckt sar_comparator inp inn vcm vref cal clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
Xpre inp inn vcm vref cal vss pop pon trim5 trim4 trim3 trim2 trim1 trim0 vdd vss sar_preamp
Xlat pop pon clk outp outn vdd vss sar_latch
Xw1 pop vss cparasitic c=5f
Xw2 pon vss cparasitic c=5f
.ends sar_comparator
