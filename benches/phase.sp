Thorel phase_select in d_cosim
* ============================================================================
* phase.sp  --  phase_select in d_cosim over six drive periods
* ============================================================================

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
* The cosim instance lists each vector from its top bit down.
.model select   d_cosim     simulation="ivlng" sim_args=["$ROOT/build/phase_select.vvp"]
.model to_logic adc_bridge  (in_low={vdd/2} in_high={vdd/2})
.model to_level dac_bridge  (out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* ----------------------------------------------------------------------------
* Clocks of one drive period
* ----------------------------------------------------------------------------
* One count is 100 ns and a drive period is 1050 counts (105 us).
vdd     vdd     0  pwl(0 0 2u {vdd})
vrst    rstsrc  0  pwl(0 0 5u 0 5.002u {vdd})
vsns    snssrc  0  pulse(0 {vdd} 0     2n 2n 3.498u  7u)
vref0   ref0src 0  pulse(0 {vdd} 37.1u 2n 2n 52.498u 105u)
vref1   ref1src 0  pulse(0 {vdd} 41.4u 2n 2n 52.498u 105u)
vclk    clksrc  0  pulse(0 {vdd} 13u   2n 2n 0.998u  105u)

* Bit pattern 1 0 0 1 1 0, one bit per period. Each bit arrives at count 131,
* inside the CMPCLK pulse, as the comparator would deliver it.
vbs     bssrc   0  pwl(0 0 13.1u 0 13.102u {vdd} 118.1u {vdd} 118.102u 0
+ 328.1u 0 328.102u {vdd} 538.1u {vdd} 538.102u 0)

rrst    rstsrc  rst_n  1k
rsns    snssrc  snsin  1k
rref0   ref0src ref0   1k
rref1   ref1src ref1   1k
rclk    clksrc  clk    1k
rbs     bssrc   bs     1k
crst    rst_n   0  10f
csns    snsin   0  10f
cref0   ref0    0  10f
cref1   ref1    0  10f
cclk    clk     0  10f
cbs     bs      0  10f

* ----------------------------------------------------------------------------
* Logic under test
* ----------------------------------------------------------------------------
abridge [clk bs ref0 ref1 snsin rst_n] [dclk dbs dref0 dref1 dsnsin drst_n] to_logic
adut    [dclk dbs dref0 dref1 dsnsin drst_n] [dref dsns] select
aout    [dref dsns] [refdrv snsdrv] to_level

rref    refdrv  ref    1k
rsnso   snsdrv  sns    1k
cref    ref     0      15f
csnso   sns     0      15f

.tran 10n 640u
.save v(vdd) v(ref) v(sns)

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* A reference model runs alongside. Before selection p (count 140 of period p)
* the state of selection p-1 holds. Samples per period:
*   count  17, 52     SNS in the last sense cycle of the old state
*   count 157, 192    SNS in the first sense cycle of the new state
*   count 500, 1040   SNS high and low half later in the period
*   count 100         REF with both references low
*   count 390         REF0 high, REF1 low
*   count 420         both references high
*   count 910         REF0 low, REF1 high
.control
run
meas tran vh find v(vdd) at=10u
let half = 0.5 * vh
compose bits values 1 0 0 1 1 0
let sel = 0
let flip0 = 0
let flip1 = 0
let failures = 0
let checks = 0

let p = 0
while p < 6
  let t0 = 105e-6 * p

  let flipsel = flip0
  if sel = 1
    let flipsel = flip1
  end
  let ta = t0 + 1.7e-6
  let tb = t0 + 5.2e-6
  meas tran sa find v(sns) at=$&ta
  meas tran sb find v(sns) at=$&tb
  if (sa > half) ne (1 - flipsel)
    let failures = failures + 1
  end
  if (sb > half) ne flipsel
    let failures = failures + 1
  end
  let checks = checks + 2

  if bits[p] = 1
    let flip1 = 1 - flip1
  else
    let flip0 = 1 - flip0
  end
  let sel = bits[p]
  let flipsel = flip0
  if sel = 1
    let flipsel = flip1
  end

  let tc = t0 + 15.7e-6
  let td = t0 + 19.2e-6
  let te = t0 + 50e-6
  let tf = t0 + 104e-6
  meas tran sc find v(sns) at=$&tc
  meas tran sd find v(sns) at=$&td
  meas tran se find v(sns) at=$&te
  meas tran sf find v(sns) at=$&tf
  if (sc > half) ne (1 - flipsel)
    let failures = failures + 1
  end
  if (sd > half) ne flipsel
    let failures = failures + 1
  end
  if (se > half) ne (1 - flipsel)
    let failures = failures + 1
  end
  if (sf > half) ne flipsel
    let failures = failures + 1
  end

  let tg = t0 + 10e-6
  let th = t0 + 39e-6
  let ti = t0 + 42e-6
  let tj = t0 + 91e-6
  meas tran rg find v(ref) at=$&tg
  meas tran rh find v(ref) at=$&th
  meas tran ri find v(ref) at=$&ti
  meas tran rj find v(ref) at=$&tj
  if rg > half
    let failures = failures + 1
  end
  if (rh > half) ne (1 - sel)
    let failures = failures + 1
  end
  if ri < half
    let failures = failures + 1
  end
  if (rj > half) ne sel
    let failures = failures + 1
  end
  let checks = checks + 8

  let p = p + 1
end

echo "failures = $&failures"
echo "checks = $&checks"
.endc

.end
