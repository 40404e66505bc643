* ============================================================================
* comparator.spice  --  StrongARM comparator with NAND SR latch
* ============================================================================
* IP > IN gives BS = 1. CMPCLK high evaluates, low resets and holds BS.

.subckt comparator VDD VSS IP IN CMPCLK BS

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* The input pair is NMOS because the integrator's common mode sits at 0.84 to
* 1.03 V over the corners, where a PMOS pair would starve.

* tail
xm0   tail CMPCLK VSS  VSS  sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16                                          $ wide enough to decide at 0.55 V, the lowest bench common mode

* input pair
xm1   xp   IP     tail VSS  sky130_fd_pr__nfet_01v8 w=32  l=0.5  nf=8
+ ad=5.76  as=11.52 pd=34.88 ps=69.76                                          $ area 16 um2 for a 3 sigma offset near 6 mV (4 um2 gave 12 mV)
xm2   xn   IN     tail VSS  sky130_fd_pr__nfet_01v8 w=32  l=0.5  nf=8
+ ad=5.76  as=11.52 pd=34.88 ps=69.76                                          $ matches xm1

* cross-coupled pair, NMOS
xm3   outn outp   xp   VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58                                           $ regeneration gm, light load on the outputs
xm4   outp outn   xn   VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58                                           $ matches xm3

* cross-coupled pair, PMOS
xm5   outn outp   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58                                           $ restores the losing output to VDD
xm6   outp outn   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58                                           $ matches xm5

* reset switches
xm7   outn CMPCLK VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ precharge within the 1 us low phase, small clock load
xm8   outp CMPCLK VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ matches xm7
xm9   xp   CMPCLK VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ clears the pair's drains, no memory between decisions
xm10  xn   CMPCLK VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ matches xm9

* ----------------------------------------------------------------------------
* Isolation buffers
* ----------------------------------------------------------------------------
* Two inverters sit between the StrongARM and the latch. Loaded straight by
* the NAND gates, OUTN and OUTP see Miller loads that depend on the stored
* state, and 1 mV decisions then follow the old BS.

xm11  outnb outn  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24  as=0.24  pd=2.26  ps=2.26                                           $ small load on the latch nodes
xm12  outnb outn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12  as=0.12  pd=1.42  ps=1.42                                           $ minimum width
xm13  setb outnb  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ drives one NAND input
xm14  setb outnb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ fast fall sets the latch
xm15  outpb outp  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24  as=0.24  pd=2.26  ps=2.26                                           $ mirrors xm11
xm16  outpb outp  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12  as=0.12  pd=1.42  ps=1.42                                           $ mirrors xm12
xm17  rstb outpb  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ mirrors xm13
xm18  rstb outpb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ mirrors xm14

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------
* SETB falls when IP > IN and sets Q. Both inputs high in reset hold Q.

* q = nand(setb, qb)
xm19  q    setb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ minimum gate, latch load only
xm20  q    qb     VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ minimum gate
xm21  q    setb   sq   VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ stacked, twice the minimum
xm22  sq   qb     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ stacked, twice the minimum

* qb = nand(rstb, q)
xm23  qb   rstb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ mirrors xm19
xm24  qb   q      VDD  VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ mirrors xm20
xm25  qb   rstb   sqb  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ mirrors xm21
xm26  sqb  q      VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ mirrors xm22

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* BS is taken from QB through an inverter. A dummy inverter on Q keeps the
* latch loads equal.

xm27  BS   qb     VDD  VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58                                           $ drives a logic input and wire, tens of fF
xm28  BS   qb     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ balanced edges with xm27
xm29  qd   q      VDD  VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58                                           $ dummy, matches xm27
xm30  qd   q      VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58                                           $ dummy, matches xm28

.ends comparator
