* ============================================================================
* poly_res.spice  --  tapped poly baseline resistors
* ============================================================================
* Each resistor is one 5 um wide strip about 1.2 x 110 ohm long. The sense
* source enters at the far end (FL, FR) and the transducer hangs at the near
* end (XL, XR), so the sensed part runs from the near end to the tap that a
* switch joins to TL or TR. The switches and the tap contacts carry no
* current, so their resistance sets no gain. Taps sit at 0.85 to 1.15 of
* 110 ohm in 5% steps at tt, counted from the near end's terminal and so with
* the near-end contact array included. Exactly one of KL0-KL6 and one of
* KR0-KR6 is high; tap 3 is 110 ohm. body1 and body2 scale the strips'
* lengths, so that a bench can set the poly mismatch.
*
* Contact arrays are the kit's mrcp1 resistor, rcp1 a contact: 28 licons
* (two rows of 14 across 5 um) at each end, two at each tap. ngspice ignores
* its tref, so the contact temperature coefficient counts from 27 C.

.subckt poly_res FL TL XL FR TR XR VSS
+ KL0 KL1 KL2 KL3 KL4 KL5 KL6 KR0 KR1 KR2 KR3 KR4 KR5 KR6
+ body1=1 body2=1

* ---- Rp1, XL to FL ----
rcx1  XL    n1    mrcp1  m=28                                                   $ near-end array, in the sensed part
xb10  n1    t10   sky130_fd_pr__res_generic_po  w=5  l={9.056*body1}            $ 88.3 ohm, tap 0 at 93.5 ohm
xb11  t10   t11   sky130_fd_pr__res_generic_po  w=5  l={0.564*body1}            $ 5.5 ohm step
xb12  t11   t12   sky130_fd_pr__res_generic_po  w=5  l={0.564*body1}            $ 5.5 ohm step
xb13  t12   t13   sky130_fd_pr__res_generic_po  w=5  l={0.564*body1}            $ 5.5 ohm step
xb14  t13   t14   sky130_fd_pr__res_generic_po  w=5  l={0.564*body1}            $ 5.5 ohm step
xb15  t14   t15   sky130_fd_pr__res_generic_po  w=5  l={0.564*body1}            $ 5.5 ohm step
xb16  t15   t16   sky130_fd_pr__res_generic_po  w=5  l={0.564*body1}            $ 5.5 ohm step
xb17  t16   f1    sky130_fd_pr__res_generic_po  w=5  l={0.564*body1}            $ feed beyond the last tap
rcf1  f1    FL    mrcp1  m=28                                                   $ far-end array, source side only

* taps of Rp1
rct10 t10   c10   mrcp1  m=2                                                    $ tap contacts, no current
rct11 t11   c11   mrcp1  m=2                                                    $ as rct10
rct12 t12   c12   mrcp1  m=2                                                    $ as rct10
rct13 t13   c13   mrcp1  m=2                                                    $ as rct10
rct14 t14   c14   mrcp1  m=2                                                    $ as rct10
rct15 t15   c15   mrcp1  m=2                                                    $ as rct10
rct16 t16   c16   mrcp1  m=2                                                    $ as rct10
xs10  TL    KL0   c10    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ about 90 ohm at 0.5 V, 1 nV/rtHz
xs11  TL    KL1   c11    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs12  TL    KL2   c12    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs13  TL    KL3   c13    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs14  TL    KL4   c14    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs15  TL    KL5   c15    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs16  TL    KL6   c16    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10

* ---- Rp2, XR to FR ----
rcx2  XR    n2    mrcp1  m=28                                                   $ matches rcx1
xb20  n2    t20   sky130_fd_pr__res_generic_po  w=5  l={9.056*body2}            $ matches xb10
xb21  t20   t21   sky130_fd_pr__res_generic_po  w=5  l={0.564*body2}            $ matches xb11
xb22  t21   t22   sky130_fd_pr__res_generic_po  w=5  l={0.564*body2}            $ as xb11
xb23  t22   t23   sky130_fd_pr__res_generic_po  w=5  l={0.564*body2}            $ as xb11
xb24  t23   t24   sky130_fd_pr__res_generic_po  w=5  l={0.564*body2}            $ as xb11
xb25  t24   t25   sky130_fd_pr__res_generic_po  w=5  l={0.564*body2}            $ as xb11
xb26  t25   t26   sky130_fd_pr__res_generic_po  w=5  l={0.564*body2}            $ as xb11
xb27  t26   f2    sky130_fd_pr__res_generic_po  w=5  l={0.564*body2}            $ as xb11
rcf2  f2    FR    mrcp1  m=28                                                   $ matches rcf1

* taps of Rp2
rct20 t20   c20   mrcp1  m=2                                                    $ as rct10
rct21 t21   c21   mrcp1  m=2                                                    $ as rct10
rct22 t22   c22   mrcp1  m=2                                                    $ as rct10
rct23 t23   c23   mrcp1  m=2                                                    $ as rct10
rct24 t24   c24   mrcp1  m=2                                                    $ as rct10
rct25 t25   c25   mrcp1  m=2                                                    $ as rct10
rct26 t26   c26   mrcp1  m=2                                                    $ as rct10
xs20  TR    KR0   c20    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs21  TR    KR1   c21    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs22  TR    KR2   c22    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs23  TR    KR3   c23    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs24  TR    KR4   c24    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs25  TR    KR5   c25    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
xs26  TR    KR6   c26    VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                             $ matches xs10
.ends poly_res
