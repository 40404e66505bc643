Thorel front-end noise at the transconductor input
* ============================================================================
* front_noise.sp  --  noise of sources, bridge, chopper and transconductor
* ============================================================================
* .noise estimate at the transconductor input in each static sense state,
* with the drive off, every trim code at mid-scale and both taps at 110 ohm. The sense sources
* reach the input unchopped at f_drive, so their flicker counts in full.

.include blocks/readout.spice

* ---- Supplies and bias ----
vdd     VDD    0      {vdd}
ibias   0      IBIAS  10u

* ---- Clocks held ----
vdrv    DRV    0      0
vsns    SNS    0      {vdd}
vref    REF    0      {vdd}
vclk    CMPCLK 0      0
cbs     BS     0      5f

* ---- Trim codes at 128 ----
vc_TDL0 TDL0 0 0
vc_TDL1 TDL1 0 0
vc_TDL2 TDL2 0 0
vc_TDL3 TDL3 0 0
vc_TDL4 TDL4 0 0
vc_TDL5 TDL5 0 0
vc_TDL6 TDL6 0 0
vc_TDL7 TDL7 0 {vdd}
vc_TDR0 TDR0 0 0
vc_TDR1 TDR1 0 0
vc_TDR2 TDR2 0 0
vc_TDR3 TDR3 0 0
vc_TDR4 TDR4 0 0
vc_TDR5 TDR5 0 0
vc_TDR6 TDR6 0 0
vc_TDR7 TDR7 0 {vdd}
vc_TS1_0 TS1_0 0 0
vc_TS1_1 TS1_1 0 0
vc_TS1_2 TS1_2 0 0
vc_TS1_3 TS1_3 0 0
vc_TS1_4 TS1_4 0 0
vc_TS1_5 TS1_5 0 0
vc_TS1_6 TS1_6 0 0
vc_TS1_7 TS1_7 0 {vdd}
vc_TS2_0 TS2_0 0 0
vc_TS2_1 TS2_1 0 0
vc_TS2_2 TS2_2 0 0
vc_TS2_3 TS2_3 0 0
vc_TS2_4 TS2_4 0 0
vc_TS2_5 TS2_5 0 0
vc_TS2_6 TS2_6 0 0
vc_TS2_7 TS2_7 0 {vdd}
vc_TS3_0 TS3_0 0 0
vc_TS3_1 TS3_1 0 0
vc_TS3_2 TS3_2 0 0
vc_TS3_3 TS3_3 0 0
vc_TS3_4 TS3_4 0 0
vc_TS3_5 TS3_5 0 0
vc_TS3_6 TS3_6 0 0
vc_TS3_7 TS3_7 0 {vdd}

* ---- Taps at 110 ohm ----
vc_KL0 KL0 0 0
vc_KL1 KL1 0 0
vc_KL2 KL2 0 0
vc_KL3 KL3 0 {vdd}
vc_KL4 KL4 0 0
vc_KL5 KL5 0 0
vc_KL6 KL6 0 0
vc_KR0 KR0 0 0
vc_KR1 KR1 0 0
vc_KR2 KR2 0 0
vc_KR3 KR3 0 {vdd}
vc_KR4 KR4 0 0
vc_KR5 KR5 0 0
vc_KR6 KR6 0 0

* ---- Bridge, transducers as plain resistors ----
* vsig adds to XL, so it moves TL - TR by the same amount in both states
vsig    XL     xlt    dc 0 ac 1
rtl     xlt    0      110
rtr     XR     0      110

* ---- Readout ----
xdut    VDD 0 IBIAS XL XR TL TR DRV SNS REF CMPCLK BS TDL0 TDL1 TDL2 TDL3 TDL4 TDL5 TDL6 TDL7 TDR0 TDR1 TDR2 TDR3 TDR4 TDR5 TDR6 TDR7 TS1_0 TS1_1 TS1_2 TS1_3 TS1_4 TS1_5 TS1_6 TS1_7 TS2_0 TS2_1 TS2_2 TS2_3 TS2_4 TS2_5 TS2_6 TS2_7 TS3_0 TS3_1 TS3_2 TS3_3 TS3_4 TS3_5 TS3_6 TS3_7
+       KL0 KL1 KL2 KL3 KL4 KL5 KL6 KR0 KR1 KR2 KR3 KR4 KR5 KR6  readout

.control
option noopiter

* ---- Phase A ----
* vsig first cancels the static residual of the untrimmed bridge, because the
* open-loop integrator would otherwise rail and lose its gain.
op
let offset = (v(xl) - v(xlt)) - (v(tl) - v(tr))
alter vsig dc = $&offset
op
let residual_a_uv = (v(tl) - v(tr)) * 1e6
echo residual_a_uv = $&residual_a_uv
noise v(xdut.ip, xdut.in) vsig lin 101 5k 15k 1
setplot previous
let psd_a = inoise_spectrum^2
let power = mean(psd_a)
set power_a = $&power
let front_a_nv = sqrt(mean(psd_a)) * 1e9
echo front_a_nv = $&front_a_nv

* ---- Phase B ----
alter vsns dc = 0
alter vsig dc = 0
op
let offset = (v(xl) - v(xlt)) - (v(tl) - v(tr))
alter vsig dc = $&offset
op
let residual_b_uv = (v(tl) - v(tr)) * 1e6
echo residual_b_uv = $&residual_b_uv
noise v(xdut.ip, xdut.in) vsig lin 101 5k 15k 1
setplot previous
let psd_b = inoise_spectrum^2
let power = mean(psd_b)
set power_b = $&power
let front_b_nv = sqrt(mean(psd_b)) * 1e9
echo front_b_nv = $&front_b_nv

* ---- Both states, power average ----
let front_nv = sqrt(($power_a + $power_b) / 2) * 1e9
echo front_nv = $&front_nv
.endc
.end
