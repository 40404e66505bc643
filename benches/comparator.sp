Thorel comparator decisions and delay
* ============================================================================
* comparator.sp  --  1 mV decisions at three common modes
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
vdd     vdd    0    pwl(0 0 2u {vdd})
vclk    clksrc 0    pulse(0 {vdd} 4u 2n 2n 0.998u 2u)
rclk    clksrc clk  1k
cclk    clk    0    20f

* ----------------------------------------------------------------------------
* Integrator model
* ----------------------------------------------------------------------------
* The pattern alternates -1 mV, +1 mV from 4 us, one decision every 2 us:
* one preset decision and four at 0.55 V, then four each at 0.9 V and 1.25 V.
* Inputs step 0.9 us before each rising edge and settle with a 0.1 us time
* constant.
vip     ipsrc  0    pwl(0u 0.5495 5.1u 0.5495 5.12u 0.5505 7.1u 0.5505 7.12u 0.5495
+ 9.1u 0.5495 9.12u 0.5505 11.1u 0.5505 11.12u 0.5495 13.1u 0.5495 13.12u 0.9005
+ 15.1u 0.9005 15.12u 0.8995 17.1u 0.8995 17.12u 0.9005 19.1u 0.9005 19.12u 0.8995
+ 21.1u 0.8995 21.12u 1.2505 23.1u 1.2505 23.12u 1.2495 25.1u 1.2495 25.12u 1.2505
+ 27.1u 1.2505 27.12u 1.2495)
vin     insrc  0    pwl(0u 0.5505 5.1u 0.5505 5.12u 0.5495 7.1u 0.5495 7.12u 0.5505
+ 9.1u 0.5505 9.12u 0.5495 11.1u 0.5495 11.12u 0.5505 13.1u 0.5505 13.12u 0.8995
+ 15.1u 0.8995 15.12u 0.9005 17.1u 0.9005 17.12u 0.8995 19.1u 0.8995 19.12u 0.9005
+ 21.1u 0.9005 21.12u 1.2495 23.1u 1.2495 23.12u 1.2505 25.1u 1.2505 25.12u 1.2495
+ 27.1u 1.2495 27.12u 1.2505)
rip     ipsrc  ip   1k
rin     insrc  in   1k
cint    ip     in   50p
cip     ip     0    1p
cin     in     0    1p

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------
xdut    vdd 0 ip in clk bs  comparator
cbs     bs     0    25f

* reltol is tightened to 1e-5 because at the default 1e-3 the integration
* error on the latch nodes approaches 1 mV and flips decisions.
.option reltol=1e-5
.tran 1n 30u
.save v(vdd) v(clk) v(bs) v(ip) v(in) i(vdd)

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* BS is checked 0.3 us after each rising edge, at the falling edge and just
* before the next rising edge. It toggles on every decision from the second
* on, so its edge gives the delay.
.control
run
meas tran vh find v(vdd) at=3u
let vd = v(ip) - v(in)
let half = 0.5 * vh
let failures = 0
let delay_worst = 0
let kick_worst = 0

let k = 0
while k < 13
  let t0 = 4e-6 + 2e-6 * k
  let expect = 0
  if k % 2 = 1
    let expect = vh
  end

  let ta = t0 + 0.3e-6
  let tb = t0 + 1.0e-6
  let tc = t0 + 1.95e-6
  meas tran bsa find v(bs) at=$&ta
  meas tran bsb find v(bs) at=$&tb
  meas tran bsc find v(bs) at=$&tc
  if abs(bsa - expect) > 0.1 * vh
    let failures = failures + 1
  end
  if abs(bsb - expect) > 0.1 * vh
    let failures = failures + 1
  end
  if abs(bsc - expect) > 0.1 * vh
    let failures = failures + 1
  end

  let te = t0 + 0.9e-6
  let kick = -1
  meas tran kick pp vd from=$&t0 to=$&te
  if kick < 0
    let failures = failures + 1
  else
    if kick > kick_worst
      let kick_worst = kick
    end
  end

  if k > 0
    let ts = t0 - 10e-9
    let level = 0.1 * vh
    if k % 2 = 1
      let level = 0.9 * vh
    end
    let dly = -1
    if k % 2 = 1
      meas tran dly trig v(clk) val=$&half rise=1 td=$&ts targ v(bs) val=$&level rise=1 td=$&t0
    else
      meas tran dly trig v(clk) val=$&half rise=1 td=$&ts targ v(bs) val=$&level fall=1 td=$&t0
    end
    if dly < 0
      let failures = failures + 1
    else
      if dly > delay_worst
        let delay_worst = dly
      end
    end
  end

  let k = k + 1
end

meas tran iavg avg i(vdd) from=4u to=30u
let delay_ns = delay_worst * 1e9
let kick_uv = kick_worst * 1e6
let idd_ua = -iavg * 1e6
echo "failures = $&failures"
echo "delay_ns = $&delay_ns"
echo "kick_uv = $&kick_uv"
echo "idd_ua = $&idd_ua"
.endc

.end
