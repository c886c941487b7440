model_comparator: the preamp's trips, gains and noise for the real-number model

* supplies
* One nested DC sweep: the differential input vd over +-40 mV in 4 mV steps (inner), and a selector sel = 0..41
* (outer) that sets the common mode and trim word: sel = 7 g + c, where g = 0..4 is common mode 0.4, 0.2, 0.1, 0.05,
* 0 V with cal = 0, g = 5 is vcm with cal = 1, and c = 0..6 is trim code 0, 1, 2, 4, 8, 16, 32. The sweep goes to
* model_comparator_dc.txt, where the model bench interpolates each trip (outp = outn) and its gain. .noise gives the
* preamp's noise spectrum at each common mode with trim code 32 (model_noise_G.txt, input-referred and output density),
* from which the bench takes the white density and the flicker for the noise at the latch's edge, an estimate. The
* latch, held in reset, is the load. The reference pin's voltage, after the 50 ohm source and the loads on it, is the
* model's vref.
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm
Xwvc vcm 0 cparasitic c=40f

* stimulus
* selector, common mode, cal and trim from sel; inp and inn about the common mode
Vsel sel 0 0
Vvd vd 0 dc 0 ac 1
Bg grp 0 V = floor(v(sel)/7 + 0.01)
Bc ci 0 V = v(sel) - 7*v(grp)
Bcm cmr 0 V = (v(grp) < 0.5)*0.4 + (abs(v(grp) - 1) < 0.5)*0.2 + (abs(v(grp) - 2) < 0.5)*0.1
+ + (abs(v(grp) - 3) < 0.5)*0.05 + (v(grp) > 4.5)*v(vcm)
Bip inp 0 V = v(cmr) + 0.5*v(vd)
Bin inn 0 V = v(cmr) - 0.5*v(vd)
Bcal cal 0 V = {vdd}*(v(grp) > 4.5)
Bt0 t0 0 V = {vdd}*(abs(v(ci) - 1) < 0.5)
Bt1 t1 0 V = {vdd}*(abs(v(ci) - 2) < 0.5)
Bt2 t2 0 V = {vdd}*(abs(v(ci) - 3) < 0.5)
Bt3 t3 0 V = {vdd}*(abs(v(ci) - 4) < 0.5)
Bt4 t4 0 V = {vdd}*(abs(v(ci) - 5) < 0.5)
Bt5 t5 0 V = {vdd}*(abs(v(ci) - 6) < 0.5)
Vck0 ck0 0 0

* device
Xpre inp inn vcm vref cal 0 pop pon t5 t4 t3 t2 t1 t0 vddp 0 sar_preamp
Xw1 pop 0 cparasitic c=5f
Xw2 pon 0 cparasitic c=5f
Xlat pop pon ck0 lrp lrn vddl 0 sar_latch


* analysis
.control
set noaskquit
op
let x = v(vcm)
echo "vcm_v = $&x"
let x = v(vref)
echo "vref_v = $&x"
dc vvd -0.04 0.04 0.004 vsel 0 41 1
let vo = v(pop) - v(pon)
wrdata model_comparator_dc.txt vo
destroy all

* noise spectrum at each common mode, trim code 32, balanced
foreach grp 0 1 2 3 4
  let x = 7*$grp + 6
  alter vsel dc = $&x
  op
  let x = (v(pop) + v(pon))/2
  echo "out_cm_{$grp} = $&x"
  destroy all
  noise v(pop,pon) vvd dec 10 100 10e9
  setplot noise1
  wrdata model_noise_{$grp}.txt inoise_spectrum onoise_spectrum
  destroy all
end
.endc
.end
