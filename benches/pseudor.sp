* pseudor : large-signal I-V of the baseband pseudo-resistor
* ==============================================================================
* pseudor.sp : pseudo-resistor current at 200 mV and 250 mV
* ==============================================================================

* ------------------------------------------------------------------ supplies
Vdd   vdd 0 {vdd}

* ------------------------------------------------------------------ drive
* inm is held at 0.75 V (vref at tt), as the OTA holds it in operation,
* and bb_out is swept from 250 mV below to 250 mV above it.
* The current into inm is read on Vinm.
Vcm   cm    0   0.75
Vinm  cm    inm 0
Vsw   bb_out cm  0
Vdet  det_src 0 0.4
Rdet  det_src det_out 1k

* Cf short held open
Vcfsw  cfsw   0 0
Vcfswb cfsw_b 0 {vdd}

* ------------------------------------------------------------------ device under test
Xbb   vdd 0 det_out inm bb_out cfsw cfsw_b baseband

.control
set num_threads=1
save inm bb_out vinm#branch
dc Vsw -0.25 0.25 0.01

* current into inm, pA
let ipr = i(vinm)*1e12
let i_m250 = 1e6
let i_m200 = 1e6
let i_p200 = 1e6
let i_p250 = 1e6
meas dc i_m250 find ipr at=-0.25
meas dc i_m200 find ipr at=-0.2
meas dc i_p200 find ipr at=0.2
meas dc i_p250 find ipr at=0.25

let i_200mv_pa = abs(i_p200)
if abs(i_m200) > abs(i_p200)
  let i_200mv_pa = abs(i_m200)
end
let i_250mv_pa = abs(i_p250)
if abs(i_m250) > abs(i_p250)
  let i_250mv_pa = abs(i_m250)
end
echo "i_200mv_pa = $&i_200mv_pa"
echo "i_250mv_pa = $&i_250mv_pa"
echo "i_plus200mv_pa = $&i_p200"
echo "i_minus200mv_pa = $&i_m200"
.endc
.end
