* ============================================================================
* isrc_drive.spice  --  2.5 mA cascoded drive source with trim DAC
* ============================================================================

.subckt isrc_drive VDD VSS VPS VPC OUT DUMP DRV T0 T1 T2 T3 T4 T5 T6 T7

* ---- Fixed part, 117 units ----
xp_fix    sfix   VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4680   l=4    nf=585 ad=1357.2  as=1357.2  pd=9699.3  ps=9699.3  $ 18.8 uA per 40/4 unit
xp_fixc   drn    VPC    sfix   VDD  sky130_fd_pr__pfet_01v8 w=4680   l=0.5  nf=585 ad=1357.2  as=1357.2  pd=9699.3  ps=9699.3  $ cascode, 0.5 um for headroom

* ---- Trim DAC ----
* T3 is one unit (8 LSB). T2..T0 stack 2, 4 and 8 units in series.
xp_b7     s7     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=640    l=4    nf=80  ad=185.6   as=185.6   pd=1326.4  ps=1326.4  $ 16 units
xp_b7c    drn    g7     s7     VDD  sky130_fd_pr__pfet_01v8 w=640    l=0.5  nf=80  ad=185.6   as=185.6   pd=1326.4  ps=1326.4  $ cascode, 0.5 um for headroom
xp_b6     s6     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=320    l=4    nf=40  ad=92.8    as=92.8    pd=663.2   ps=663.2  $ 8 units
xp_b6c    drn    g6     s6     VDD  sky130_fd_pr__pfet_01v8 w=320    l=0.5  nf=40  ad=92.8    as=92.8    pd=663.2   ps=663.2  $ cascode, 0.5 um for headroom
xp_b5     s5     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=160    l=4    nf=20  ad=46.4    as=46.4    pd=331.6   ps=331.6  $ 4 units
xp_b5c    drn    g5     s5     VDD  sky130_fd_pr__pfet_01v8 w=160    l=0.5  nf=20  ad=46.4    as=46.4    pd=331.6   ps=331.6  $ cascode, 0.5 um for headroom
xp_b4     s4     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=80     l=4    nf=10  ad=23.2    as=23.2    pd=165.8   ps=165.8  $ 2 units
xp_b4c    drn    g4     s4     VDD  sky130_fd_pr__pfet_01v8 w=80     l=0.5  nf=10  ad=23.2    as=23.2    pd=165.8   ps=165.8  $ cascode, 0.5 um for headroom
xp_b3     s3     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=40     l=4    nf=5   ad=11.6    as=11.6    pd=82.9    ps=82.9  $ 1 unit
xp_b3c    drn    g3     s3     VDD  sky130_fd_pr__pfet_01v8 w=40     l=0.5  nf=5   ad=11.6    as=11.6    pd=82.9    ps=82.9  $ cascode, 0.5 um for headroom
xp_b2_0   s2_1   VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=41.76  l=4    nf=5   ad=12.11   as=12.11   pd=86.42   ps=86.42  $ 1/2 unit, widened 1.044 for body effect
xp_b2_1   s2     VPS    s2_1   VDD  sky130_fd_pr__pfet_01v8 w=41.76  l=4    nf=5   ad=12.11   as=12.11   pd=86.42   ps=86.42  $ series unit of the same ratio
xp_b2c    drn    g2     s2     VDD  sky130_fd_pr__pfet_01v8 w=40     l=0.5  nf=5   ad=11.6    as=11.6    pd=82.9    ps=82.9  $ cascode, 0.5 um for headroom
xp_b1_0   s1_1   VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=42.72  l=4    nf=5   ad=12.389  as=12.389  pd=88.34   ps=88.34  $ 1/4 unit, widened 1.068 for body effect
xp_b1_1   s1_2   VPS    s1_1   VDD  sky130_fd_pr__pfet_01v8 w=42.72  l=4    nf=5   ad=12.389  as=12.389  pd=88.34   ps=88.34  $ series unit of the same ratio
xp_b1_2   s1_3   VPS    s1_2   VDD  sky130_fd_pr__pfet_01v8 w=42.72  l=4    nf=5   ad=12.389  as=12.389  pd=88.34   ps=88.34  $ series unit of the same ratio
xp_b1_3   s1     VPS    s1_3   VDD  sky130_fd_pr__pfet_01v8 w=42.72  l=4    nf=5   ad=12.389  as=12.389  pd=88.34   ps=88.34  $ series unit of the same ratio
xp_b1c    drn    g1     s1     VDD  sky130_fd_pr__pfet_01v8 w=40     l=0.5  nf=5   ad=11.6    as=11.6    pd=82.9    ps=82.9  $ cascode, 0.5 um for headroom
xp_b0_0   s0_1   VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=43     l=4    nf=5   ad=12.47   as=12.47   pd=88.9    ps=88.9  $ 1/8 unit, widened 1.075 for body effect
xp_b0_1   s0_2   VPS    s0_1   VDD  sky130_fd_pr__pfet_01v8 w=43     l=4    nf=5   ad=12.47   as=12.47   pd=88.9    ps=88.9  $ series unit of the same ratio
xp_b0_2   s0_3   VPS    s0_2   VDD  sky130_fd_pr__pfet_01v8 w=43     l=4    nf=5   ad=12.47   as=12.47   pd=88.9    ps=88.9  $ series unit of the same ratio
xp_b0_3   s0_4   VPS    s0_3   VDD  sky130_fd_pr__pfet_01v8 w=43     l=4    nf=5   ad=12.47   as=12.47   pd=88.9    ps=88.9  $ series unit of the same ratio
xp_b0_4   s0_5   VPS    s0_4   VDD  sky130_fd_pr__pfet_01v8 w=43     l=4    nf=5   ad=12.47   as=12.47   pd=88.9    ps=88.9  $ series unit of the same ratio
xp_b0_5   s0_6   VPS    s0_5   VDD  sky130_fd_pr__pfet_01v8 w=43     l=4    nf=5   ad=12.47   as=12.47   pd=88.9    ps=88.9  $ series unit of the same ratio
xp_b0_6   s0_7   VPS    s0_6   VDD  sky130_fd_pr__pfet_01v8 w=43     l=4    nf=5   ad=12.47   as=12.47   pd=88.9    ps=88.9  $ series unit of the same ratio
xp_b0_7   s0     VPS    s0_7   VDD  sky130_fd_pr__pfet_01v8 w=43     l=4    nf=5   ad=12.47   as=12.47   pd=88.9    ps=88.9  $ series unit of the same ratio
xp_b0c    drn    g0     s0     VDD  sky130_fd_pr__pfet_01v8 w=40     l=0.5  nf=5   ad=11.6    as=11.6    pd=82.9    ps=82.9  $ cascode, 0.5 um for headroom

* ---- Cascode gate select ----
* A cleared bit pulls its cascode gate to VDD, so the unit carries nothing.
xn_g0     g0     T0     VPC    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xp_g0     g0     T0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xn_g1     g1     T1     VPC    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xp_g1     g1     T1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xn_g2     g2     T2     VPC    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xp_g2     g2     T2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xn_g3     g3     T3     VPC    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xp_g3     g3     T3     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xn_g4     g4     T4     VPC    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xp_g4     g4     T4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xn_g5     g5     T5     VPC    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xp_g5     g5     T5     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xn_g6     g6     T6     VPC    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xp_g6     g6     T6     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xn_g7     g7     T7     VPC    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code
xp_g7     g7     T7     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15 nf=1   ad=0.122   as=0.122   pd=1.42    ps=1.42  $ minimum, static code

* ---- Steering switches ----
xn_sa     drn    ga     OUT    VSS  sky130_fd_pr__nfet_01v8 w=50     l=0.15 nf=10  ad=14.5    as=14.5    pd=105.8   ps=105.8  $ Ron x I about 50 mV at 0.6 V out
xn_sb     drn    gb     DUMP   VSS  sky130_fd_pr__nfet_01v8 w=50     l=0.15 nf=10  ad=14.5    as=14.5    pd=105.8   ps=105.8  $ matches xn_sa

* ---- Switch drivers ----
* Cross-coupled NANDs: a gate falls only after the other gate has risen,
* so both switches overlap and the cascode never loses its current.
xn_in1    ctl_n  DRV    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58  $ minimum
xp_in1    ctl_n  DRV    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ twice the NMOS for equal edges
xn_in2    ctl_p  ctl_n  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58  $ minimum
xp_in2    ctl_p  ctl_n  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ twice the NMOS for equal edges
xn_naa    ga_n   ctl_n  na_x   VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ NAND, overlap of the switches
xn_nab    na_x   gb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ NAND, overlap of the switches
xp_naa    ga_n   ctl_n  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ NAND, overlap of the switches
xp_nab    ga_n   gb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ NAND, overlap of the switches
xn_nba    gb_n   ctl_p  nb_x   VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ NAND, overlap of the switches
xn_nbb    nb_x   ga     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ NAND, overlap of the switches
xp_nba    gb_n   ctl_p  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ NAND, overlap of the switches
xp_nbb    gb_n   ga     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ NAND, overlap of the switches
xn_ba1    ga_m   ga_n   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58  $ minimum
xp_ba1    ga_m   ga_n   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ twice the NMOS
xn_ba2    ga     ga_m   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5    l=0.15 nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58  $ drives the switch gate
xp_ba2    ga     ga_m   VDD    VDD  sky130_fd_pr__pfet_01v8 w=5      l=0.15 nf=1   ad=1.45    as=1.45    pd=10.58   ps=10.58  $ twice the NMOS
xn_bb1    gb_m   gb_n   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58  $ minimum
xp_bb1    gb_m   gb_n   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ twice the NMOS
xn_bb2    gb     gb_m   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.5    l=0.15 nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58  $ drives the switch gate
xp_bb2    gb     gb_m   VDD    VDD  sky130_fd_pr__pfet_01v8 w=5      l=0.15 nf=1   ad=1.45    as=1.45    pd=10.58   ps=10.58  $ twice the NMOS

.ends isrc_drive
