* sar_vcm: Vcm = vref / 2 from an rppd divider, with a cap_cmim decap.
* 8 uA from the 0.8 V reference (6.4 uW, within the 10 uW budget). The last DAC unit (19 fF) switched from vref
* to vcm takes about 7.6 fC: on the decap that is under 2 mV at vcm, about 8 uV at the top plate.
.subckt sar_vcm vref vcm vss
* 50 kohm each: rppd at about 260 ohm/sq, 0.5 um wide (kit minimum width for rppd is 0.5 um), about 190 squares.
* The two are drawn equal, so vcm tracks vref / 2 across the rppd corners.
XR1 vref vcm vss rppd w=0.5u l=95u b=0
XR2 vcm vss vss rppd w=0.5u l=95u b=0
* Decap about 4.4 pF (>= 4 pF): holds vcm while the last unit and the cal switches draw charge.
XC1 vcm vss cap_cmim w=54u l=54u
.ends sar_vcm
