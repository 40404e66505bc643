Thorel comparator input offset
* ============================================================================
* comparator_offset.sp  --  input offset by successive approximation
* ============================================================================

.include blocks/cint.spice
.include blocks/bias.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd     VDD    0      pwl(0 0 2u {vdd})
ibias   VDD    IBIAS  pwl(0 0 2u 10u)                                       $ the IBIAS pin's current
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias
xgm_ld  IBGM   IBGM   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ core's PMOS diode
xcm_ld  IBCM   IBCM   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ CMFB's PMOS diode
ecm     cm     0      VCM  0    1                                            $ buffer, VCM carries no bench current

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* Nine decisions, rising edges at 5 us and then every 2 us.
vclk    clksrc 0      pulse(0 {vdd} 5u 2n 2n 0.998u 2u)
rclk    clksrc CMPCLK 1k                                                   $ controller output
cclk    CMPCLK 0      20f                                                  $ clock wire

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* The differential input is the voltage on cacc. After each decision, in the
* reset phase while BS is held, it moves by 16 mV, 8 mV, ... 62.5 uV towards
* the offset: down when BS = 1, up when BS = 0. Nine decisions cover +/-32 mV
* and leave it within 62.5 uV of the offset. The window is 0.1 us long and
* leaves 0.85 us (8.5 input time constants) to settle.
.param window = 95n
vwin    win    0      pulse(0 1 6.05u 5n 5n 90n 2u)
bacc    0      acc    i = 1n * v(win) / window * 16m * pow(0.5, floor((time - 5u) / 2u))
+                       * (v(BS) > 0.5 * v(VDD) ? -1 : 1)
cacc    acc    0      1n                                                   $ 1 mV for each pC of search charge
racc    acc    0      1e12                                                 $ DC path, no droop in 23 us

eip     ipsrc  cm     acc  0    0.5
ein     insrc  cm     acc  0    -0.5
rip     ipsrc  IP     1k                                                   $ integrator output impedance
rin     insrc  IN     1k                                                   $ matches rip
xcint   IP IN 0 cint

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------
xdut    VDD 0 IP IN CMPCLK BS comparator
cbs     BS     0      25f                                                  $ one logic input and its wire

* At the default reltol of 1e-3 the integration error on the latch nodes
* approaches 1 mV, so it is tightened to 1e-5. The 10 ns step limit gives
* the offsets of a 1 ns limit within 0.13 mV at a fifth of the time points.
.option reltol=1e-5
.ic v(acc)=0
.tran 1n 23u 0 10n
.save v(VDD) v(BS) v(acc) v(IP) v(IN)

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* Every decision must resolve to a logic level by 0.3 us and hold it until the
* next rising edge. The search must end inside its range.
.control
run
meas tran vh find v(VDD) at=4u
let failures = 0

let k = 0
while k < 9
  let t0 = 5e-6 + 2e-6 * k
  let ta = t0 + 0.3e-6
  let tb = t0 + 1.95e-6
  let bsa = -1
  let bsb = -1
  meas tran bsa find v(BS) at=$&ta
  meas tran bsb find v(BS) at=$&tb
  if bsa < -0.5 | bsb < -0.5
    let failures = failures + 1
  else
    if abs(bsa - bsb) > 0.1 * vh
      let failures = failures + 1
    end
    if abs(bsa - 0.5 * vh) < 0.4 * vh
      let failures = failures + 1
    end
  end
  let k = k + 1
end

let vos = 1
meas tran vos find v(acc) at=22.9u
if abs(vos) > 31.5e-3
  let failures = failures + 1
end

echo "decision_failures = $&failures"
if failures = 0
  let offset_mv = vos * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "no offset figure: the search failed"
end
.endc

.end
