* ============================================================================
* gm_fc.spice  --  degenerated PMOS-input folded-cascode transconductor
* ============================================================================

* ---- Cascode booster --------------------------------------------------------
* PMOS-input amplifier that holds a fold node at REF. The pair bulks sit at
* VDD on purpose: the body effect raises Vsg when the supply allows it, which
* keeps the sensing device saturated at ff_hot and the tail alive at ss_cold.
.subckt gm_fc_booster VDD VSS FOLD REF OUT BIAS
xtail   common BIAS   VDD    VDD  sky130_fd_pr__pfet_01v8 w=20   l=1    nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                                 $ 2 uA, weak inversion
xsense  OUT    FOLD   common VDD  sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9                               $ area for flicker
xref    mirror REF    common VDD  sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9                               $ matches xsense
xmirin  mirror mirror VSS    VSS  sky130_fd_pr__nfet_01v8 w=8    l=16   nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                               $ flicker dominated at l = 2
xmirout OUT    mirror VSS    VSS  sky130_fd_pr__nfet_01v8 w=8    l=16   nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                               $ matches xmirin
.ends gm_fc_booster

.subckt gm_fc VDD VSS INP INN OUTP OUTN CMC IBGM BOOSTN GATEN BOOSTP GATEP VBCP

* ---- Bias from IBGM --------------------------------------------------------
* The reference, the replica feed and the tail each sit under a wide cascode
* whose gate is IBGM, so all three see the same 0.2 to 0.3 V of drain voltage.
* The fold branches carry the 5 uA difference of 30 uA and 25 uA, and a 1 %
* error between these copies would move them by 6 %. Each percent of branch
* error shifts the output common mode by about 6 mV, and these copies set most
* of its spread under mismatch. They are therefore long (l = 6), and the
* replica resistor is drawn as two units. xpc shares their size because its
* current sets the fold nodes and with them the low edge of the output window.
xpb     pbd    IBGM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=72   l=6    nf=1
+ ad=20.88 as=20.88 pd=144.58 ps=144.58                           $ 10 uA reference, Vov about 0.2 V
xpbc    IBGM   IBGM   pbd    VDD  sky130_fd_pr__pfet_01v8 w=80   l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9                               $ weak inversion, Vsg 0.2 V below xpb's
xpn     pnd    IBGM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=72   l=6    nf=1
+ ad=20.88 as=20.88 pd=144.58 ps=144.58                           $ 10 uA to the sink replica, largest CM term
xpnc    vbn    IBGM   pnd    VDD  sky130_fd_pr__pfet_01v8 w=80   l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9                               $ matches xpbc
xpc     vbcn   IBGM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=72   l=6    nf=1
+ ad=20.88 as=20.88 pd=144.58 ps=144.58                           $ 10 uA to the NMOS cascode bias

* sink replica
xnr     nrd    vbn    srep   VSS  sky130_fd_pr__nfet_01v8 w=32   l=8    nf=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58                               $ one third of a fold sink
xnrc    vbn    vbcn   nrd    VSS  sky130_fd_pr__nfet_01v8 w=80   l=2    nf=1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58                             $ as xnc, puts xnr's drain at fcrep like the sinks'
xrrep   srep   VSS    sky130_fd_pr__res_generic_po w=1   l=1044 m=2 $ three times the sink resistor, in two units

* fold reference
xnc     vbcn   vbcn   fcrep  VSS  sky130_fd_pr__nfet_01v8 w=80   l=2    nf=1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58                             $ twice the cascode at twice its current
xrcn    fcrep  VSS    sky130_fd_pr__res_generic_po w=0.5 l=417    $ booster target, 0.36 to 0.57 V

* PMOS cascode gate
xrcp    VDD    lrep   sky130_fd_pr__res_generic_po w=0.5 l=365    $ 0.35 V of load headroom
xpcr    VBCP   VBCP   lrep   VDD  sky130_fd_pr__pfet_01v8 w=20   l=1    nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                                 $ twice the cascode at twice its current
xnp     VBCP   vbn    sprep  VSS  sky130_fd_pr__nfet_01v8 w=32   l=8    nf=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58                               $ 10 uA, copy of the sink replica
xrnp    sprep  VSS    sky130_fd_pr__res_generic_po w=1   l=522    $ three times the sink resistor

* ---- Input pair ------------------------------------------------------------
* The pair, its degeneration and the fold sink resistors set the input offset
* (sigma 0.32 mV). res_generic_po matches to only 12 %um in this PDK, so these
* resistors are sized for area, not for value. The tail cascode holds 50 uA
* at any input common mode. At ss_cold with 0.42 V in, tail and cascode share
* 0.35 V, and each keeps at least 0.05 V above its Vdsat.
xtail   tailc  IBGM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=72   l=6    nf=1 m=5
+ ad=20.88 as=20.88 pd=144.58 ps=144.58                           $ 50 uA tail, five units of xpb
xtc     tail   IBGM   tailc  VDD  sky130_fd_pr__pfet_01v8 w=80   l=0.35 nf=8 m=5
+ ad=11.6 as=14.5 pd=82.32 ps=102.9                               $ five times xpbc
xrdp    tail   sp     sky130_fd_pr__res_generic_po w=8.5 l=53     $ 0.3 kohm, 450 um2 for matching
xrdn    tail   sn     sky130_fd_pr__res_generic_po w=8.5 l=53     $ matches xrdp
xm1     foldn  INP    sp     tail sky130_fd_pr__pfet_01v8 w=2700 l=0.5  nf=120
+ ad=391.5 as=398.03 pd=2734.8 ps=2780.38                         $ 25 uA, 1350 um2 for offset, l = 0.5 for headroom
xm2     foldp  INN    sn     tail sky130_fd_pr__pfet_01v8 w=2700 l=0.5  nf=120
+ ad=391.5 as=398.03 pd=2734.8 ps=2780.38                         $ matches xm1

* ---- Fold sinks ------------------------------------------------------------
* Each sink resistor is four parallel units of the replica's 1 um width. A
* wider single resistor would shift against the replica at the poly CD corners.
xs1     foldn  vbn    rsn    VSS  sky130_fd_pr__nfet_01v8 w=32   l=8    nf=1 m=3
+ ad=9.28 as=9.28 pd=64.58 ps=64.58                               $ 30 uA, pair plus branch
xrs1a   rsn    VSS    sky130_fd_pr__res_generic_po w=1   l=696    $ four in parallel, each 2/3 of an xrrep unit, 0.25 V drop
xrs1b   rsn    VSS    sky130_fd_pr__res_generic_po w=1   l=696    $ as xrs1a
xrs1c   rsn    VSS    sky130_fd_pr__res_generic_po w=1   l=696    $ as xrs1a
xrs1d   rsn    VSS    sky130_fd_pr__res_generic_po w=1   l=696    $ as xrs1a
xs2     foldp  vbn    rsp    VSS  sky130_fd_pr__nfet_01v8 w=32   l=8    nf=1 m=3
+ ad=9.28 as=9.28 pd=64.58 ps=64.58                               $ matches xs1
xrs2a   rsp    VSS    sky130_fd_pr__res_generic_po w=1   l=696    $ as xrs1a
xrs2b   rsp    VSS    sky130_fd_pr__res_generic_po w=1   l=696    $ as xrs1a
xrs2c   rsp    VSS    sky130_fd_pr__res_generic_po w=1   l=696    $ as xrs1a
xrs2d   rsp    VSS    sky130_fd_pr__res_generic_po w=1   l=696    $ as xrs1a

* ---- Output branches -------------------------------------------------------
xc1     OUTN   GATEN  foldn  VSS  sky130_fd_pr__nfet_01v8 w=40   l=2    nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58                               $ 5 uA branch, gate from booster
xc2     OUTP   GATEP  foldp  VSS  sky130_fd_pr__nfet_01v8 w=40   l=2    nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58                               $ matches xc1
xc3     OUTN   VBCP   ldn    VDD  sky130_fd_pr__pfet_01v8 w=10   l=1    nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                                 $ half of xpcr at half its current
xc4     OUTP   VBCP   ldp    VDD  sky130_fd_pr__pfet_01v8 w=10   l=1    nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                                 $ matches xc3
xl1     ldn    CMC    VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=8    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58                               $ 5 uA load, gate from cmfb
xl2     ldp    CMC    VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=8    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58                               $ matches xl1

* ---- Cascode boosters ------------------------------------------------------
xbsink  boostbias vbn   boostsrc VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58                               $ 10 uA, copy of the sink replica
xbres   boostsrc  VSS   sky130_fd_pr__res_generic_po w=1 l=522    $ as xrnp
xbdiode boostbias boostbias VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58                                 $ weak inversion, booster tails need 0.1 V at ss_cold
xboostn VDD VSS foldn  fcrep  BOOSTN boostbias  gm_fc_booster
xboostp VDD VSS foldp  fcrep  BOOSTP boostbias  gm_fc_booster
xccn    GATEN  VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30        $ 1.8 pF, booster loop near 1 MHz
xccp    GATEP  VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30        $ matches xccn

.ends gm_fc
