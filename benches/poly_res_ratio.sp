Thorel poly_res ratio at the middle taps
* ============================================================================
* poly_res_ratio.sp  --  sensed resistances and their ratio
* ============================================================================

* ---- Supply and bias ----
vdd     VDD    0      pwl(0 0 2u {vdd})
ibias   0      IBIAS  pwl(0 0 2u 10u)
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias
xgm     IBGM IBGM VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm     IBCM IBCM VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Sense sources at code 128, into the far ends ----
* SNS low steers Is1 into FL and Is3 into FR, as in the drive-off sense phase
rsel    SEL    0      1k
rt7     T7     VDD    1k
rt0     T0     0      1k
xsns1   VDD 0 VPS VPC XL FLS SEL T0 T0 T0 T0 T0 T0 T0 T7  isrc_sense
xsns3   VDD 0 VPS VPC XR FRS SEL T0 T0 T0 T0 T0 T0 T0 T7  isrc_sense
vfl     FLS    FL     0
vfr     FRS    FR     0

* ---- Resistors, tap 3 on both sides ----
xdut    FL TL XL FR TR XR 0 KO KO KO KS KO KO KO KO KO KO KS KO KO KO  poly_res
rks     KS     VDD    1k
rko     KO     0      1k
rtl     TL     0      1e12
rtr     TR     0      1e12

* ---- Transducers, no heating ----
xtl     XL     0      transducer r0=110 heat=0
xtr     XR     0      transducer r0=110 heat=0

.include benches/transducer.spice
.include blocks/bias.spice
.include blocks/isrc_sense.spice

.tran 0.1u 20u
.control
run
meas tran vtl find v(TL) at=19u
meas tran vxl find v(XL) at=19u
meas tran vtr find v(TR) at=19u
meas tran vxr find v(XR) at=19u
meas tran i1 find i(vfl) at=19u
meas tran i2 find i(vfr) at=19u
if (i1 < 1e-4) or (i2 < 1e-4)
  echo "error: no sense current"
  quit 1
end
let r1 = (vtl - vxl) / i1
let r2 = (vtr - vxr) / i2
let ratio = 100 * (r2 / r1 - 1)
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
echo "ratio_err_pct = $&ratio"
.endc
.end
