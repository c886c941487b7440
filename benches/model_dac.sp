model_dac: each bit's step on the assembled top plates and their capacitance, for the real-number model

* supplies
* The extracted array with both bootstrapped switches (off), the preamp (biased, cal = 0, trim code 32) and the top
* plates' wire loads, as in sar_adc. A 1 uA test current at 1 MHz into one top plate, with every bottom plate held
* by its source: the current that returns through bottom plate k is that bit's share of everything on the plate
* (its step on the plate over its own step, by reciprocity), and the plate's voltage gives its capacitance. The top
* plates get their DC level through 10 Mohm, which is 300 times the plate's reactance at 1 MHz.
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm

* device
Xdac topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpu bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnu 0 sar_capdac
Vbp7 bp7 0 {vref}
Vbp6 bp6 0 {vref}
Vbp5 bp5 0 {vref}
Vbp4 bp4 0 {vref}
Vbp3 bp3 0 {vref}
Vbp2 bp2 0 {vref}
Vbp1 bp1 0 {vref}
Vbp0 bp0 0 {vref}
Vbpu bpu 0 {vref}
Vbn7 bn7 0 {vref}
Vbn6 bn6 0 {vref}
Vbn5 bn5 0 {vref}
Vbn4 bn4 0 {vref}
Vbn3 bn3 0 {vref}
Vbn2 bn2 0 {vref}
Vbn1 bn1 0 {vref}
Vbn0 bn0 0 {vref}
Vbnu bnu 0 {vref}
Vsmp smp 0 0
Vinp vinp 0 0.4
Vinn vinn 0 0.4
Xswp vinp topp smp vdd 0 sar_bootstrap
Xswn vinn topn smp vdd 0 sar_bootstrap
Xpre topp topn vcm vref 0 0 pop pon vdd 0 0 0 0 0 vdd 0 sar_preamp
Xw1 pop 0 cparasitic c=5f
Xw2 pon 0 cparasitic c=5f
Xwtp topp 0 cparasitic c=15f
Xwtn topn 0 cparasitic c=15f
Vtb tb 0 0.4
Rtp topp tb 10meg
Rtn topn tb 10meg
Itp 0 topp dc 0 ac 0
Itn 0 topn dc 0 ac 0

* analysis
.control
set noaskquit
foreach side p n
  alter it{$side} acmag = 1e-6
  ac lin 1 1e6 1e6
  foreach bit 7 6 5 4 3 2 1 0 u
    let r = mag(i(vb{$side}{$bit}))/1e-6
    echo "ratio_{$side}_{$bit} = $&r"
  end
  let c = 1e-6/(2*pi*1e6*mag(v(top{$side})))
  echo "ctop_{$side} = $&c"
  alter it{$side} acmag = 0
  destroy all
end
.endc
.end
