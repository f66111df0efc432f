* ==============================================================================
* pattern.inc : wake pattern and trip ramp of the carrier envelope
* ==============================================================================
* Two idle bits, 1011 0011 and two idle bits from tp, then, ramp_delay
* later, a ramp from 0 to ramp_top of the peak over 120 us and back for the
* trip points. A deck adds its
* own envelope before the pattern on Vpre, in series (env = pat + pre).
Vpat pat 0 pwl(0 0 {tp+20u} 0 {tp+20.02u} 1 {tp+30u} 1 {tp+30.02u} 0
+ {tp+40u} 0 {tp+40.02u} 1 {tp+60u} 1 {tp+60.02u} 0
+ {tp+80u} 0 {tp+80.02u} 1 {tp+100u} 1 {tp+100.02u} 0
+ {tp+130u+ramp_delay} 0 {tp+250u+ramp_delay} {ramp_top} {tp+370u+ramp_delay} 0)
Vp_ramp p_ramp 0 {ramp_delay}
Rp_ramp p_ramp 0 1meg
