* ============================================================================
* poly_res.spice  --  tapped poly baseline resistors
* ============================================================================
* Each resistor is about 1.2 x 110 ohm long, drawn as two 5 um strips in
* parallel (w=10 here). The sense source enters at the far end (FL, FR) and
* the transducer hangs at the near end (XL, XR), so the sensed part runs from
* the near end to the tap that a switch joins to TL or TR. The switches and
* the taps carry no current, so their resistance sets no gain. Taps sit at
* 0.85 to 1.15 of 110 ohm in 5% steps at tt. Exactly one of KL0-KL6 and one of
* KR0-KR6 is high; tap 3 is 110 ohm. body1 and body2 scale the strips'
* lengths, so that a bench can set the poly mismatch.
*
* The lengths are electrical: each holds the marked poly of its segment and
* the share of the contact arrays, heads and tap bands that Magic's rc
* extraction of the drawn cell gives it at tt. The drawn cell, not this
* netlist, is what the benches simulate.

.subckt poly_res FL TL XL FR TR XR VSS
+ KL0 KL1 KL2 KL3 KL4 KL5 KL6 KR0 KR1 KR2 KR3 KR4 KR5 KR6
+ body1=1 body2=1
.param SEG0=17.74 STEP=0.95

* ---- Rp1, XL to FL ----
xb10  XL    t10   sky130_fd_pr__res_generic_po  w=10  l={SEG0*body1}            $ near end to tap 0, 93.5 ohm
xb11  t10   t11   sky130_fd_pr__res_generic_po  w=10  l={STEP*body1}            $ 5.5 ohm step
xb12  t11   t12   sky130_fd_pr__res_generic_po  w=10  l={STEP*body1}            $ 5.5 ohm step
xb13  t12   t13   sky130_fd_pr__res_generic_po  w=10  l={STEP*body1}            $ 5.5 ohm step
xb14  t13   t14   sky130_fd_pr__res_generic_po  w=10  l={STEP*body1}            $ 5.5 ohm step
xb15  t14   t15   sky130_fd_pr__res_generic_po  w=10  l={STEP*body1}            $ 5.5 ohm step
xb16  t15   t16   sky130_fd_pr__res_generic_po  w=10  l={STEP*body1}            $ 5.5 ohm step
xb17  t16   FL    sky130_fd_pr__res_generic_po  w=10  l={STEP*body1}            $ feed beyond the last tap

* taps of Rp1
xs10  TL    KL0   t10   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ about 90 ohm at 0.5 V, 1 nV/rtHz
xs11  TL    KL1   t11   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs12  TL    KL2   t12   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs13  TL    KL3   t13   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs14  TL    KL4   t14   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs15  TL    KL5   t15   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs16  TL    KL6   t16   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10

* ---- Rp2, XR to FR ----
xb20  XR    t20   sky130_fd_pr__res_generic_po  w=10  l={SEG0*body2}            $ matches xb10
xb21  t20   t21   sky130_fd_pr__res_generic_po  w=10  l={STEP*body2}            $ matches xb11
xb22  t21   t22   sky130_fd_pr__res_generic_po  w=10  l={STEP*body2}            $ matches xb11
xb23  t22   t23   sky130_fd_pr__res_generic_po  w=10  l={STEP*body2}            $ matches xb11
xb24  t23   t24   sky130_fd_pr__res_generic_po  w=10  l={STEP*body2}            $ matches xb11
xb25  t24   t25   sky130_fd_pr__res_generic_po  w=10  l={STEP*body2}            $ matches xb11
xb26  t25   t26   sky130_fd_pr__res_generic_po  w=10  l={STEP*body2}            $ matches xb11
xb27  t26   FR    sky130_fd_pr__res_generic_po  w=10  l={STEP*body2}            $ matches xb17

* taps of Rp2
xs20  TR    KR0   t20   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs21  TR    KR1   t21   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs22  TR    KR2   t22   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs23  TR    KR3   t23   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs24  TR    KR4   t24   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs25  TR    KR5   t25   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs26  TR    KR6   t26   VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10

.ends poly_res
