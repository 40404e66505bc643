Thorel transconductor input offset
* ============================================================================
* offset.sp  --  input-referred offset of chopper and transconductor
* ============================================================================
* The integrator nodes sit on sources at the common mode, so the core's own
* offset appears as a differential current. Gm from an AC run refers it to
* the input. Chopper in phase A and REF straight, as in the noise bench.

* ---- Supplies and bias ------------------------------------------------------
vdd     VDD    0      {vdd}
ibias   0      IBIAS  10u
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias

* ---- Clocks held ------------------------------------------------------------
vsns    sns0   0      {vdd}
rsns    sns0   SNS    1k
vref    ref0   0      {vdd}
rref    ref0   REF    1k

* ---- Sense nodes ------------------------------------------------------------
vtl     TL     0      dc 0.3 ac 1
vtr     TR     0      dc 0.3

* ---- Core with its outputs held ---------------------------------------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC GATEN GATEN GATEP GATEP core
vip     IP     0      0.9
vin     IN     0      0.9

.control
op
let idiff = (i(vin) - i(vip)) / 2
ac lin 1 10k 10k
let gm_us = real(i(vin) - i(vip)) / 2 * 1e6
let offset_mv = abs(op1.idiff / (gm_us * 1e-6)) * 1e3
let signed_offset_mv = -op1.idiff / (gm_us * 1e-6) * 1e3
echo gm_us = $&gm_us
echo offset_mv = $&offset_mv
echo signed_offset_mv = $&signed_offset_mv
.endc
.end
