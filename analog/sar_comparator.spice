* sar_comparator: preamplifier, latch, equaliser pulse and latch clock delay of hibiscus-sar, with estimated wire loads
.subckt sar_comparator inp inn vcm vref cal clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
Xpre inp inn vcm vref cal eq pop pon trim5 trim4 trim3 trim2 trim1 trim0 vdd vss sar_preamp
Xlat pop pon clkd outp outn vdd vss sar_latch
Xeqp clk eq vdd vss sar_eqpulse
Xdly clk clkd vdd vss sar_clkdelay
Xw1 pop vss cparasitic c=5f
Xw2 pon vss cparasitic c=5f
Xw3 eq vss cparasitic c=5f
Xw4 clkd vss cparasitic c=5f
.ends sar_comparator
