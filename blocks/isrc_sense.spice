* ============================================================================
* isrc_sense.spice  --  0.5 mA cascoded sense source with trim DAC
* ============================================================================

.subckt isrc_sense VDD VSS VPS VPC A B SEL T0 T1 T2 T3 T4 T5 T6 T7

* ---- Fixed part, 117 units ----
xp_fix    sfix   VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=936    l=4    nf=117 ad=271.44  as=271.44  pd=1939.86 ps=1939.86  $ 3.76 uA per 8/4 unit, large area for flicker
xp_fixc   drn    VPC    sfix   VDD  sky130_fd_pr__pfet_01v8 w=936    l=0.5  nf=117 ad=271.44  as=271.44  pd=1939.86 ps=1939.86  $ cascode, 0.5 um for headroom

* ---- Trim DAC ----
* T3 is one unit (8 LSB). T2..T0 stack 2, 4 and 8 units in series.
xp_b7     s7     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=128    l=4    nf=16  ad=37.12   as=37.12   pd=265.28  ps=265.28  $ 16 units
xp_b7c    drn    g7     s7     VDD  sky130_fd_pr__pfet_01v8 w=128    l=0.5  nf=16  ad=37.12   as=37.12   pd=265.28  ps=265.28  $ cascode, 0.5 um for headroom
xp_b6     s6     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=64     l=4    nf=8   ad=18.56   as=18.56   pd=132.64  ps=132.64  $ 8 units
xp_b6c    drn    g6     s6     VDD  sky130_fd_pr__pfet_01v8 w=64     l=0.5  nf=8   ad=18.56   as=18.56   pd=132.64  ps=132.64  $ cascode, 0.5 um for headroom
xp_b5     s5     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=32     l=4    nf=4   ad=9.28    as=9.28    pd=66.32   ps=66.32  $ 4 units
xp_b5c    drn    g5     s5     VDD  sky130_fd_pr__pfet_01v8 w=32     l=0.5  nf=4   ad=9.28    as=9.28    pd=66.32   ps=66.32  $ cascode, 0.5 um for headroom
xp_b4     s4     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=16     l=4    nf=2   ad=4.64    as=4.64    pd=33.16   ps=33.16  $ 2 units
xp_b4c    drn    g4     s4     VDD  sky130_fd_pr__pfet_01v8 w=16     l=0.5  nf=2   ad=4.64    as=4.64    pd=33.16   ps=33.16  $ cascode, 0.5 um for headroom
xp_b3     s3     VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=8      l=4    nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  $ 1 unit
xp_b3c    drn    g3     s3     VDD  sky130_fd_pr__pfet_01v8 w=8      l=0.5  nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  $ cascode, 0.5 um for headroom
xp_b2_0   s2_1   VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=8.352  l=4    nf=1   ad=2.422   as=2.422   pd=17.284  ps=17.284  $ 1/2 unit, widened 1.044 for body effect
xp_b2_1   s2     VPS    s2_1   VDD  sky130_fd_pr__pfet_01v8 w=8.352  l=4    nf=1   ad=2.422   as=2.422   pd=17.284  ps=17.284  $ series unit of the same ratio
xp_b2c    drn    g2     s2     VDD  sky130_fd_pr__pfet_01v8 w=8      l=0.5  nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  $ cascode, 0.5 um for headroom
xp_b1_0   s1_1   VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=8.544  l=4    nf=1   ad=2.478   as=2.478   pd=17.668  ps=17.668  $ 1/4 unit, widened 1.068 for body effect
xp_b1_1   s1_2   VPS    s1_1   VDD  sky130_fd_pr__pfet_01v8 w=8.544  l=4    nf=1   ad=2.478   as=2.478   pd=17.668  ps=17.668  $ series unit of the same ratio
xp_b1_2   s1_3   VPS    s1_2   VDD  sky130_fd_pr__pfet_01v8 w=8.544  l=4    nf=1   ad=2.478   as=2.478   pd=17.668  ps=17.668  $ series unit of the same ratio
xp_b1_3   s1     VPS    s1_3   VDD  sky130_fd_pr__pfet_01v8 w=8.544  l=4    nf=1   ad=2.478   as=2.478   pd=17.668  ps=17.668  $ series unit of the same ratio
xp_b1c    drn    g1     s1     VDD  sky130_fd_pr__pfet_01v8 w=8      l=0.5  nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  $ cascode, 0.5 um for headroom
xp_b0_0   s0_1   VPS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=8.6    l=4    nf=1   ad=2.494   as=2.494   pd=17.78   ps=17.78  $ 1/8 unit, widened 1.075 for body effect
xp_b0_1   s0_2   VPS    s0_1   VDD  sky130_fd_pr__pfet_01v8 w=8.6    l=4    nf=1   ad=2.494   as=2.494   pd=17.78   ps=17.78  $ series unit of the same ratio
xp_b0_2   s0_3   VPS    s0_2   VDD  sky130_fd_pr__pfet_01v8 w=8.6    l=4    nf=1   ad=2.494   as=2.494   pd=17.78   ps=17.78  $ series unit of the same ratio
xp_b0_3   s0_4   VPS    s0_3   VDD  sky130_fd_pr__pfet_01v8 w=8.6    l=4    nf=1   ad=2.494   as=2.494   pd=17.78   ps=17.78  $ series unit of the same ratio
xp_b0_4   s0_5   VPS    s0_4   VDD  sky130_fd_pr__pfet_01v8 w=8.6    l=4    nf=1   ad=2.494   as=2.494   pd=17.78   ps=17.78  $ series unit of the same ratio
xp_b0_5   s0_6   VPS    s0_5   VDD  sky130_fd_pr__pfet_01v8 w=8.6    l=4    nf=1   ad=2.494   as=2.494   pd=17.78   ps=17.78  $ series unit of the same ratio
xp_b0_6   s0_7   VPS    s0_6   VDD  sky130_fd_pr__pfet_01v8 w=8.6    l=4    nf=1   ad=2.494   as=2.494   pd=17.78   ps=17.78  $ series unit of the same ratio
xp_b0_7   s0     VPS    s0_7   VDD  sky130_fd_pr__pfet_01v8 w=8.6    l=4    nf=1   ad=2.494   as=2.494   pd=17.78   ps=17.78  $ series unit of the same ratio
xp_b0c    drn    g0     s0     VDD  sky130_fd_pr__pfet_01v8 w=8      l=0.5  nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  $ cascode, 0.5 um for headroom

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
xn_sa     drn    ga     A      VSS  sky130_fd_pr__nfet_01v8 w=10     l=0.15 nf=2   ad=2.9     as=2.9     pd=21.16   ps=21.16  $ Ron x I about 50 mV at 0.6 V out
xn_sb     drn    gb     B      VSS  sky130_fd_pr__nfet_01v8 w=10     l=0.15 nf=2   ad=2.9     as=2.9     pd=21.16   ps=21.16  $ matches xn_sa

* ---- Switch drivers ----
* Cross-coupled NANDs: a gate falls only after the other gate has risen,
* so both switches overlap and the cascode never loses its current.
xn_in1    ctl_n  SEL    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58  $ minimum
xp_in1    ctl_n  SEL    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ twice the NMOS for equal edges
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
xn_ba2    ga     ga_m   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58  $ drives the switch gate
xp_ba2    ga     ga_m   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ twice the NMOS
xn_bb1    gb_m   gb_n   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58  $ minimum
xp_bb1    gb_m   gb_n   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ twice the NMOS
xn_bb2    gb     gb_m   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58  $ drives the switch gate
xp_bb2    gb     gb_m   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58  $ twice the NMOS

.ends isrc_sense
