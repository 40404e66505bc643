* ============================================================================
* cmfb.spice  --  gate-sensed common-mode feedback amplifier
* ============================================================================

.subckt cmfb VDD VSS IP IN VCM CMC IBCM

* ---- Bias from IBCM --------------------------------------------------------
xpb     IBCM   IBCM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=2    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58                                            $ 10 uA reference
xpm     vbn    IBCM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=2    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58                                            $ matches xpb
xnd     vbn    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=58   l=4    nf=1
+ ad=16.82 as=16.82 pd=116.58 ps=116.58                                        $ sized for 2.75 uA per tail, which covers their mirror loss at ss_cold

* ---- Sensing pairs ---------------------------------------------------------
* Each pair has split tails and a long poly resistor between its sources, so
* it stays linear over +-0.35 V of integrator swing. The IP and IN drains go
* straight to VDD because a diode there would leave them no headroom at 1.25 V.
xma1    VDD    IP     sa1    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                            $ weak inversion at 2.75 uA
xma2    CMC    VCM    sa2    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                            $ matches xma1
xrda    sa1    sa2    sky130_fd_pr__res_generic_po w=0.4 l=1000                $ 120 kohm
xmb1    VDD    IN     sb1    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                            $ matches xma1
xmb2    CMC    VCM    sb2    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                            $ matches xma1
xrdb    sb1    sb2    sky130_fd_pr__res_generic_po w=0.4 l=1000                $ matches xrda

* tails
xta1    sa1    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                            $ 2.75 uA each
xta2    sa2    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                            $ matches xta1
xtb1    sb1    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                            $ matches xta1
xtb2    sb2    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                            $ matches xta1

* ---- Output diode ----------------------------------------------------------
xpo     CMC    CMC    VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=8    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58                                            $ copy of a gm_fc load, 5 uA at balance

.ends cmfb
