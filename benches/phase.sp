Thorel controller clocks and reference selection in d_cosim
* ============================================================================
* phase.sp  --  controller clocks against Table 2 in d_cosim
* ============================================================================

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
* The cosim instance lists each vector from its top bit down. One threshold
* in the input bridge keeps every edge from passing through an unknown state.
.model ctrl_cosim d_cosim     simulation="ivlng" sim_args=["$ROOT/build/thorel_ctrl.vvp"]
.model clock_gate d_nand      (rise_delay=50n fall_delay=50n)
.model adc_in     adc_bridge  (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model dac_out    dac_bridge  (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)

* ----------------------------------------------------------------------------
* Supply, clock enable, reset and bitstream
* ----------------------------------------------------------------------------
* The gate oscillates at 10 MHz once enabled at 1 us, with rising edges at
* 1.1005 us and every 100 ns after. RST_N falls at 0.5 us, so the reset sees a
* real edge, and stays low across twenty clock edges. Its release at 3 us puts
* count 0 at the edge of 3.1005 us.
vdd     vdd        0  pwl(0 0 2u {vdd})
ven     enable_src 0  pwl(0 0 0.999u 0 1u {vdd})
vrst    rst_src    0  pwl(0 {vdd} 0.5u {vdd} 0.502u 0 3u 0 3.002u {vdd})

* Bit pattern 1 0 0 1 1 0, one bit per period. Each bit arrives at count 135,
* between the comparator's clock and the selection at count 140.
vbs     bs_src     0  pwl(0 0 16.65u 0 16.652u {vdd} 121.65u {vdd} 121.652u 0
+ 331.65u 0 331.652u {vdd} 541.65u {vdd} 541.652u 0)

rrst    rst_src    rst_n  1k
rbs     bs_src     bs     1k
crst    rst_n      0      10f
cbs     bs         0      10f

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------
abridge_in  [enable_src bs rst_n] [d_enable d_bs d_rst_n] adc_in
aclock      [d_enable d_clk] d_clk clock_gate
acosim      [d_clk d_bs d_rst_n] [d_drv d_sns d_ref d_cmpclk] null ctrl_cosim
abridge_out [d_drv d_sns d_ref d_cmpclk] [drv_dig sns_dig ref_dig cmpclk_dig] dac_out

rdrv    drv_dig    drv    1k
rsns    sns_dig    sns    1k
rref    ref_dig    ref    1k
rcmpclk cmpclk_dig cmpclk 1k
cdrv    drv        0      15f
csns    sns        0      15f
cref    ref        0      15f
ccmpclk cmpclk     0      15f

.tran 10n 640u
.save v(vdd) v(drv) v(sns) v(ref) v(cmpclk)

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* Every count of six drive periods is sampled mid-count and compared with a
* model of Table 2 and of the selection at count 140. A level between a
* quarter and three quarters of the supply is an unknown output and fails.
* The edges of each output over the same span must match the model's count,
* so that a runt between samples fails too.
.control
run
let failures = 0
let checks = 0

meas tran vh find v(vdd) at=10u
let half  = 0.5 * vh
let high  = 0.75 * vh
let low   = 0.25 * vh

* Reset levels, after the falling edge and again after clock edges in reset
foreach tr 1.0e-6 2.9e-6
  meas tran drv_reset find v(drv) at=$tr
  meas tran sns_reset find v(sns) at=$tr
  meas tran ref_reset find v(ref) at=$tr
  meas tran cmp_reset find v(cmpclk) at=$tr
  if drv_reset > low
    let failures = failures + 1
  end
  if sns_reset > low
    let failures = failures + 1
  end
  if ref_reset > low
    let failures = failures + 1
  end
  if cmp_reset > low
    let failures = failures + 1
  end
  let checks = checks + 4
end

* Count 0 from the first rise of DRV, which must follow the release edge
let origin = 0
meas tran origin when v(drv)=$&half rise=1
let checks = checks + 1
if (origin < 3.09e-6) or (origin > 3.11e-6)
  echo "count 0 found at $&origin s"
  let failures = failures + 1
  let origin = 3.1017e-6
end

* Edges over the span, on the simulator's own time points
let first = origin - 50e-9
let last  = origin + 6299.5 * 100e-9
let inside = (time gt first) and (time lt last)
let points = length(time)
let span = inside[1,points-1]
let drv_edges = mean(abs((v(drv)[1,points-1] gt half) - (v(drv)[0,points-2] gt half)) * span) * (points - 1)
let sns_edges = mean(abs((v(sns)[1,points-1] gt half) - (v(sns)[0,points-2] gt half)) * span) * (points - 1)
let ref_edges = mean(abs((v(ref)[1,points-1] gt half) - (v(ref)[0,points-2] gt half)) * span) * (points - 1)
let cmp_edges = mean(abs((v(cmpclk)[1,points-1] gt half) - (v(cmpclk)[0,points-2] gt half)) * span) * (points - 1)

* Samples on a 10 ns grid, in a plot of their own
set source = $curplot
linearize v(drv) v(sns) v(ref) v(cmpclk)
foreach name origin low high failures checks drv_edges sns_edges ref_edges cmp_edges
  let $name = {$source}.$name
end
let drv_level = v(drv)
let sns_level = v(sns)
let ref_level = v(ref)
let cmp_level = v(cmpclk)

compose bits values 1 0 0 1 1 0
let sel = 0
let flip0 = 0
let flip1 = 0
let want = vector(4) * 0
let was = vector(4) * 0
let got = vector(4) * 0
let want_edges = vector(4) * 0

let p = 0
while p < 6
  let c = 0
  let phase = 0
  while c < 1050
    if c = 140
      if bits[p] = 1
        let flip1 = 1 - flip1
      else
        let flip0 = 1 - flip0
      end
      let sel = bits[p]
    end
    let flip = flip0
    if sel = 1
      let flip = flip1
    end

    * Expected DRV, SNS, REF and CMPCLK
    let want[0] = c lt 525
    let want[1] = (phase lt 35) ne flip
    let want[2] = ((c ge 371) and (c lt 896) and (sel eq 0)) or ((c ge 414) and (c lt 939) and (sel eq 1))
    let want[3] = (c ge 130) and (c lt 140)
    let want_edges = want_edges + abs(want - was)
    let was = want

    let k = nint((origin + (1050 * p + c + 0.5) * 100e-9) / 10e-9)
    let got[0] = drv_level[k]
    let got[1] = sns_level[k]
    let got[2] = ref_level[k]
    let got[3] = cmp_level[k]
    let wrong = ((got gt low) and (got lt high)) or ((got ge high) ne want)
    let failures = failures + mean(wrong) * 4
    let checks = checks + 4

    let c = c + 1
    let phase = phase + 1
    if phase = 70
      let phase = 0
    end
  end
  let p = p + 1
end

let failures = failures + abs(drv_edges - want_edges[0]) + abs(sns_edges - want_edges[1])
let failures = failures + abs(ref_edges - want_edges[2]) + abs(cmp_edges - want_edges[3])
let checks = checks + 4
let failures = nint(failures)
let drv_edges = nint(drv_edges)
let sns_edges = nint(sns_edges)
let ref_edges = nint(ref_edges)
let cmp_edges = nint(cmp_edges)

echo "drv_edges = $&drv_edges"
echo "sns_edges = $&sns_edges"
echo "ref_edges = $&ref_edges"
echo "cmp_edges = $&cmp_edges"
echo "failures = $&failures"
echo "checks = $&checks"
.endc

.end
