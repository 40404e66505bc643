* ============================================================================
* gm_fc.spice  --  degenerated PMOS-input folded-cascode transconductor
* ============================================================================

* ---- Cascode booster --------------------------------------------------------
* PMOS-input amplifier that holds a fold node at REF. The pair bulks sit at
* VDD on purpose: the body effect raises Vsg when the supply allows it, which
* keeps the sensing device saturated at ff_hot and the tail alive at ss_cold.
.subckt gm_fc_booster VDD VSS FOLD REF OUT BIAS
xtail   common BIAS   VDD    VDD  sky130_fd_pr__pfet_01v8 w=20   l=1    nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* 2 uA, weak inversion
xsense  OUT    FOLD   common VDD  sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
* area for flicker
xref    mirror REF    common VDD  sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xmirin  mirror mirror VSS    VSS  sky130_fd_pr__nfet_01v8 w=8    l=16   nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* Long and large: this mirror's flicker noise dominated at L = 2.
xmirout OUT    mirror VSS    VSS  sky130_fd_pr__nfet_01v8 w=8    l=16   nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends gm_fc_booster

.subckt gm_fc VDD VSS INP INN OUTP OUTN CMC IBGM BOOSTN GATEN BOOSTP GATEP

* ---- Bias from IBGM --------------------------------------------------------
xpb     IBGM   IBGM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=2    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
* 10 uA reference, Vov about 0.2 V
xpn     vbn    IBGM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=2    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
* 10 uA to the sink replica
xpc     vbcn   IBGM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=2    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
* 10 uA to the NMOS cascode bias

* sink replica
xnr     vbn    vbn    srep   VSS  sky130_fd_pr__nfet_01v8 w=32   l=8    nf=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58
* one third of a fold sink
xrrep   srep   VSS    sky130_fd_pr__res_generic_po w=1 l=522
* three times the sink resistor

* fold reference
xnc     vbcn   vbcn   fcrep  VSS  sky130_fd_pr__nfet_01v8 w=80   l=2    nf=1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
* twice the cascode at twice its current
xrcn    fcrep  VSS    sky130_fd_pr__res_generic_po w=0.5 l=417
* booster target, 0.36 to 0.57 V

* PMOS cascode gate
xrcp    VDD    lrep   sky130_fd_pr__res_generic_po w=0.5 l=365
* 0.35 V of load headroom
xpcr    vbcp   vbcp   lrep   VDD  sky130_fd_pr__pfet_01v8 w=20   l=1    nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* twice the cascode at twice its current
xnp     vbcp   vbn    sprep  VSS  sky130_fd_pr__nfet_01v8 w=32   l=8    nf=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58
* 10 uA, copy of the sink replica
xrnp    sprep  VSS    sky130_fd_pr__res_generic_po w=1 l=522

* ---- Input pair ------------------------------------------------------------
xtail   tail   IBGM   VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=2    nf=1 m=5
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
* 50 uA tail
xrdp    tail   sp     sky130_fd_pr__res_generic_po w=2 l=25
* half the degeneration, 0.6 kohm
xrdn    tail   sn     sky130_fd_pr__res_generic_po w=2 l=25
xm1     foldn  INP    sp     tail sky130_fd_pr__pfet_01v8 w=600  l=0.5  nf=40
+ ad=87 as=91.35 pd=611.6 ps=642.18
* 25 uA, area for flicker, L = 0.5 keeps Vsg near 1 V at ss_cold
xm2     foldp  INN    sn     tail sky130_fd_pr__pfet_01v8 w=600  l=0.5  nf=40
+ ad=87 as=91.35 pd=611.6 ps=642.18

* ---- Fold sinks ------------------------------------------------------------
xs1     foldn  vbn    rsn    VSS  sky130_fd_pr__nfet_01v8 w=32   l=8    nf=1 m=3
+ ad=9.28 as=9.28 pd=64.58 ps=64.58
* 30 uA, pair plus branch
xrs1    rsn    VSS    sky130_fd_pr__res_generic_po w=1 l=174
* 0.25 V drop, sets the sink noise
xs2     foldp  vbn    rsp    VSS  sky130_fd_pr__nfet_01v8 w=32   l=8    nf=1 m=3
+ ad=9.28 as=9.28 pd=64.58 ps=64.58
xrs2    rsp    VSS    sky130_fd_pr__res_generic_po w=1 l=174

* ---- Output branches -------------------------------------------------------
xc1     OUTN   GATEN  foldn  VSS  sky130_fd_pr__nfet_01v8 w=40   l=2    nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
* 5 uA branch, gate from booster
xc2     OUTP   GATEP  foldp  VSS  sky130_fd_pr__nfet_01v8 w=40   l=2    nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xc3     OUTN   vbcp   ldn    VDD  sky130_fd_pr__pfet_01v8 w=10   l=1    nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4     OUTP   vbcp   ldp    VDD  sky130_fd_pr__pfet_01v8 w=10   l=1    nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xl1     ldn    CMC    VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=8    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
* 5 uA load, gate from cmfb
xl2     ldp    CMC    VDD    VDD  sky130_fd_pr__pfet_01v8 w=24   l=8    nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- Cascode boosters ------------------------------------------------------
xbsink  boostbias vbn   boostsrc VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58
* 10 uA, copy of the sink replica
xbres   boostsrc  VSS   sky130_fd_pr__res_generic_po w=1 l=522
xbdiode boostbias boostbias VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58
* Weak inversion, so the booster tails need only 0.1 V at ss_cold.
xboostn VDD VSS foldn  fcrep  BOOSTN boostbias  gm_fc_booster
xboostp VDD VSS foldp  fcrep  BOOSTP boostbias  gm_fc_booster
xccn    GATEN  VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pF, booster loop near 1 MHz
xccp    GATEP  VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends gm_fc
