Thorel drive source trim DAC major carry
* ============================================================================
* isrc_drive_trim.sp  --  drive DAC step at the major carry
* ============================================================================

* ---- Supplies ----
vdd       vdd    0      pwl(0 0 2u {vdd})
ibias     vdd    ibias  pwl(0 0 2u 10u)

* ---- Cells ----
.include blocks/bias.spice
xbias     vdd 0 ibias vcm vps vpc ibgm ibcm bias
xdut      vdd 0 vps vpc out dump drv t0 t1 t2 t3 t4 t5 t6 t7 isrc_drive

* ---- Loads ----
* The bias sinks end in the consumers' PMOS diodes. OUT sits at the 0.6 V
* compliance point and DUMP at VSS, as in the product.
xgm_load  ibgm ibgm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ transconductor diode
xcm_load  ibcm ibcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ CMFB diode
v_out     out    0      pwl(0 0 2u 0.6)
v_dump    dump   0      0

* ---- Digital inputs ----
* Trim bits and DRV follow the supply through 1 kohm. The E gains hold the
* code and are altered below.
e_t0      t0s    0  vdd 0  0
e_t1      t1s    0  vdd 0  0
e_t2      t2s    0  vdd 0  0
e_t3      t3s    0  vdd 0  0
e_t4      t4s    0  vdd 0  0
e_t5      t5s    0  vdd 0  0
e_t6      t6s    0  vdd 0  0
e_t7      t7s    0  vdd 0  0
r_t0      t0s    t0  1k
r_t1      t1s    t1  1k
r_t2      t2s    t2  1k
r_t3      t3s    t3  1k
r_t4      t4s    t4  1k
r_t5      t5s    t5  1k
r_t6      t6s    t6  1k
r_t7      t7s    t7  1k
r_drv     vdd    drv 1k

* reltol is tightened to 1e-4 because one LSB is 1e-3 of the current, and at
* the default the step moves by up to 0.05 LSB.
.option reltol=1e-4 abstol=1e-14

.control
set num_threads=1
save i(v_out)

* ---- Codes ----
* Each code starts from its own supply ramp. VPS carries about 150 pF of
* gate and comes within 0.01 LSB only after some 14 us, so each run lasts
* 16 us. The currents are kept in the const plot, because each tran opens a
* new one.
let current = vector(4)
let drift = vector(4)
let n = 0
foreach code 128 127 255 0
  let k = 0
  while k < 8
    let bit = floor($code / 2^k) - 2 * floor($code / 2^(k + 1))
    alter e_t$&k gain=$&bit
    let k = k + 1
  end
  tran 200n 16u
  let early = 0
  let late = 0
  meas tran early avg i(v_out) from=14u to=15u
  meas tran late avg i(v_out) from=15u to=16u
  set run = $curplot
  setplot const
  let current[n] = {$run}.late
  let drift[n] = abs({$run}.late - {$run}.early)
  let n = n + 1
end

* ---- Figures ----
* A failed measure leaves zero, so every current must carry the source.
let failures = 0
let n = 0
while n < 4
  if current[n] < 2e-3
    let failures = failures + 1
  end
  let n = n + 1
end
let lsb = (current[2] - current[3]) / 255
let step_lsb = (current[0] - current[1]) / lsb
let settle_lsb = vecmax(drift) / lsb
let i128_ua = current[0] * 1e6
let i127_ua = current[1] * 1e6
let i255_ua = current[2] * 1e6
let i0_ua = current[3] * 1e6
let lsb_na = lsb * 1e9
let range_lo_pct = (current[3] / current[0] - 1) * 100
let range_hi_pct = (current[2] / current[0] - 1) * 100
echo "failures = $&failures"
echo "i128_ua = $&i128_ua"
echo "i127_ua = $&i127_ua"
echo "i255_ua = $&i255_ua"
echo "i0_ua = $&i0_ua"
echo "lsb_na = $&lsb_na"
echo "range_lo_pct = $&range_lo_pct"
echo "range_hi_pct = $&range_hi_pct"
echo "settle_lsb = $&settle_lsb"
echo "step_lsb = $&step_lsb"
.endc

.end
