Thorel integrating capacitor asymmetry to VSS
* ============================================================================
* cint_pair.sp  --  capacitance of each output to VSS and across
* ============================================================================
* Two 10 kHz AC runs, IP driven with IN held and then the other way round.
* The node voltages and currents of both runs give the whole 2 x 2
* admittance matrix, so the source resistors and the voltage they drop
* leave no error in C(IP,VSS), C(IN,VSS) and C(IP,IN).

* ---- Drives at the integrator common mode ----------------------------------
vdp     DP     0      dc {vdd/2} ac 1          $ IP drive at the integrator common mode
vdn     DN     0      dc {vdd/2} ac 0          $ IN drive, held in the first run
rsp     DP     IP     1k                       $ source impedance, far below 1/(2 pi 10k 52p) = 306k
rsn     DN     IN     1k                       $ the same on IN, so both drives match

* ---- Device under test -----------------------------------------------------
xdut    IP     IN     0      cint

.control
* ---- IP driven ----
ac lin 1 10k 10k
let vp1 = v(IP)
let vn1 = v(IN)
let ip1 = (v(DP) - v(IP)) / 1k
let in1 = (v(DN) - v(IN)) / 1k
let f1  = frequency

* ---- IN driven ----
alter vdp acmag = 0
alter vdn acmag = 1
ac lin 1 10k 10k
let vp2 = v(IP)
let vn2 = v(IN)
let ip2 = (v(DP) - v(IP)) / 1k
let in2 = (v(DN) - v(IN)) / 1k

* ---- Admittance matrix ----
* The first run's vectors are read from its plot by name, since the second
* run makes a new current plot.
let omega = 2 * pi * real(ac1.f1)
let det   = ac1.vp1 * vn2 - vp2 * ac1.vn1
let y11   = (ac1.ip1 * vn2 - ip2 * ac1.vn1) / det
let y12   = (ip2 * ac1.vp1 - ac1.ip1 * vp2) / det
let y21   = (ac1.in1 * vn2 - in2 * ac1.vn1) / det
let y22   = (in2 * ac1.vp1 - ac1.in1 * vp2) / det
let c_ip  = imag(y11 + y12) / omega
let c_in  = imag(y22 + y21) / omega
let c_fl  = -imag(y12 + y21) / 2 / omega

* ---- Checks and figures ----
* A drive that did not reach its node, or a capacitance that is not
* positive, prints no figure, so the row fails rather than reading a number
* that no simulation gave.
let drive_ok = mag(ac1.vp1) gt 0.99 and mag(vn2) gt 0.99 and mag(det) gt 0.9
let caps_ok  = c_ip gt 0 and c_in gt 0 and c_fl gt 0
if drive_ok and caps_ok
  let asymmetry_pct = (c_ip - c_in) / c_ip * 100
  let floating_pf   = c_fl * 1e12
  let ip_vss_pf     = c_ip * 1e12
  let in_vss_pf     = c_in * 1e12
  echo asymmetry_pct = $&asymmetry_pct
  echo floating_pf = $&floating_pf
  echo ip_vss_pf = $&ip_vss_pf
  echo in_vss_pf = $&in_vss_pf
else
  echo cint_pair: drive or capacitance check failed
end
.endc
.end
