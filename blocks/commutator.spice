* ============================================================================
* commutator.spice  --  REF commutator between gm_fc and the integrator
* ============================================================================

.subckt commutator VDD VSS OUTP OUTN IP IN REF

* ---- Transmission gates ----------------------------------------------------
* The outputs swing 0.55 to 1.25 V, so both devices are needed. The NMOS
* has L = 0.5 for its lower threshold at ss_cold near mid-rail.

* REF high, straight
xna1    IP     pha    OUTP   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                              $ series with a current source, so small
xpa1    IP     phab   OUTP   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                              $ PMOS carries the upper half of the swing
xna2    IN     pha    OUTN   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                              $ matches xna1
xpa2    IN     phab   OUTN   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                              $ matches xpa1

* REF low, crossed
xnb1    IN     phb    OUTP   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                              $ matches xna1
xpb1    IN     phbb   OUTP   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                              $ matches xpa1
xnb2    IP     phb    OUTN   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                              $ matches xna1
xpb2    IP     phbb   OUTN   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                              $ matches xpa1

* ---- Non-overlapping drivers -----------------------------------------------
* input buffer
xni1    ckb    REF    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum, light REF load
xpi1    ckb    REF    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                              $ twice the NMOS for equal edges
xni2    ck     ckb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum, light REF load
xpi2    ck     ckb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                              $ twice the NMOS for equal edges

* cross-coupled NOR pair, phase a follows REF high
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

* PMOS gate drives
xnpa    phab   pha    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum
xppa    phab   pha    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                              $ twice the NMOS for equal edges
xnpb    phbb   phb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                                            $ minimum
xppb    phbb   phb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                              $ twice the NMOS for equal edges

.ends commutator
