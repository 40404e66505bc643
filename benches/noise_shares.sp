Thorel noise shares of chopper and transconductor devices
* ============================================================================
* noise_shares.sp  --  noise shares of the core's devices
* ============================================================================
* .noise estimate in one chopper phase (SNS and REF held high). The device
* names are the schematic's, so this deck runs with --schematic only.

* ---- Supplies and bias ------------------------------------------------------
vdd     VDD    0      {vdd}
ibias   0      IBIAS  10u
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias

* ---- Clocks held --------------------------------------------------------------
vsns    sns0   0      {vdd}
rsns    sns0   SNS    1k
vref    ref0   0      {vdd}
rref    ref0   REF    1k

* ---- Sense nodes ----------------------------------------------------------------
vtl     TL     0      dc 0.3 ac 1
vtr     TR     0      dc 0.3

* ---- Device under test ----------------------------------------------------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC GATEN GATEN GATEP GATEP core
xcint   IP IN 0 cint

* estimated wire loads
cwtl    TL     0      20f
cwtr    TR     0      20f
cwip    IP     0      30f
cwin    IN     0      30f

* ---- Capacitance of the integrator alone ----------------------------------------
xcref   CP     CN     0      cint
iref    CN     CP     dc 0 ac 1
rcp     CP     0      1e12
rcn     CN     0      1e12

.control
option noopiter
op
echo ip_v = $&v(IP)
echo in_v = $&v(IN)
let idd_ua = -i(vdd)*1e6
echo idd_ua = $&idd_ua

* effective Gm and output resistance
ac dec 10 0.01 100k
let hmag  = mag(v(IP) - v(IN))
let zmag  = mag(v(CP) - v(CN))
meas ac gain_low  find hmag at=0.01
meas ac gain_10k  find hmag at=10e3
meas ac zcap_10k  find zmag at=10e3
let gm_us     = gain_10k / zcap_10k * 1e6
let rout_mohm = gain_low / (gain_10k / zcap_10k) / 2 / 1e6
echo gm_us = $&gm_us
echo rout_mohm = $&rout_mohm

* noise, power average over 5 to 15 kHz
noise v(IP,IN) vtl lin 101 5k 15k 1
setplot noise1

* input-referred density and device groups
let gain2     = (onoise_spectrum / inoise_spectrum)^2
let vn_avg_nv = sqrt(mean(inoise_spectrum^2)) * 1e9
echo vn_avg_nv = $&vn_avg_nv

let pair_psd = 0
let pair_psd = pair_psd + onoise.m.xcore.xgm.xm1.msky130_fd_pr__pfet_01v8^2
let pair_psd = pair_psd + onoise.m.xcore.xgm.xm2.msky130_fd_pr__pfet_01v8^2
let pair_nv = sqrt(mean(pair_psd / gain2)) * 1e9
echo pair_nv = $&pair_nv

let degeneration_psd = 0
let degeneration_psd = degeneration_psd + onoise_r.xcore.xgm.xrdp.rsky130_fd_pr__res_generic_po^2
let degeneration_psd = degeneration_psd + onoise_r.xcore.xgm.xrdn.rsky130_fd_pr__res_generic_po^2
let degeneration_nv = sqrt(mean(degeneration_psd / gain2)) * 1e9
echo degeneration_nv = $&degeneration_nv

let fold_sinks_psd = 0
let fold_sinks_psd = fold_sinks_psd + onoise.m.xcore.xgm.xs1.msky130_fd_pr__nfet_01v8^2
let fold_sinks_psd = fold_sinks_psd + onoise.m.xcore.xgm.xs2.msky130_fd_pr__nfet_01v8^2
let fold_sinks_psd = fold_sinks_psd + onoise_r.xcore.xgm.xrs1a.rsky130_fd_pr__res_generic_po^2
let fold_sinks_psd = fold_sinks_psd + onoise_r.xcore.xgm.xrs1b.rsky130_fd_pr__res_generic_po^2
let fold_sinks_psd = fold_sinks_psd + onoise_r.xcore.xgm.xrs1c.rsky130_fd_pr__res_generic_po^2
let fold_sinks_psd = fold_sinks_psd + onoise_r.xcore.xgm.xrs1d.rsky130_fd_pr__res_generic_po^2
let fold_sinks_psd = fold_sinks_psd + onoise_r.xcore.xgm.xrs2a.rsky130_fd_pr__res_generic_po^2
let fold_sinks_psd = fold_sinks_psd + onoise_r.xcore.xgm.xrs2b.rsky130_fd_pr__res_generic_po^2
let fold_sinks_psd = fold_sinks_psd + onoise_r.xcore.xgm.xrs2c.rsky130_fd_pr__res_generic_po^2
let fold_sinks_psd = fold_sinks_psd + onoise_r.xcore.xgm.xrs2d.rsky130_fd_pr__res_generic_po^2
let fold_sinks_nv = sqrt(mean(fold_sinks_psd / gain2)) * 1e9
echo fold_sinks_nv = $&fold_sinks_nv

let cascodes_psd = 0
let cascodes_psd = cascodes_psd + onoise.m.xcore.xgm.xc1.msky130_fd_pr__nfet_01v8^2
let cascodes_psd = cascodes_psd + onoise.m.xcore.xgm.xc2.msky130_fd_pr__nfet_01v8^2
let cascodes_psd = cascodes_psd + onoise.m.xcore.xgm.xc3.msky130_fd_pr__pfet_01v8^2
let cascodes_psd = cascodes_psd + onoise.m.xcore.xgm.xc4.msky130_fd_pr__pfet_01v8^2
let cascodes_nv = sqrt(mean(cascodes_psd / gain2)) * 1e9
echo cascodes_nv = $&cascodes_nv

let top_loads_psd = 0
let top_loads_psd = top_loads_psd + onoise.m.xcore.xgm.xl1.msky130_fd_pr__pfet_01v8^2
let top_loads_psd = top_loads_psd + onoise.m.xcore.xgm.xl2.msky130_fd_pr__pfet_01v8^2
let top_loads_nv = sqrt(mean(top_loads_psd / gain2)) * 1e9
echo top_loads_nv = $&top_loads_nv

let gm_bias_psd = 0
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xpb.msky130_fd_pr__pfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xpn.msky130_fd_pr__pfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xpc.msky130_fd_pr__pfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xpcr.msky130_fd_pr__pfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xtail.msky130_fd_pr__pfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xpbc.msky130_fd_pr__pfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xpnc.msky130_fd_pr__pfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xtc.msky130_fd_pr__pfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xnrc.msky130_fd_pr__nfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xnr.msky130_fd_pr__nfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xnc.msky130_fd_pr__nfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise.m.xcore.xgm.xnp.msky130_fd_pr__nfet_01v8^2
let gm_bias_psd = gm_bias_psd + onoise_r.xcore.xgm.xrrep.rsky130_fd_pr__res_generic_po^2
let gm_bias_psd = gm_bias_psd + onoise_r.xcore.xgm.xrcn.rsky130_fd_pr__res_generic_po^2
let gm_bias_psd = gm_bias_psd + onoise_r.xcore.xgm.xrcp.rsky130_fd_pr__res_generic_po^2
let gm_bias_psd = gm_bias_psd + onoise_r.xcore.xgm.xrnp.rsky130_fd_pr__res_generic_po^2
let gm_bias_nv = sqrt(mean(gm_bias_psd / gain2)) * 1e9
echo gm_bias_nv = $&gm_bias_nv

let boosters_psd = 0
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostn.xtail.msky130_fd_pr__pfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostn.xsense.msky130_fd_pr__pfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostn.xref.msky130_fd_pr__pfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostn.xmirin.msky130_fd_pr__nfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostn.xmirout.msky130_fd_pr__nfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostp.xtail.msky130_fd_pr__pfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostp.xsense.msky130_fd_pr__pfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostp.xref.msky130_fd_pr__pfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostp.xmirin.msky130_fd_pr__nfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xboostp.xmirout.msky130_fd_pr__nfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xbsink.msky130_fd_pr__nfet_01v8^2
let boosters_psd = boosters_psd + onoise.m.xcore.xgm.xbdiode.msky130_fd_pr__pfet_01v8^2
let boosters_psd = boosters_psd + onoise_r.xcore.xgm.xbres.rsky130_fd_pr__res_generic_po^2
let boosters_nv = sqrt(mean(boosters_psd / gain2)) * 1e9
echo boosters_nv = $&boosters_nv

let chopper_psd = 0
let chopper_psd = chopper_psd + onoise.m.xcore.xchopper.xna1.msky130_fd_pr__nfet_01v8^2
let chopper_psd = chopper_psd + onoise.m.xcore.xchopper.xna2.msky130_fd_pr__nfet_01v8^2
let chopper_psd = chopper_psd + onoise.m.xcore.xchopper.xnb1.msky130_fd_pr__nfet_01v8^2
let chopper_psd = chopper_psd + onoise.m.xcore.xchopper.xnb2.msky130_fd_pr__nfet_01v8^2
let chopper_psd = chopper_psd + onoise.m.xcore.xchopper.xda1.msky130_fd_pr__nfet_01v8^2
let chopper_psd = chopper_psd + onoise.m.xcore.xchopper.xda2.msky130_fd_pr__nfet_01v8^2
let chopper_psd = chopper_psd + onoise.m.xcore.xchopper.xdb1.msky130_fd_pr__nfet_01v8^2
let chopper_psd = chopper_psd + onoise.m.xcore.xchopper.xdb2.msky130_fd_pr__nfet_01v8^2
let chopper_nv = sqrt(mean(chopper_psd / gain2)) * 1e9
echo chopper_nv = $&chopper_nv

let cmfb_psd = 0
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xma1.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xma2.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xmb1.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xmb2.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xta1.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xta2.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xtb1.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xtb2.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xnd.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xpo.msky130_fd_pr__pfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xpbc.msky130_fd_pr__pfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xpmc.msky130_fd_pr__pfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xnr.msky130_fd_pr__nfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xpoc.msky130_fd_pr__pfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xpb.msky130_fd_pr__pfet_01v8^2
let cmfb_psd = cmfb_psd + onoise.m.xcore.xcmfb.xpm.msky130_fd_pr__pfet_01v8^2
let cmfb_psd = cmfb_psd + onoise_r.xcore.xcmfb.xrda.rsky130_fd_pr__res_generic_po^2
let cmfb_psd = cmfb_psd + onoise_r.xcore.xcmfb.xrdb.rsky130_fd_pr__res_generic_po^2
let cmfb_nv = sqrt(mean(cmfb_psd / gain2)) * 1e9
echo cmfb_nv = $&cmfb_nv
.endc
.end
