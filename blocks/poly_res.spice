* ============================================================================
* poly_res.spice  --  110 ohm poly baseline-cancellation resistors
* ============================================================================
* Each resistor is two 5 um wide halves, placed ABBA so that the pair shares
* gradients. The default lengths give 110 ohm at tt; lrp1 and lrp2 exist so
* that a bench can set the poly mismatch.

.subckt poly_res TL XL TR XR VSS lrp1=11.28 lrp2=11.28

* ---- Rp1, TL to XL ----
xr1a  TL   mid1  sky130_fd_pr__res_generic_po  w=5  l={lrp1/2}   $ 5 um wide, width term small
xr1b  mid1 XL    sky130_fd_pr__res_generic_po  w=5  l={lrp1/2}                 $ half of Rp1, interleaved

* ---- Rp2, TR to XR ----
xr2a  TR   mid2  sky130_fd_pr__res_generic_po  w=5  l={lrp2/2}                 $ matches xr1a
xr2b  mid2 XR    sky130_fd_pr__res_generic_po  w=5  l={lrp2/2}                 $ matches xr1a
.ends poly_res
