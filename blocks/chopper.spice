* ============================================================================
* chopper.spice  --  input chopper with non-overlapping drivers
* ============================================================================

.subckt chopper VDD VSS TL TR INP INN SNS

* ---- Switches and dummies --------------------------------------------------
* The inputs sit at 0.11 to 0.49 V, below the |Vth| of pfet_01v8, so only
* NMOS can switch here. Each switch has a half-width NMOS dummy beside it on
* the transconductor side, shorted and clocked in antiphase, which takes up
* the half of the channel charge that the switch releases into INP or INN.

* phase a, SNS high
xna1    INP    pha    TL     VSS  sky130_fd_pr__nfet_01v8 w=6    l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                                            $ switch noise versus injection
xda1    INP    phab   INP    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                                              $ half of xna1
xna2    INN    pha    TR     VSS  sky130_fd_pr__nfet_01v8 w=6    l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                                            $ matches xna1
xda2    INN    phab   INN    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                                              $ matches xda1

* phase b, crossed
xnb1    INN    phb    TL     VSS  sky130_fd_pr__nfet_01v8 w=6    l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                                            $ matches xna1
xdb1    INN    phbb   INN    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                                              $ matches xda1
xnb2    INP    phb    TR     VSS  sky130_fd_pr__nfet_01v8 w=6    l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                                            $ matches xna1
xdb2    INP    phbb   INP    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                                              $ matches xda1

* ---- Non-overlapping drivers -----------------------------------------------
* input buffer
xni1    ckb    SNS    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ matches xna1
xpi1    ckb    SNS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                              $ twice the NMOS for equal edges
xni2    ck     ckb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ matches xna1
xpi2    ck     ckb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                              $ twice the NMOS for equal edges

* cross-coupled NOR pair, phase a follows SNS high
xnraa   pha    ckb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum NOR pull-down
xnrab   pha    db     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum NOR pull-down
xpraa   mra    ckb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                              $ stacked, twice the minimum
xprab   pha    db     mra    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                              $ stacked, twice the minimum
xnrba   phb    ck     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum NOR pull-down
xnrbb   phb    da     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum NOR pull-down
xprba   mrb    ck     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                              $ stacked, twice the minimum
xprbb   phb    da     mrb    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                              $ stacked, twice the minimum

* feedback delays, long channel for a few ns of dead time
xnda1   da0    pha    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                                          $ L = 1 sets a few ns of dead time
xpda1   da0    pha    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                                          $ L = 1 sets a few ns of dead time
xnda2   da     da0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                                          $ L = 1 sets a few ns of dead time
xpda2   da     da0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                                          $ L = 1 sets a few ns of dead time
xndb1   db0    phb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                                          $ L = 1 sets a few ns of dead time
xpdb1   db0    phb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                                          $ L = 1 sets a few ns of dead time
xndb2   db     db0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                                          $ L = 1 sets a few ns of dead time
xpdb2   db     db0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                                          $ L = 1 sets a few ns of dead time

* dummy gate drives
xnpa    phab   pha    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum
xppa    phab   pha    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                              $ twice the NMOS for equal edges
xnpb    phbb   phb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum
xppb    phbb   phb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                              $ twice the NMOS for equal edges

.ends chopper
