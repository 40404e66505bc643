* ============================================================================
* bias.spice  --  PMOS source biases, VCM and 10 uA sinks
* ============================================================================

.subckt bias VDD VSS IBIAS VCM VPS VPC IBGM IBCM

* ---- NMOS mirror ----
* Each sink is a stack of two long devices, 5 uA a unit. The source noise is set
* mostly by this mirror and the PMOS reference, hence the large gate areas.
xn_ref_t  IBIAS  IBIAS  nref_s    VSS  sky130_fd_pr__nfet_01v8 w=24     l=18   nf=2   ad=6.96    as=6.96    pd=49.16   ps=49.16  $ 10 uA in, Vov about 0.3 V
xn_ref_b  nref_s IBIAS  VSS       VSS  sky130_fd_pr__nfet_01v8 w=24     l=18   nf=2   ad=6.96    as=6.96    pd=49.16   ps=49.16  $ lower half of the stack
xn_gm_t   IBGM   IBIAS  ngm_s     VSS  sky130_fd_pr__nfet_01v8 w=24     l=18   nf=2   ad=6.96    as=6.96    pd=49.16   ps=49.16  $ 10 uA
xn_gm_b   ngm_s  IBIAS  VSS       VSS  sky130_fd_pr__nfet_01v8 w=24     l=18   nf=2   ad=6.96    as=6.96    pd=49.16   ps=49.16  $ lower half of the stack
xn_cm_t   IBCM   IBIAS  ncm_s     VSS  sky130_fd_pr__nfet_01v8 w=24     l=18   nf=2   ad=6.96    as=6.96    pd=49.16   ps=49.16  $ 10 uA
xn_cm_b   ncm_s  IBIAS  VSS       VSS  sky130_fd_pr__nfet_01v8 w=24     l=18   nf=2   ad=6.96    as=6.96    pd=49.16   ps=49.16  $ lower half of the stack
xn_ps_t   VPS    IBIAS  nps_s     VSS  sky130_fd_pr__nfet_01v8 w=72     l=18   nf=6   ad=20.88   as=20.88   pd=147.48  ps=147.48  $ 30 uA reference
xn_ps_b   nps_s  IBIAS  VSS       VSS  sky130_fd_pr__nfet_01v8 w=72     l=18   nf=6   ad=20.88   as=20.88   pd=147.48  ps=147.48  $ lower half of the stack
xn_pc_t   VPC    IBIAS  npc_s     VSS  sky130_fd_pr__nfet_01v8 w=12     l=18   nf=1   ad=3.48    as=3.48    pd=24.58   ps=24.58  $ 5 uA
xn_pc_b   npc_s  IBIAS  VSS       VSS  sky130_fd_pr__nfet_01v8 w=12     l=18   nf=1   ad=3.48    as=3.48    pd=24.58   ps=24.58  $ lower half of the stack

* ---- PMOS reference ----
* The diode closes around its own cascode, so the reference device sees
* the same drain voltage as every source it feeds.
xp_ref    pref   VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=63.56  l=4    nf=8   ad=18.43   as=18.43   pd=131.76  ps=131.76  $ 8 source units of 8/4
xp_refc   VPS    VPC    pref   VDD  sky130_fd_pr__pfet_01v8 w=63.56  l=0.5  nf=8   ad=18.43   as=18.43   pd=131.76  ps=131.76  $ cascode, same fingers as xp_ref

* ---- Cascode gate ----
xp_pc     VPC    VPC    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=2    nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ weak diode, source Vds about 0.3 V

* ---- Common-mode reference ----
* Two equal PMOS diodes, each body tied to its own source, split VDD in half.
xp_cm_t   VCM    VCM    VDD    VDD  sky130_fd_pr__pfet_01v8 w=8      l=1    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  $ equal diodes split VDD
xp_cm_b   VSS    VSS    VCM    VCM  sky130_fd_pr__pfet_01v8 w=8      l=1    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  $ matches xp_cm_t

* ---- Decoupling ----
xc_ps     VPS    VDD    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2               $ 3.6 pF, source gate noise and kick
xc_pc     VPC    VDD    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1               $ 1.8 pF on the cascode gate
xc_cm     VCM    VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1               $ 0.8 pF, holds VCM against kicks

.ends bias
