Thorel current sources and trim DACs
* ============================================================================
* sources.sp  --  current, trim range, settling and noise of the sources
* ============================================================================

* ---- Supplies ----
vdd_ref   vddr   0  pwl(0 0 2u {vdd})
vdd_bias  vddb   0  pwl(0 0 2u {vdd})
vdd_drv   vddd   0  pwl(0 0 2u {vdd})
vdd_sns   vdds   0  pwl(0 0 2u {vdd})
ibias     vddr   ibias  pwl(0 0 2u 10u)

* ---- Cells ----
xbias     vddb 0 ibias vcm vps vpc ibgm ibcm bias
xdrv      vddd 0 vps vpc out dump drv t0 t1 t2 t3 t4 t5 t6 t7 isrc_drive
xsns      vdds 0 vps vpc a b sel t0 t1 t2 t3 t4 t5 t6 t7 isrc_sense

* ---- Loads ----
* Bias sinks end in the consumers' PMOS diodes, the sources in 110 ohm.
xgm_load  ibgm ibgm vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_load  ibcm ibcm vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_out    out  out_l  0
r_out     out_l 0  110
c_out     out_l 0  1p
vm_a      a    a_l    0
r_a       a_l  0   110
c_a       a_l  0   1p
vm_b      b    b_l    0
r_b       b_l  0   110
c_b       b_l  0   1p
vm_dump   dump 0   0
h_noise   nout 0   vm_a 1

* ---- Wire loads ----
c_vps     vps  0   50f
c_vpc     vpc  0   50f
c_vcm     vcm  0   20f

* ---- Digital inputs ----
* Trim bits follow the supply ramp. The E gains are the code and are altered below.
e_t0      t0s  0  vddr 0  0
e_t1      t1s  0  vddr 0  0
e_t2      t2s  0  vddr 0  0
e_t3      t3s  0  vddr 0  0
e_t4      t4s  0  vddr 0  0
e_t5      t5s  0  vddr 0  0
e_t6      t6s  0  vddr 0  0
e_t7      t7s  0  vddr 0  1
r_t0      t0s  t0  1k
r_t1      t1s  t1  1k
r_t2      t2s  t2  1k
r_t3      t3s  t3  1k
r_t4      t4s  t4  1k
r_t5      t5s  t5  1k
r_t6      t6s  t6  1k
r_t7      t7s  t7  1k
v_drv     drvs 0  pwl(0 0 2u {vdd} 20u {vdd} 20.002u 0 23.5u 0 23.502u {vdd})
v_sel     sels 0  pwl(0 0 2u {vdd} 20u {vdd} 20.002u 0 23.5u 0 23.502u {vdd})
r_drv     drvs drv 1k
r_sel     sels sel 1k

* ---- Operating point hints ----
* Only the .noise run needs them: its operating point does not always converge
* from zero at ss_cold.
.nodeset v(ibias)=0.9 v(vps)=0.5 v(vpc)=0.3 v(vcm)=0.9

.control
set num_threads=1
save i(vm_out) i(vm_a) i(vm_b) i(vdd_bias) i(vdd_drv) i(vdd_sns) v(vps) v(vpc) v(vcm) v(ibgm) v(ibcm)
+ v(out_l) v(a_l) v(vddr) v(xsns.sfix) v(xsns.drn) v(xdrv.sfix) v(xdrv.drn)

* ---- Code 128, steering steps ----
tran 2n 27u 0 2n
meas tran i_d128 avg i(vm_out)   from=16u to=19.5u
meas tran i_s128 avg i(vm_a)     from=16u to=19.5u
meas tran i_b    avg i(vdd_bias) from=16u to=19.5u
meas tran i_dd   avg i(vdd_drv)  from=16u to=19.5u
meas tran i_ds   avg i(vdd_sns)  from=16u to=19.5u
meas tran i_sfin avg i(vm_a)     from=26u to=27u
meas tran i_dfin avg i(vm_out)   from=26u to=27u
meas tran v_ps   find v(vps) at=19u
meas tran v_pc   find v(vpc) at=19u
meas tran v_cm   find v(vcm) at=19u
meas tran v_sup  find v(vddr) at=19u
meas tran v_sfix find v(xsns.sfix) at=19u
meas tran v_sdrn find v(xsns.drn) at=19u
let err_s = abs(i(vm_a)/i_sfin - 1)
let err_d = abs(i(vm_out)/i_dfin - 1)
meas tran t_s when err_s=1e-3 cross=last from=23.5u to=27u
meas tran t_d when err_d=1e-3 cross=last from=23.5u to=27u
let settle_ns    = (t_s - 23.501u)*1e9
let drv_settle_ns = (t_d - 23.501u)*1e9
let drive_ma = i_d128*1e3
let sense_ma = i_s128*1e3
let idd_ma   = -(i_b + i_dd + i_ds)*1e3
let ibias_ua = -i_b*1e6
echo "drive_ma = $&drive_ma"
echo "sense_ma = $&sense_ma"
echo "settle_ns = $&settle_ns"
echo "drive_settle_ns = $&drv_settle_ns"
echo "idd_ma = $&idd_ma"
echo "bias_ua = $&ibias_ua"
echo "vps_v = $&v_ps"
echo "vpc_v = $&v_pc"
echo "vcm_v = $&v_cm"
let main_vsd = v_sup - v_sfix
echo "sense_main_vsd = $&main_vsd"
echo "sense_drn_v = $&v_sdrn"
set vsup = $&v_sup

* ---- Code 127 ----
alter e_t7 gain=0
alter e_t6 gain=1
alter e_t5 gain=1
alter e_t4 gain=1
alter e_t3 gain=1
alter e_t2 gain=1
alter e_t1 gain=1
alter e_t0 gain=1
tran 2n 20u 0 10n
meas tran i_d127 avg i(vm_out) from=17u to=20u
meas tran i_s127 avg i(vm_a)   from=17u to=20u
let drive_lsb_pct = (tran1.i_d128 - i_d127)/tran1.i_d128*100
let sense_lsb_pct = (tran1.i_s128 - i_s127)/tran1.i_s128*100
echo "drive_lsb_pct = $&drive_lsb_pct"
echo "sense_lsb_pct = $&sense_lsb_pct"

* ---- Code 255 ----
alter e_t7 gain=1
tran 2n 20u 0 10n
meas tran i_d255 avg i(vm_out)   from=17u to=20u
meas tran i_s255 avg i(vm_a)     from=17u to=20u
meas tran i_dd255 avg i(vdd_drv) from=17u to=20u
meas tran i_ds255 avg i(vdd_sns) from=17u to=20u
let drive_hi_pct = (i_d255/tran1.i_d128 - 1)*100
let sense_hi_pct = (i_s255/tran1.i_s128 - 1)*100
let idd255_ma = -(i_dd255 + i_ds255)*1e3
echo "drive_hi_pct = $&drive_hi_pct"
echo "sense_hi_pct = $&sense_hi_pct"
echo "idd_src255_ma = $&idd255_ma"

* ---- Code 0 ----
alter e_t7 gain=0
alter e_t6 gain=0
alter e_t5 gain=0
alter e_t4 gain=0
alter e_t3 gain=0
alter e_t2 gain=0
alter e_t1 gain=0
alter e_t0 gain=0
tran 2n 20u 0 10n
meas tran i_d0 avg i(vm_out) from=17u to=20u
meas tran i_s0 avg i(vm_a)   from=17u to=20u
let drive_lo_pct = (i_d0/tran1.i_d128 - 1)*100
let sense_lo_pct = (i_s0/tran1.i_s128 - 1)*100
echo "drive_lo_pct = $&drive_lo_pct"
echo "sense_lo_pct = $&sense_lo_pct"

* ---- Compliance, 0.6 V at the outputs, code 255 ----
* The loads take the outputs to 0.6 V at the largest current, above the
* 0.49 V that a sense node reaches.
alter e_t6 gain=1
alter e_t5 gain=1
alter e_t4 gain=1
alter e_t3 gain=1
alter e_t2 gain=1
alter e_t1 gain=1
alter e_t0 gain=1
alter e_t7 gain=1
alter r_out 214
alter r_a 1071
tran 2n 20u 0 10n
meas tran i_d06 avg i(vm_out) from=17u to=20u
meas tran i_s06 avg i(vm_a)   from=17u to=20u
meas tran v_out06 avg v(out_l) from=17u to=20u
meas tran v_a06   avg v(a_l)   from=17u to=20u
let drive_comp_pct = (i_d06/tran3.i_d255 - 1)*100
let sense_comp_pct = (i_s06/tran3.i_s255 - 1)*100
echo "drive_comp_pct = $&drive_comp_pct"
echo "sense_comp_pct = $&sense_comp_pct"
echo "out_comp_v = $&v_out06"
echo "a_comp_v = $&v_a06"

* ---- Noise of the sense current at f_drive ----
alter r_out 110
alter r_a 110
alter vdd_ref  dc=$vsup
alter vdd_bias dc=$vsup
alter vdd_drv  dc=$vsup
alter vdd_sns  dc=$vsup
alter ibias    dc=10u
alter v_drv    dc=$vsup
alter v_sel    dc=$vsup
alter vdd_sns  ac=1
delete all
noise v(nout) vdd_sns lin 3 9.4k 9.6k
setplot previous
let sense_noise_pa = onoise_spectrum[1]*1e12
echo "sense_noise_pa = $&sense_noise_pa"
.endc

.end
