* ============================================================================
* cmfb.spice  --  gate-sensed common-mode feedback amplifier
* ============================================================================

.subckt cmfb VDD VSS IP IN VCM CMC IBCM VBCP

* ---- Bias from IBCM --------------------------------------------------------
* A 1 % error in the tail current moves the output common mode by about 6 mV.
* The mirror is long for matching, and each half sits under a cascode, as in
* gm_fc, so that the copy sees the reference's drain voltage.
xpb     pbd    IBCM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=72   l=6    nf=1
+ ad=20.88 as=20.88 pd=144.58 ps=144.58                                        $ 10 uA reference
xpbc    IBCM   IBCM   pbd    VDD  sky130_fd_pr__pfet_01v8 w=80   l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9                                            $ weak inversion, Vsg 0.2 V below xpb's
xpm     pmd    IBCM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=72   l=6    nf=1
+ ad=20.88 as=20.88 pd=144.58 ps=144.58                                        $ matches xpb
xpmc    vbn    IBCM   pmd    VDD  sky130_fd_pr__pfet_01v8 w=80   l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9                                            $ matches xpbc

* tail reference, closed around a copy of a sensing device so that its drain
* sits where the tails' do at balance
xnr     vbn    VCM    ndr    VSS  sky130_fd_pr__nfet_01v8 w=64   l=4    nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9                                             $ four sensing devices at their density
xnd     ndr    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=64   l=4    nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9                                             $ four tails, 2.5 uA each

* ---- Sensing pairs ---------------------------------------------------------
* Each pair has split tails and a long poly resistor between its sources, so
* it stays linear over +-0.35 V of integrator swing. The IP and IN drains go
* straight to VDD because a diode there would leave them no headroom at 1.25 V.
xma1    VDD    IP     sa1    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16                                            $ weak inversion at 2.5 uA
xma2    CMC    VCM    sa2    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16                                            $ matches xma1
xrda    sa1    sa2    sky130_fd_pr__res_generic_po w=0.4 l=1000                $ 120 kohm
xmb1    VDD    IN     sb1    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16                                            $ matches xma1
xmb2    CMC    VCM    sb2    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16                                            $ matches xma1
xrdb    sb1    sb2    sky130_fd_pr__res_generic_po w=0.4 l=1000                $ matches xrda

* tails
xta1    sa1    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16                                            $ 2.5 uA each, a quarter of xnd
xta2    sa2    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16                                            $ matches xta1
xtb1    sb1    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16                                            $ matches xta1
xtb2    sb2    vbn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16   l=4    nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16                                            $ matches xta1

* ---- Output diode ----------------------------------------------------------
* At balance the diode carries two of the four 2.5 uA tails, 5 uA, which is
* exactly the fold branch that each load feeds. It closes around a copy of the
* load cascode, so it sees the loads' 0.35 V of drain voltage and they copy
* it 1:1.
xpo     pod    CMC    VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=8    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58                                            $ copy of a gm_fc load, 5 uA at balance
xpoc    CMC    VBCP   pod    VDD  sky130_fd_pr__pfet_01v8 w=10   l=1    nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                                              $ copy of a load cascode

.ends cmfb
